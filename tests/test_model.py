import math

import numpy as np
import pytest

from aborot import model
from aborot.model import Controls, Plant, PlantParams, nominal, thermometer

T = 10e-9
STEP = 9e-12


def held(**codes):
    return Controls(dco_en=1, div_rst_n=0, **codes)


def running(**codes):
    return Controls(dco_en=1, div_rst_n=1, **codes)


def run(plant, controls, cycles):
    return [plant.cycle(controls) for _ in range(cycles)]


def released(params, fine=256, cycles=8, hold=3):
    plant = Plant(params)
    run(plant, held(fine=fine), hold)
    return plant, run(plant, running(fine=fine), cycles)


# DCO AND DIVIDER

@pytest.mark.parametrize("offset", [10, -25])
def test_frequency_error_moves_the_divided_edge_by_its_period_error(offset):
    params = nominal()
    _, result = released(params, fine=256 + offset)
    errors = np.array([r.error for r in result[2:]])
    f_dco = 2.4e9 + offset * 75e3
    assert np.diff(errors) == pytest.approx(np.full(errors.size - 1, 24 / f_dco - T), abs=1e-16)
    assert result[-1].frequency == pytest.approx(f_dco)


def test_band_table_and_centre_agree():
    params = nominal(position=0.25)
    assert params.frequency(16, 256) == pytest.approx(2.4e9 - 3.75e6)
    assert params.frequency(17, 256) - params.frequency(16, 256) == pytest.approx(15e6)
    table = PlantParams(bands=tuple(params.band(c) for c in range(32)))
    assert table.frequency(20, 100) == pytest.approx(params.frequency(20, 100))
    moved = table.shifted(0.5)
    assert moved.frequency(20, 100) == pytest.approx(params.frequency(20, 100) - 7.5e6)


def test_loop_gain_in_steps_per_cycle_per_fine_step():
    assert nominal().loop_gain() == pytest.approx(75e3 * 10e-9 / (2.4e9 * 9e-12))
    assert nominal(gain=1.6).loop_gain() == pytest.approx(1.6 * nominal().loop_gain())


@pytest.mark.parametrize("latency", [0.3e-9, 1.2e-9])
def test_first_divided_edge_is_the_24th_dco_edge_after_release(latency):
    params = nominal(restart_latency=latency)
    _, result = released(params)
    assert math.isnan(result[0].error)
    first = result[1].error
    assert latency - 1 / 2.4e9 < first <= latency


def test_divided_clock_stops_with_the_dco_and_in_reset():
    plant = Plant(nominal())
    result = run(plant, Controls(dco_en=0, div_rst_n=1), 4) + run(plant, held(), 3)
    assert all(math.isnan(r.error) and r.code == 44 for r in result[1:])


def test_dco_time_error_accumulates_late():
    sequence = [0.0] * 6 + [2e-12] + [0.0] * 5
    _, quiet = released(nominal(), cycles=12)
    _, kicked = released(nominal(dco_sequence=tuple(sequence)), cycles=12)
    shift = np.array([k.error - q.error for k, q in zip(kicked, quiet)])
    # plant cycle 6 is the fourth after three held cycles
    assert shift[1:3] == pytest.approx(0, abs=1e-18)
    assert shift[3:] == pytest.approx(2e-12, rel=1e-6)


# TDC

def test_code_follows_the_ceiling_transfer():
    _, result = released(nominal(), fine=250, cycles=20)
    compared = [r for r in result if not math.isnan(r.error)]
    assert len(compared) == 19
    for r in compared:
        assert r.code == min(max(math.ceil(22 + r.error / STEP), 0), 44)


def test_reference_step_moves_error_early():
    params = nominal()
    stepped = nominal(ref_steps=((6, 45e-12),))
    _, base = released(params)
    _, moved = released(stepped)
    difference = [m.error - b.error for m, b in zip(moved, base)]
    assert difference[2] == pytest.approx(0, abs=1e-15)
    assert difference[3] == pytest.approx(-45e-12, abs=1e-15)
    assert moved[3].code == base[3].code - 5


def test_dither_delays_start_by_quarter_steps():
    params = nominal()
    plant, _ = released(params, cycles=4)
    dithered = plant.cycle(running(tdc_dither=3))
    plain = plant.cycle(running())
    expected = math.ceil(22 + (dithered.error - 3 * STEP / 4) / STEP)
    assert dithered.code == expected
    assert math.ceil(22 + dithered.error / STEP) - expected in (0, 1)
    assert plain.code == math.ceil(22 + plain.error / STEP)


def test_dither_step_of_a_half_shifts_the_code_by_a_half():
    params = nominal(dither_step=STEP / 2, tdc_offset=-STEP / 8)
    plant, _ = released(params, cycles=4)
    dithered = plant.cycle(running(tdc_dither=2))
    assert dithered.code == math.ceil(22 + (dithered.error - STEP + STEP / 8) / STEP)


@pytest.mark.parametrize("shift, code", [(1.5e-9, 0), (-0.5e-9, 44), (2.5e-9, 44)])
def test_code_saturates_beyond_the_range(shift, code):
    # a divided edge more than 2 ns early falls under the clear and is lost, so it reads late
    params = nominal(ref_steps=((5, shift),))
    _, result = released(params)
    assert result[-1].code == code


def test_code_holds_without_a_clear():
    params = nominal(ref_steps=((6, 45e-12),))
    plant, result = released(params, cycles=3)
    held_code = result[-1].code
    stuck = plant.cycle(Controls(dco_en=1, div_rst_n=1, tdc_clear_seen=0))
    assert stuck.code == held_code
    assert plant.cycle(running()).code == held_code - 5


# PFD

@pytest.mark.parametrize("offset, sign", [(-40, 1), (40, 0)])
def test_pfd_sign_is_high_when_the_divided_clock_is_late(offset, sign):
    params = nominal(restart_latency=0.0)
    _, result = released(params, fine=256 + offset, cycles=40)
    errors = np.array([r.error for r in result[1:]])
    assert np.sign(errors[-1]) == (1 if sign else -1)
    assert result[-1].pfd_sign == sign


def test_pfd_sign_cleared_by_the_divider_restart():
    params = nominal()
    plant, result = released(params, fine=200, cycles=12)
    assert result[-1].pfd_sign == 1
    assert plant.cycle(held(fine=200)).pfd_sign == 0
    assert plant.cycle(held(fine=200)).pfd_sign == 0


def test_pfd_reads_frequency_beyond_the_tdc_range():
    slow = nominal(position=1.0)
    fast = nominal(position=-1.0)
    _, late = released(slow, cycles=64)
    _, early = released(fast, cycles=20)
    assert late[-1].pfd_sign == 1 and late[-1].code == 44
    assert early[-1].pfd_sign == 0 and early[-1].code == 0


# DIRECTION ARBITER

def test_direction_reads_wrong_while_settling_then_right():
    plant = Plant(nominal(dir_settle_cycles=5))
    result = run(plant, held(dco_dir=0), 8)
    assert [r.dir_sense for r in result] == [1] * 5 + [0] * 3
    result = run(plant, held(dco_dir=1), 2)
    assert [r.dir_sense for r in result] == [1, 1]


def test_direction_wrong_starts_then_right():
    plant = Plant(nominal(dir_settle_cycles=0, dir_wrong_starts=2))
    readings = []
    for _ in range(3):
        readings.append(run(plant, held(), 3)[-1].dir_sense)
        run(plant, Controls(dco_en=0), 2)
    assert readings == [1, 1, 0]


# INPUT CHECKS

def test_garbled_parameters_and_codes_are_refused():
    with pytest.raises(ValueError):
        Plant(PlantParams(bands=tuple(range(31))))
    with pytest.raises(ValueError):
        Plant(PlantParams(tdc_k=44))
    with pytest.raises(ValueError):
        Plant(PlantParams(retime_delay=6e-9))
    plant = Plant(nominal())
    with pytest.raises(ValueError):
        plant.cycle(running(fine=512))
    with pytest.raises(ValueError):
        plant.cycle(running(coarse=-1))


def test_thermometer_word():
    assert thermometer(0) == 0
    assert thermometer(3) == 0b111
    assert thermometer(44) == (1 << 44) - 1


# START PHASE

def test_start_shift_moves_the_first_compared_edge_early():
    base = nominal(switch_on_phase=0.0)
    _, plain = released(base)
    _, moved = released(base.with_changes(start_shift=0.3045e-9))
    assert plain[1].error == pytest.approx(0.3e-9, abs=1e-15)
    assert moved[1].error == pytest.approx(-4.5e-12, abs=1e-15)
    assert moved[5].error - plain[5].error == pytest.approx(-0.3045e-9, abs=1e-15)


# FILTER AND LOOP

def first_valid(result):
    """Index of the first comparison that the filter uses: the third after the release at edge 1."""
    return 3


@pytest.mark.parametrize("shift, direction", [(0.05e-9, 1), (0.15e-9, -1)])
def test_first_correction_follows_the_gains_two_edges_later(shift, direction):
    # the first divided edge comes 91.7 ps late at switch-on phase 0.5; the shift leaves 41.7 or -58.3 ps
    track = model.track(nominal(switch_on_phase=0.5, start_shift=shift), 12)
    first = first_valid(track)
    code = track.code[first]
    fine_gain, _ = model.FilterParams().gains()
    step = (4 * (code - 22) * fine_gain) >> 16
    # held until the error has passed the error register, then preset + alpha * e (+ rho * e)
    assert np.all(track.fine[:first + 2] == 256)
    assert track.fine[first + 2] == 256 + step
    assert direction * step > 0
    # alpha of 2.5 codes a step: a factor of 2 in the gain or a swapped sign lands far outside
    assert step == pytest.approx(2.5 * (code - 22) * (1 + 54 / 4096 / 2.5), abs=1.0)


def test_phase_moves_by_the_fine_gain_each_cycle():
    # a fine code raised by d runs the DCO d * 75 kHz fast, so each divided edge comes d * 0.3125 ps earlier
    track = model.track(nominal(switch_on_phase=0.5, start_shift=0.05e-9), 12)
    first = first_valid(track) + 2
    d = track.fine[first] - 256
    assert track.error[first] - track.error[first + 1] == pytest.approx(d * 75e3 / 2.4e9 * 10e-9, rel=1e-3)


def test_gear_triples_the_proportional_step():
    params = nominal(switch_on_phase=0.5, start_shift=0.05e-9)
    plain = model.track(params, 8)
    geared = model.track(params, 8, gear_cycles=100)
    first = first_valid(plain)
    quarters = 4 * (plain.code[first] - 22)
    geared_gain, _ = model.FilterParams().gains(gear=True)
    plain_gain, _ = model.FilterParams().gains()
    assert geared.fine[first + 2] - 256 == (quarters * geared_gain) >> 16
    assert plain.fine[first + 2] - 256 == (quarters * plain_gain) >> 16
    # alpha times 3 and rho times 9
    assert (geared.fine[first + 2] - 256) / (plain.fine[first + 2] - 256) == pytest.approx(3.0, rel=0.1)


def test_tracking_settles_on_the_band_offset_with_the_sigma_delta():
    # the band sits 20.5 fine steps slow, so the fine code must average 276.5 and dither between codes
    params = nominal(f_centre=2.4e9 - 20.5 * 75e3, switch_on_phase=0.5)
    track = model.track(params, 2500)
    assert np.mean(track.fine[-1000:]) == pytest.approx(276.5, abs=0.1)
    assert {276, 277} <= set(np.unique(track.fine[-1000:]))
    assert abs(np.nanmean(track.error[-1000:])) < 9e-12


def test_fine_code_and_integrator_clamp_at_the_rails():
    # a band 40 MHz slow wants 533 fine codes above mid-scale
    params = nominal(f_centre=2.4e9 - 40e6, switch_on_phase=0.5)
    track = model.track(params, 1500)
    assert track.fine.max() == 511 and track.integrator.max() == 511
    assert track.fine.min() >= 0


def test_filter_matches_the_logic_edge_for_edge(tmp_path):
    # the same manual start in the logic (Icarus, through the logic bench's cosim) and in the model,
    # with a phase step after the lock, both without and with the dither
    from aborot import cosim
    from aborot.cosim import CONTROL, COARSE, DIR_WAIT, FINE, INTEGRATOR, NORM

    for dither in (0, 1):
        params = nominal(switch_on_phase=0.5, start_shift=0.05e-9, ref_steps=((60, -0.03e-9),))
        writes = cosim.sequential_writes([(DIR_WAIT, 6), (CONTROL, 0b011 | dither << 4), (COARSE, 16),
                                          (FINE, 256), (INTEGRATOR, 256), (NORM, 256)])
        logic = cosim.run_one(Plant(params), 140, tmp_path / f"dither{dither}", writes)
        release = int(np.nonzero(logic.div_rst_n)[0][0])
        # the LFSR shifts on every edge from the one after the control write is registered (edge 3)
        state = model.LFSR_SEED
        for _ in range(release - 4 if dither else 0):
            state = model.lfsr_step(state)
        moved = params.with_changes(ref_steps=((60 - release + 1, -0.03e-9),))
        track = model.track(moved, 140 - release + 1, filter_params=model.FilterParams(dither=bool(dither)),
                            lfsr=state)
        length = 120
        assert np.array_equal(logic.fine[release:release + length], track.fine[1:1 + length]), dither
        assert np.allclose(logic.error[release + 2:release + length], track.error[3:1 + length], atol=1e-18)


# AGREEMENT

def test_agreement_known_answers():
    transistor = np.array([3e-12, -4e-12, 3e-12, -4e-12])
    # RMS of the transistor sequence is 3.5355 ps; a difference of 0.5 ps everywhere is 14.14 %
    assert model.agreement_pct(transistor + 0.5e-12, transistor) == pytest.approx(100 * 0.5 / math.sqrt(12.5), rel=1e-9)
    assert model.agreement_pct(transistor, transistor) == 0.0
    assert model.agreement_pct(-transistor, transistor) == pytest.approx(200.0)


def test_agreement_divides_by_the_transistor_sequence():
    small = np.array([1e-12, -1e-12, 1e-12])
    large = np.array([2e-12, -2e-12, 2e-12])
    assert model.agreement_pct(small, large) == pytest.approx(50.0)
    assert model.agreement_pct(large, small) == pytest.approx(100.0)


@pytest.mark.parametrize("model_errors, transistor_errors", [
    ([1e-12, math.nan], [1e-12, 2e-12]),
    ([1e-12, 2e-12], [1e-12, math.inf]),
    ([1e-12, 2e-12, 3e-12], [1e-12, 2e-12]),
    ([], []),
    ([1e-12, 2e-12], [0.0, 0.0]),
    ([[1e-12], [2e-12]], [[1e-12], [2e-12]]),
])
def test_agreement_refuses_garbled_sequences(model_errors, transistor_errors):
    with pytest.raises(ValueError):
        model.agreement_pct(model_errors, transistor_errors)


def test_agreement_refuses_text():
    with pytest.raises(ValueError):
        model.agreement_pct(["1e-12", "x"], [1e-12, 2e-12])
