import math

import numpy as np
import pytest

import dco_bench
import model_bench as mb
from aborot import model, tdcmeasure


# DCO RUN

def stepped_edges(changes, stop=30e-9):
    """Tap, p000 and p090 edges of a clockwise ring whose frequency changes at the given times."""
    edges = []
    t = 2e-9
    while t < stop:
        edges.append(t)
        frequency = [f for start, f in changes if start <= t][-1]
        t += 1 / frequency
    edges = np.array(edges)
    period = np.median(np.diff(edges))
    return dco_bench.Edges(tap=edges, p000=edges + 1e-12, p090=edges + period / 4)


def test_dco_figures_known_steps():
    changes = [(0.0, 2.40e9), (16e-9, 2.40e9 + 128 * 70e3), (23e-9, 2.40e9 + 128 * 70e3 + 14e6)]
    centre, fine, coarse = mb.dco_figures(stepped_edges(changes))
    assert centre == pytest.approx(2.40e9, rel=1e-6)
    assert fine == pytest.approx(70e3, rel=0.01)
    assert coarse == pytest.approx(14e6, rel=0.001)


def test_dco_figures_refuse_a_falling_fine_step():
    changes = [(0.0, 2.40e9), (16e-9, 2.40e9 - 128 * 70e3), (23e-9, 2.40e9 + 14e6)]
    with pytest.raises(mb.ModelBenchError, match="fine step"):
        mb.dco_figures(stepped_edges(changes))


def test_dco_figures_refuse_a_falling_coarse_step():
    changes = [(0.0, 2.40e9), (16e-9, 2.40e9 + 128 * 70e3), (23e-9, 2.40e9 - 14e6)]
    with pytest.raises(mb.ModelBenchError, match="coarse step"):
        mb.dco_figures(stepped_edges(changes))


def test_dco_figures_refuse_an_unsettled_window():
    changes = [(0.0, 2.40e9), (14.5e-9, 2.40e9 + 2e6), (16e-9, 2.40e9 + 128 * 70e3), (23e-9, 2.42e9)]
    with pytest.raises(mb.ModelBenchError, match="not settled"):
        mb.dco_figures(stepped_edges(changes))


def test_ring_runs_hold_a_fixed_step_at_ff_only():
    plan = mb.kick_plan(1 / 2.4e9)
    assert mb.ring_step("ff") == (5e-12, 50)
    assert mb.ring_step("tt") == mb.ring_step("ss") == (dco_bench.MAX_STEP, None)
    for process, limit, option in (("ff", "5.000e-12", ".option method=trap trtol=50"),
                                   ("tt", "8.000e-12", ".option method=trap"),
                                   ("ss", "8.000e-12", ".option method=trap")):
        step = mb.ring_step(process)
        dco = mb.dco_include(1.8, "waves.txt", *step).splitlines()
        isf = mb.isf_include(1.8, plan, "waves.txt", *step).splitlines()
        assert option in dco and option in isf
        assert f"tran 1p {mb.DCO_STOP:.6e} 0 {limit}" in dco
        assert f"tran 1p {mb.isf_stop(plan):.6e} 0 {limit}" in isf


def test_dco_run_breakpoints_stay_off_the_fast_grid():
    # after a breakpoint ngspice steps a tenth of the limit and doubles it up to the limit, 1.5 limits in all
    edge = dco_bench.SOURCE_EDGE
    starts = [mb.DCO_ON, mb.DCO_FINE_CHANGE, mb.DCO_BAND_CHANGE]
    times = sorted(starts + [t + edge for t in starts])
    step = mb.ring_step("ff")[0]
    for before, after in zip(times, times[1:]):
        remainder = (after - before - 1.5 * step) % step
        assert min(remainder, step - remainder) > 0.4e-12


# ISF

def kicked_edges(period, shifts, times, start=10e-9, stop=None, pattern=(0.0, 3e-15, -2e-15, -1e-15)):
    stop = stop or times[-1] + 3e-9
    count = int((stop - start) / period)
    index = np.arange(count)
    edges = start + index * period + np.take(pattern, index % 4)
    for shift, time in zip(shifts, times):
        edges[edges > time] += shift
    return edges


def test_kick_shifts_recover_known_shifts_and_sign():
    period = 1 / 2.4e9
    times = 14e-9 + 2.5e-9 * np.arange(6)
    shifts = np.array([0.4e-12, -0.3e-12, 0.0, 0.1e-12, -0.45e-12, 0.25e-12])
    fitted, _, found = mb.kick_shifts(kicked_edges(period, shifts, times), times)
    assert fitted == pytest.approx(period, rel=1e-9)
    assert found == pytest.approx(shifts, abs=1e-17)


def test_kick_shifts_refuse_missing_edges():
    times = np.array([14e-9, 16.5e-9])
    with pytest.raises(mb.ModelBenchError):
        mb.kick_shifts(np.array([]), times)
    edges = kicked_edges(1 / 2.4e9, [0.0, 0.0], times)
    with pytest.raises(mb.ModelBenchError, match="missing"):
        mb.kick_shifts(np.delete(edges, 20), times)
    with pytest.raises(mb.ModelBenchError, match="outside"):
        mb.kick_shifts(edges, np.array([14e-9, 40e-9]))


def test_sensitivity_is_a_phase_advance_a_coulomb():
    period = 400e-12
    values = mb.sensitivities([1e-12, -1e-12], [10e-15, 10e-15], period)
    assert values[0] == pytest.approx(-2 * math.pi * 1e-12 / period / 10e-15)
    assert values[1] == pytest.approx(-values[0])
    with pytest.raises(mb.ModelBenchError):
        mb.sensitivities([1e-12], [0.0], period)


def test_kick_phases_from_the_fitted_edge():
    phases = mb.kick_phases([1e-9 + 100e-12 - 5e-12], 1e-9, 400e-12)
    assert phases[0] == pytest.approx(math.pi / 2)


def test_kick_plan_covers_the_period():
    period = 1 / 2.4e9
    plan = mb.kick_plan(period, kicks=24, repeats=8)
    single = [k for k in plan if k.charge == mb.KICK_CHARGE]
    doubled = [k for k in plan if k.charge == 2 * mb.KICK_CHARGE]
    assert len(single) == 24 and len(doubled) == 8
    fractions = np.sort(np.mod([(k.time - plan[0].time) / period for k in single], 1.0))
    assert np.diff(fractions) == pytest.approx(np.full(23, 1 / 24), abs=1e-6)
    repeated = np.mod([(k.time - plan[0].time) / period for k in doubled], 1.0)
    assert set(np.round(repeated * 24).astype(int) % 24) == {0, 3, 6, 9, 12, 15, 18, 21}


def test_periodic_value_wraps_the_period():
    phases = np.linspace(0, 2 * math.pi, 24, endpoint=False) + 0.1
    values = np.sin(phases)
    assert mb.periodic_value(phases, values, [math.pi / 2])[0] == pytest.approx(1.0, abs=0.01)
    assert mb.periodic_value(phases, values, [2 * math.pi + 0.05])[0] == pytest.approx(math.sin(0.05), abs=0.01)
    with pytest.raises(mb.ModelBenchError):
        mb.periodic_value(phases[:2], values[:2], [0.0])
    with pytest.raises(mb.ModelBenchError, match="share"):
        mb.periodic_value([0.0, 1.0, 1.0], [0.0, 1.0, 2.0], [0.5])


def test_isf_rms_of_a_sine():
    phases = np.linspace(0, 2 * math.pi, 24, endpoint=False)
    rms, mean = mb.isf_rms(3.0 * np.sin(phases) + 0.5)
    assert mean == pytest.approx(0.5)
    assert rms == pytest.approx(math.sqrt(0.25 + 4.5))
    with pytest.raises(mb.ModelBenchError):
        mb.isf_rms([])


def test_linearity_ratio():
    phases = np.linspace(0, 2 * math.pi, 24, endpoint=False)
    chosen = phases[::3]
    assert mb.linearity_ratio(phases, np.sin(phases), chosen, np.sin(chosen)) == pytest.approx(1.0)
    assert mb.linearity_ratio(phases, np.sin(phases), chosen, 0.5 * np.sin(chosen)) == pytest.approx(0.5)
    with pytest.raises(mb.ModelBenchError):
        mb.linearity_ratio(phases, np.sin(phases), [], [])


def test_node_capacitance_from_the_jump():
    period = 400e-12
    time = np.arange(0, 10e-9, 1e-12)
    capacitance, charge, kick = 1.5e-12, 30e-15, 5e-9
    value = 0.9 + 0.9 * np.sin(2 * math.pi * time / period) + (time >= kick + 5e-12) * charge / capacitance
    plan = [mb.Kick(kick, charge)]
    assert mb.node_capacitance(time, value, plan, period) == pytest.approx(capacitance, rel=1e-3)
    with pytest.raises(mb.ModelBenchError):
        mb.node_capacitance(time, value, [mb.Kick(kick, -charge)], period)


# NOISE

def test_white_fm_constant_uncorrelated_and_differential():
    phases = np.linspace(0, 2 * math.pi, 16, endpoint=False)
    amplitude, density, frequency = 1e11, 1e-22, 2.4e9
    isf_phases = np.linspace(0, 2 * math.pi, 64, endpoint=False)
    isf_values = amplitude * np.sin(isf_phases)
    omega = 2 * math.pi * frequency
    flat = np.full(phases.size, density)
    independent = mb.white_fm_constant(isf_phases, isf_values, phases, flat, flat, 0 * flat, frequency, pairs=4)
    assert independent == pytest.approx(4 * amplitude ** 2 * density / 2 / omega ** 2, rel=0.01)
    # a pair's noise into a0 and out of b0 adds in phase, since b0's ISF is a0's turned over
    differential = mb.white_fm_constant(isf_phases, isf_values, phases, flat, flat, -flat, frequency, pairs=4)
    assert differential == pytest.approx(2 * independent)


def test_pair_noise_cross_term():
    s_a, s_b, s_ab = mb.pair_noise([3.0, 4.0, 5.0, 1.0, 1.0, 0.0])
    assert s_a == pytest.approx([9.0, 1.0]) and s_b == pytest.approx([16.0, 1.0])
    assert s_ab == pytest.approx([0.0, -1.0])


def test_dco_jitter_and_phase_noise():
    assert mb.dco_jitter(1e-19, 10e-9) == pytest.approx(math.sqrt(1e-27))
    assert mb.phase_noise_dbc(1e-19, 2.4e9, 1e6) == pytest.approx(10 * math.log10(2400 ** 2 * 1e-19))
    with pytest.raises(mb.ModelBenchError):
        mb.dco_jitter(-1e-19, 10e-9)


def test_read_noise_rows(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency       onoise_spectrum\n 2.4e9  2.0e-11\n frequency onoise_spectrum\n 2.4e9 3e-11\n")
    assert mb.read_noise_rows(path, 2) == pytest.approx([2e-11, 3e-11])
    with pytest.raises(mb.ModelBenchError, match="2 noise runs, 3"):
        mb.read_noise_rows(path, 3)
    path.write_text(" frequency onoise_spectrum\n 2.4e9 nan-ish\n")
    with pytest.raises(mb.ModelBenchError, match="unparsed"):
        mb.read_noise_rows(path, 1)
    with pytest.raises(mb.ModelBenchError, match="cannot read"):
        mb.read_noise_rows(tmp_path / "none.txt", 1)


def test_edge_slope_and_jitter():
    time = np.arange(0, 2e-9, 1e-12)
    rise = np.clip((time - 0.5e-9) * 2e9, 0, 1.8)
    assert mb.edge_slope(time, rise, 0.9) == pytest.approx(2e9, rel=1e-6)
    assert mb.edge_slope(time, 1.8 - rise, 0.9, "fall") == pytest.approx(2e9, rel=1e-6)
    with pytest.raises(mb.ModelBenchError):
        mb.edge_slope(time, rise, 0.9, "fall")
    with pytest.raises(mb.ModelBenchError):
        mb.edge_slope(time, rise, 0.9, after=1.5e-9)
    assert mb.edge_jitter(1e-3, 1e10) == pytest.approx(0.1e-12)
    with pytest.raises(mb.ModelBenchError):
        mb.edge_jitter(1e-3, 0.0)


def one_pole(frequency, dc_gain, pole):
    return dc_gain / np.sqrt(1 + (frequency / pole) ** 2)


def test_unity_frequency_of_one_pole():
    frequency = np.logspace(4, 12, 81)
    unity = mb.unity_frequency(frequency, one_pole(frequency, 20.0, 1e9))
    assert unity == pytest.approx(math.sqrt(399) * 1e9, rel=0.02)
    with pytest.raises(mb.ModelBenchError, match="not above 1"):
        mb.unity_frequency(frequency, np.full(81, 0.5))
    with pytest.raises(mb.ModelBenchError, match="stays above 1"):
        mb.unity_frequency(frequency, np.full(81, 5.0))


def test_white_input_density_leaves_out_flicker():
    # 5 nV/sqrt(Hz) white at the input of a stage of gain 20 with its pole at 1 GHz, split over two
    # devices, each with a flicker part that the white density must not keep
    frequency = np.logspace(4, 12, 81)
    gain = one_pole(frequency, 20.0, 1e9)
    white = 5e-9 * gain
    flicker = 1e-6 * gain * np.sqrt(1e4 / frequency)
    devices = [(np.sqrt(white ** 2 * share + flicker ** 2 * share), np.sqrt(flicker ** 2 * share))
               for share in (0.25, 0.75)]
    density, unity = mb.white_input_density(frequency, gain, devices)
    assert density == pytest.approx(5e-9, rel=1e-6)
    assert unity == pytest.approx(20e9, rel=0.02)
    with pytest.raises(mb.ModelBenchError):
        mb.white_input_density(frequency, gain, [(white[:40], flicker[:40])])


def test_stage_noise_is_kt_over_c():
    # an inverter of gm 1 mS into 20 fF with thermal noise 4kT/gm at its input: the noise over its own
    # bandwidth is sqrt(kT/C), and on a 1.8 V edge of 30 ps it is a jitter of some 10 fs
    kt = mb.BOLTZMANN * 300.0
    transconductance, capacitance = 1e-3, 20e-15
    density = math.sqrt(4 * kt / transconductance)
    unity = transconductance / (2 * math.pi * capacitance)
    noise = mb.stage_noise(density, unity)
    assert noise == pytest.approx(math.sqrt(kt / capacitance), rel=1e-9)
    jitter = mb.edge_jitter(noise, 1.8 / 30e-12)
    assert 5e-15 < jitter < 10e-15
    with pytest.raises(mb.ModelBenchError):
        mb.stage_noise(density, 0.0)


def test_path_jitter_adds_in_squares():
    assert mb.path_jitter([3e-15, 4e-15]) == pytest.approx(5e-15)
    assert mb.path_jitter([4e-15, 3e-15]) == pytest.approx(5e-15)
    with pytest.raises(mb.ModelBenchError):
        mb.path_jitter([])
    with pytest.raises(mb.ModelBenchError):
        mb.path_jitter([math.nan])


def test_read_table(tmp_path):
    path = tmp_path / "gain.txt"
    path.write_text(" frequency gain_a gain_b\n 1e4 1 20\n 1e5 1 19\n")
    table = mb.read_table(path, ["gain_b", "GAIN_A"])
    assert table["scale"] == pytest.approx([1e4, 1e5]) and table["gain_b"] == pytest.approx([20, 19])
    with pytest.raises(mb.ModelBenchError, match="no gain_c"):
        mb.read_table(path, ["gain_c"])
    with pytest.raises(mb.ModelBenchError, match="rows"):
        mb.read_table(path, ["gain_a"], rows=1)
    path.write_text(" frequency gain_a gain_b\n 1e4 1 x\n")
    with pytest.raises(mb.ModelBenchError, match="unparsed"):
        mb.read_table(path, ["gain_a"])
    path.write_text(" frequency gain_a gain_b\n 1e4 1\n")
    with pytest.raises(mb.ModelBenchError):
        mb.read_table(path, ["gain_a"])
    with pytest.raises(mb.ModelBenchError, match="cannot read"):
        mb.read_table(tmp_path / "none.txt", ["gain_a"])


def test_edge_noise_include_names_each_stage():
    text = mb.edge_noise_include(1.8)
    for stage in mb.STAGES:
        assert f"noise v({stage.node_out}) vnoise_input" in text
        for vector in mb.device_vectors(stage):
            assert vector in text
    # one feedback source a stage, the first stages' on at the start, each switched off after its bias
    for stage in mb.STAGES:
        name = mb.feedback_name(stage.chain, stage.position)
        assert text.count(f"alter {name} gain = 0") == 1
    assert len([line for line in text.splitlines() if line.startswith("e") and line.endswith(" 1000")]) == 3
    assert "wrdata edge_bias_1.txt" in text and "wrdata edge_bias_2.txt" in text
    # every path's stages are one first and one second stage of a chain
    for entries in mb.PATHS.values():
        assert [mb.stage_by_name(name).position for name, _, _ in entries] == [1, 2]


# TDC

def comparisons(step, quarter, offset, inputs, k=tdcmeasure.K):
    points = []
    for index, e in enumerate(inputs):
        setting = index % tdcmeasure.SETTINGS
        code = min(max(math.ceil(k + (e - setting * quarter - offset) / step), 0), 2 * k)
        points.append(tdcmeasure.Comparison(e=e, code=code, setting=setting, start=10e-9 * index,
                                            done_rise=0.0, done_fall=0.0))
    return points


def test_code_line_step():
    points = comparisons(9e-12, 2.25e-12, 1e-12, mb.TDC_INPUTS)
    assert mb.code_line(points) == pytest.approx(9e-12, rel=0.08)
    points = comparisons(6.3e-12, 1.6e-12, -2e-12, mb.TDC_INPUTS)
    assert mb.code_line(points) == pytest.approx(6.3e-12, rel=0.08)


def test_code_line_refuses_saturation_and_a_falling_code():
    with pytest.raises(mb.ModelBenchError, match="saturated"):
        mb.code_line(comparisons(1e-12, 0.25e-12, 0.0, mb.TDC_INPUTS))
    falling = [tdcmeasure.Comparison(p.e, 44 - p.code, p.setting, p.start, 0.0, 0.0)
               for p in comparisons(9e-12, 2.25e-12, 0.0, mb.TDC_INPUTS)]
    with pytest.raises(mb.ModelBenchError, match="rise"):
        mb.code_line(falling)


def test_dither_step_from_delays():
    settings = np.arange(10) % 4
    assert mb.dither_step(40e-12 + settings * 2.3e-12, settings) == pytest.approx(2.3e-12)
    assert mb.dither_step(40e-12 - settings * 2.3e-12, settings) == pytest.approx(-2.3e-12)
    with pytest.raises(mb.ModelBenchError):
        mb.dither_step([1e-12, 2e-12], [0, 0])


def test_model_offset_puts_the_dithered_zero_where_measured():
    step, zero = 9e-12, 4e-12
    offset = mb.model_offset(zero, step)
    assert offset == pytest.approx(8.5e-12)
    # the model's dithered code, as the logic adds it back, averages k at the measured zero
    inputs = zero + np.linspace(-0.5, 0.5, 401) * step
    means = [np.mean([math.ceil(22 + (e - d * step / 4 - offset) / step) + d / 4 for d in range(4)])
             for e in inputs]
    assert np.mean(means) == pytest.approx(22, abs=0.02)


@pytest.mark.parametrize("offset", [15e-12, -15e-12])
def test_tdc_figures_from_comparisons_and_delays(offset):
    points = comparisons(9e-12, 2.25e-12, offset, mb.TDC_INPUTS)
    delays = 40e-12 + np.array([p.setting for p in points]) * 2.25e-12
    figures = mb.tdc_figures(points, delays)
    assert figures["step"] == pytest.approx(9e-12, rel=0.08)
    assert figures["dither_ratio"] == pytest.approx(1.0, rel=0.08)
    # ten quantised comparisons place the zero within half a step
    assert figures["zero"] == pytest.approx(offset - 4.5e-12, abs=4.5e-12)


def test_tdc_include_saves_the_front_end():
    plan = mb.tdc_plan()
    text, stop = mb.tdc_include(plan, 1.8, (0.7e-9, 0.74e-9), "waves.txt")
    assert text.count(mb.TDC_FRONT) == 2
    assert stop == pytest.approx(5e-9 + len(mb.TDC_INPUTS) * 10e-9)


# MODEL

def test_plant_params_from_block_figures():
    dco = {"f_centre": 2.41e9, "fine_step": 70e3, "coarse_step": 14e6}
    tdc = {"step": 9e-12, "dither_step": 2.4e-12, "zero": 1e-12}
    jitter = {"ref_jitter": 0.1e-12, "dco_jitter": 0.05e-12, "tdc_noise": 0.2e-12, "div_jitter": 0.08e-12}
    params = mb.plant_params(dco, tdc, jitter)
    assert params.f_centre == 2.41e9 and params.tdc_step == 9e-12 and params.quarter == 2.4e-12
    assert params.tdc_offset == pytest.approx(5.5e-12)
    assert params.ref_jitter == 0.1e-12 and params.dco_jitter == 0.05e-12 and params.tdc_noise == 0.2e-12


def test_tap_voltages_at_phases():
    time = np.linspace(0, 2e-9, 2001)
    data = {"time": time}
    for index, tap in enumerate(mb.TAP_NAMES):
        data[f"v(xring.{tap})"] = np.full(time.size, 0.1 * index)
    rows = mb.tap_voltages(data, 0.5e-9, 0.4e-9, [0.0, math.pi])
    assert rows[1] == pytest.approx([0.1 * i for i in range(8)])
    with pytest.raises(mb.ModelBenchError):
        mb.tap_voltages(data, 1.9e-9, 0.4e-9, [0.0])


def test_model_figures_of_a_plant_it_cannot_run(tmp_path, monkeypatch):
    params = model.PlantParams(ref_jitter=0.1e-12)

    def out_of_range(*args, **kwargs):
        raise ValueError("the normalisation's 40.0 step excursion leaves the TDC range")

    monkeypatch.setattr(model, "loop_figures", out_of_range)
    monkeypatch.setattr(model, "lock_time_us", out_of_range)
    figures, lock_us, all_locked, reasons = mb.run_model(params, tmp_path)
    assert figures is None and lock_us == math.inf and all_locked == 0 and len(reasons) == 2
    record = mb.noise_record(figures, {"fine_step_hz": params.fine_step}, "corner tt", reasons)
    assert "dbc_hz" not in record and record["failed"] == reasons

    monkeypatch.setattr(model, "lock_time_us", lambda *args, **kwargs: math.inf)
    _, lock_us, all_locked, reasons = mb.run_model(params, tmp_path)
    assert lock_us == pytest.approx(15.0) and all_locked == 0 and "does not lock" in reasons[-1]
    assert lock_us > 10.0

    monkeypatch.setattr(model, "lock_time_us", lambda *args, **kwargs: 6.5)
    _, lock_us, all_locked, reasons = mb.run_model(params, tmp_path)
    assert lock_us == 6.5 and all_locked == 1


def test_unrun_figures_print_as_nan_and_inf():
    assert mb.figure_line("bandwidth_mhz", math.nan) == "bandwidth_mhz = nan"
    assert mb.figure_line("lock_time_us", math.inf) == "lock_time_us = inf"
    assert mb.figure_line("lock_time_us", 6.5) == "lock_time_us = 6.5"
    with pytest.raises(Exception):
        mb.figure_line("tdc_step_ps", math.nan)


def test_run_name_gives_corner_and_temperature(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    monkeypatch.setenv("SIGNOFF_TEMP", "100")
    assert mb.run_name() == "model bench ss 100 C, schematic"
    monkeypatch.delenv("SIGNOFF_CORNER")
    assert "outside signoff" in mb.run_name()


def test_log_failures_pass_a_search_that_completes_and_keep_one_that_does_not():
    completed = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
                 "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n")
    assert mb.log_failures(completed) == []
    failed = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
              "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
              "Note: Starting source stepping\nWarning: source stepping failed\n")
    assert len(mb.log_failures(failed)) == 3
    # a search that found nothing stays failed whether a good one follows it or comes first
    assert len(mb.log_failures(failed + completed)) == 3
    assert len(mb.log_failures(completed + failed)) == 3
    assert mb.log_failures("Error: meas failed\nno such vector v(x)\n") == ["Error: meas failed",
                                                                              "no such vector v(x)"]
