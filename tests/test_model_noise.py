import json
import math
import subprocess
import sys

import numpy as np
import pytest

from aborot import cosim, model
from aborot.cosim import ACQUIRE, CONTROL, NORM, CosimError, Job
from aborot.model import FilterParams, Plant, nominal

ROOT = cosim.ROOT
GAIN = 15                                    # normalisation sum, read-only
QUIET_PHASE = dict(switch_on_phase=0.0)


# LINEAR TRANSFER

def test_bandwidth_and_peaking_of_the_plan_gains():
    # alpha * G = 0.088 and rho * G = 0.00046 with two cycles of latency
    bandwidth, peaking = model.bandwidth_peaking(nominal(), FilterParams())
    assert bandwidth == pytest.approx(1.96e6, rel=0.01)
    assert peaking == pytest.approx(0.42, abs=0.02)


@pytest.mark.parametrize("gain, low, high", [(2.0, 4e6, 8e6), (0.5, 0.6e6, 1.2e6)])
def test_a_factor_of_two_in_gain_moves_the_bandwidth(gain, low, high):
    bandwidth, _ = model.bandwidth_peaking(nominal(gain=gain), FilterParams(), norm=256)
    assert low < bandwidth < high


def test_normalisation_restores_the_bandwidth():
    for gain in (0.5, 2.0):
        bandwidth, peaking = model.bandwidth_peaking(nominal(gain=gain), FilterParams())
        assert bandwidth == pytest.approx(1.96e6, rel=0.02)
        assert peaking == pytest.approx(0.42, abs=0.02)


def test_an_unstable_loop_reads_infinite_peaking():
    _, peaking = model.bandwidth_peaking(nominal(gain=2.0), FilterParams(), norm=1023)
    assert peaking == math.inf


def test_norm_follows_the_loop_gain():
    # 4096 G = 142 quarter steps at nominal; the logic rounds 36700 / 142
    assert model.normalise_sum(nominal()) == 142
    assert model.norm_of_sum(142) == 258
    assert model.logic_norm(nominal()) == 258
    assert model.logic_norm(nominal(gain=0.5)) == 517
    assert model.logic_norm(nominal(gain=2.0)) == 129
    assert model.norm_of_sum(20) == 1023
    assert model.norm_of_sum(40000) == 1


def test_norm_refuses_a_failed_normalisation():
    with pytest.raises(ValueError):
        model.norm_of_sum(0)
    with pytest.raises(ValueError):
        model.norm_of_sum(-5)
    # 256 G steps leave the 22 steps below zero
    with pytest.raises(ValueError):
        model.logic_norm(nominal(gain=2.6))


def test_norm_agrees_with_the_logic(tmp_path):
    # cold starts through band search, acquisition and normalisation, reading the sum and the norm at the end
    gains = (1.0, 0.5)
    jobs = []
    for gain in gains:
        params = nominal(gain=gain, start_state=ACQUIRE)
        jobs.append(Job(Plant(params), 1100, cosim.sequential_writes([(CONTROL, 0b10001)]),
                        reads=[(1098, GAIN), (1099, NORM)]))
    traces = cosim.run(jobs, tmp_path)
    norms = []
    for gain, trace in zip(gains, traces):
        params = nominal(gain=gain)
        assert trace.state[-1] == cosim.TRACK, gain
        total = int(trace.rdata[1098]) & 0xFFF
        norm = int(trace.rdata[1099]) & 0x3FF
        # the division is the logic's own, and the sum lies within the readings' quantisation of 4096 G
        assert norm == model.norm_of_sum(total), gain
        assert abs(total - model.normalise_sum(params)) <= 12, gain
        assert norm == pytest.approx(model.logic_norm(params), rel=0.1), gain
        norms.append(norm)
    assert norms[1] / norms[0] == pytest.approx(2.0, rel=0.1)


def test_cosim_refuses_a_read_on_a_write_edge(tmp_path):
    job = Job(Plant(nominal()), 10, [(3, NORM, 256)], reads=[(3, NORM)])
    with pytest.raises(CosimError):
        cosim.run([job], tmp_path)


# NOISE: KNOWN ANSWERS

def test_white_sequence_integrates_to_its_rms():
    rng = np.random.default_rng(5)
    sequence = rng.normal(0.0, 1e-12, 2 ** 16)
    f, psd = model.phase_psd(sequence, 100e6)
    assert model.integrated_jitter(f, psd) * 1e12 == pytest.approx(math.sqrt(1 - 10e3 / 50e6), rel=0.03)
    # a tone of 2 ps peak at 1 MHz is 1.41 ps rms
    tone = 2e-12 * np.sin(2 * math.pi * 1e6 * np.arange(2 ** 16) / 100e6)
    f, psd = model.phase_psd(tone, 100e6)
    assert model.integrated_jitter(f, psd) * 1e12 == pytest.approx(2 / math.sqrt(2), rel=0.03)


def test_dco_jitter_gives_its_phase_noise():
    # an open random walk of the per-cycle size reads -100 dBc/Hz at 1 MHz; twice the size reads -94
    params = nominal()
    size = model.dco_jitter_for(-100, 1e6, params)
    assert size * 1e12 == pytest.approx(0.4167, rel=1e-3)
    walk = np.cumsum(np.random.default_rng(2).normal(0.0, size, 2 ** 16))
    f, psd = model.phase_psd(walk, params.f_ref)
    near = (f > 0.8e6) & (f < 1.25e6)
    level = model.phase_noise_dbc(np.mean(psd[near] * (f[near] / 1e6) ** 2), 2.4e9)
    assert level == pytest.approx(-100, abs=0.5)


@pytest.mark.parametrize("source, name, size", [("reference", "ref_jitter", 10e-12), ("dco", "dco_jitter", 1e-12)])
def test_a_white_source_through_the_loop_gives_the_linear_jitter(source, name, size):
    # the cycle model with the quantisers against python-control's transfer; the quantisation-only run
    # is taken off in power
    params = nominal(**QUIET_PHASE)
    filter_params = FilterParams(dither=True, norm=model.logic_norm(params))

    def run(plant):
        output, _ = model.locked_run(plant, filter_params, 2048 + 2 ** 15)
        return model.integrated_jitter(*model.phase_psd(output[2048:], plant.f_ref))

    quantisation = run(params)
    alone = math.sqrt(run(params.with_changes(**{name: size})) ** 2 - quantisation ** 2) * 1e12
    expected = model.linear_jitter(params, filter_params, filter_params.norm, source, size) * 1e12
    assert alone == pytest.approx(expected, rel=0.1)
    assert not alone == pytest.approx(2 * expected, rel=0.1)
    assert not alone == pytest.approx(expected / 2, rel=0.1)


@pytest.fixture(scope="module")
def figures():
    params = nominal(ref_jitter=0.2e-12, tdc_noise=0.3e-12, div_jitter=0.1e-12, ref_disturbance=0.1e-12)
    params = params.with_changes(dco_jitter=model.dco_jitter_for(-100, 1e6, params))
    return params, model.loop_figures(params, cycles=2 ** 15, settle=2048)


def test_loop_figures_shares_follow_the_linear_transfer(figures):
    params, result = figures
    filter_params = FilterParams(norm=result["norm"])
    for source, name in model.SOURCES.items():
        expected = model.linear_jitter(params, filter_params, result["norm"], source, getattr(params, name))
        assert result["jitter_by_source"][source] == pytest.approx(expected * 1e12, rel=0.1), source
    shares = sum(value ** 2 for value in result["jitter_by_source"].values())
    assert result["jitter_rms_ps"] ** 2 == pytest.approx(shares, rel=0.2)
    assert result["jitter_by_source"]["quantisation"] < result["jitter_rms_ps"]
    assert result["bandwidth_mhz"] == pytest.approx(1.96, rel=0.01)


def test_loop_figures_spur_and_spectra(figures):
    params, result = figures
    # 0.1 ps peak at 2.4 GHz: 20 log10(pi * 2.4e9 * 1e-13) = -62.45 dBc, the model's own part far below
    assert result["ref_spur_rejection_db"] == pytest.approx(62.45, abs=0.05)
    assert result["model_spur_s"] < 1e-15
    spectra = result["spectra"]
    assert spectra["carrier_hz"] == 2.4e9
    curves = spectra["dbc_hz"]
    assert set(curves) == {"total", "quantisation", *model.SOURCES}
    assert all(len(curve) == len(spectra["frequency_hz"]) for curve in curves.values())
    # the DCO's share falls 20 dB a decade beyond the loop, and leads the total there
    f = spectra["frequency_hz"]
    at = [int(np.argmin(np.abs(f - target))) for target in (10e6, 30e6)]
    slope = (curves["dco"][at[1]] - curves["dco"][at[0]]) / math.log10(f[at[1]] / f[at[0]])
    assert slope == pytest.approx(-20, abs=3)


# REFERENCE SPUR

def test_spur_of_a_step_in_mid_cycle():
    # the frequency steps up by delta a cycle half-way through it: a triangle of delta T / (4 f) peak to peak,
    # whose first harmonic is delta T / (pi^2 f)
    delta, period, target = 1e6, 10e-9, 2.4e9
    ramp = 2.4e9 + delta * np.arange(200)
    expected = delta * period / (math.pi ** 2 * target) * 1e12
    assert model.reference_spur(ramp, period, period / 2, target) * 1e12 == pytest.approx(expected, rel=1e-3)
    assert model.reference_spur(ramp[::-1], period, period / 2, target) * 1e12 == pytest.approx(expected, rel=1e-3)
    assert model.reference_spur(ramp, period, 0.0, target) * 1e12 < expected * 1e-6
    assert model.reference_spur(np.full(200, 2.4e9), period, period / 2, target) * 1e12 < expected * 1e-6


def test_spur_rejection_in_dbc():
    assert model.spur_rejection_db(0.1e-12, 2.4e9) == pytest.approx(62.45, abs=0.01)
    assert model.spur_rejection_db(0.2e-12, 2.4e9) == pytest.approx(62.45 - 6.02, abs=0.01)
    assert model.spur_rejection_db(0.0, 2.4e9) == math.inf


# LOCK TIME

def test_worst_lock_time_in_either_order():
    assert model.worst_lock_us([[1e-6, 3e-6], [2e-6, 1e-6]]) == pytest.approx(3.0)
    assert model.worst_lock_us([[3e-6, 1e-6], [1e-6, 2e-6]]) == pytest.approx(3.0)
    assert model.worst_lock_us([[1e-6, math.nan]]) == math.inf
    with pytest.raises(ValueError):
        model.worst_lock_us([])


def test_lock_time_of_the_nominal_plant(tmp_path):
    assert 3.0 < model.lock_time_us(nominal(), tmp_path, phases=1, cycles=1100) < 10.0


def test_lock_time_is_infinite_when_no_band_reaches_the_target(tmp_path):
    # every band 600 MHz fast: band search fails and cal_fail holds the loop open
    assert model.lock_time_us(nominal(f_centre=3.0e9), tmp_path, phases=1, cycles=400) == math.inf


# GARBLED INPUTS

@pytest.mark.parametrize("changes", [dict(div_jitter=-1e-12), dict(tdc_noise=math.nan), dict(ref_disturbance=-1e-12),
                                     dict(dco_jitter=math.inf)])
def test_garbled_noise_is_refused(changes):
    with pytest.raises(ValueError):
        Plant(nominal(**changes))


def test_loop_figures_refuse_a_run_without_noise_or_too_short():
    with pytest.raises(ValueError):
        model.loop_figures(nominal())
    with pytest.raises(ValueError):
        model.loop_figures(nominal(ref_jitter=1e-12), cycles=1000)
    with pytest.raises(ValueError):
        model.loop_figures(nominal(ref_jitter=1e-12, ref_steps=((5, 1e-12),)))


def test_garbled_spectra_are_refused():
    with pytest.raises(ValueError):
        model.phase_psd(np.full(2 ** 14, math.nan), 100e6)
    with pytest.raises(ValueError):
        model.phase_psd(np.zeros(100), 100e6)
    f = np.linspace(0, 50e6, 101)
    with pytest.raises(ValueError):
        model.integrated_jitter(f, np.ones(101))                   # 500 kHz bins do not resolve 10 kHz
    with pytest.raises(ValueError):
        model.integrated_jitter(np.linspace(0, 20e6, 10001), np.ones(10001))
    with pytest.raises(ValueError):
        model.integrated_jitter(np.linspace(0, 50e6, 10001), -np.ones(10001))
    with pytest.raises(ValueError):
        model.reference_spur([2.4e9], 10e-9, 0.3e-9, 2.4e9)
    with pytest.raises(ValueError):
        model.lock_time_us(nominal(), "unused", phases=0)
    with pytest.raises(ValueError):
        model.lock_presets(nominal(f_centre=3.0e9))


# PHASE-NOISE PLOT

def test_plot_from_the_record(tmp_path, figures):
    _, result = figures
    record = tmp_path / "phase_noise.json"
    record.write_text(json.dumps(model.phase_noise_record(result, "test run, tt")))
    output = tmp_path / "phase_noise.png"
    script = ROOT / "scripts" / "plot_phase_noise.py"
    done = subprocess.run([sys.executable, script, record, output], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert output.stat().st_size > 1000

    garbled = json.loads(record.read_text())
    garbled["dbc_hz"]["total"] = garbled["dbc_hz"]["total"][:-1]
    record.write_text(json.dumps(garbled))
    done = subprocess.run([sys.executable, script, record, tmp_path / "bad.png"], capture_output=True, text=True)
    assert done.returncode != 0 and "total" in done.stderr
    record.write_text("{")
    done = subprocess.run([sys.executable, script, record, tmp_path / "bad.png"], capture_output=True, text=True)
    assert done.returncode != 0
