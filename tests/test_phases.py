import numpy as np
import pytest

import phases_bench as phases
from aborot import measure, ringrun
from aborot.measure import MeasureError
from aborot.ringrun import RunError

PERIOD = 1 / 2.4e9
VDD = 1.8


# SYNTHETIC EDGES

def edge_lists(direction=1, shifts=None, duties=None, cycles=30, step_degrees=45):
    """Rising and falling edges of the eight phases for a wave of step_degrees a tap."""
    shifts = shifts or {}
    duties = duties or {}
    rises, falls = {}, {}
    for index, name in enumerate(phases.PHASES):
        place = (direction * index * step_degrees / 360) % 1.0
        start = place * PERIOD + shifts.get(name, 0.0)
        rises[name] = start + PERIOD * np.arange(cycles)
        falls[name] = rises[name] + duties.get(name, 0.5) * PERIOD
    return rises, falls


WINDOW = (2 * PERIOD, 25 * PERIOD)


def test_spacing_known_answer():
    rises, _ = edge_lists(shifts={"p090": 3e-12})
    lags, period = phases.phase_lags(rises, WINDOW)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    errors = phases.spacing_errors(lags, period, 1)
    assert errors[1] == pytest.approx(3e-12, abs=1e-15)     # p045 to p090
    assert errors[2] == pytest.approx(-3e-12, abs=1e-15)    # p090 to p135
    assert np.max(np.abs(errors)) == pytest.approx(3e-12, abs=1e-15)


def test_spacing_counter_clockwise_order():
    rises, _ = edge_lists(direction=-1, shifts={"p315": -2e-12})
    lags, period = phases.phase_lags(rises, WINDOW)
    assert phases.wave_direction(lags) == -1
    errors = phases.spacing_errors(lags, period, -1)
    assert errors[0] == pytest.approx(-2e-12, abs=1e-15)    # p000 to p315, which comes 2 ps early
    assert errors[1] == pytest.approx(2e-12, abs=1e-15)


def test_direction_of_both_waves_and_of_upper_mode():
    for direction in (1, -1):
        lags, _ = phases.phase_lags(edge_lists(direction)[0], WINDOW)
        assert phases.wave_direction(lags) == direction
    lags, _ = phases.phase_lags(edge_lists(1, step_degrees=135)[0], WINDOW)
    assert phases.wave_direction(lags) == 0


def test_swapped_edges_are_no_wave():
    rises, _ = edge_lists()
    rises["p045"], rises["p135"] = rises["p135"], rises["p045"]
    lags, period = phases.phase_lags(rises, WINDOW)
    assert phases.wave_direction(lags) == 0
    assert np.max(np.abs(phases.spacing_errors(lags, period, 1))) > PERIOD / 8


def test_duty_known_answer_and_inverted_wave():
    rises, falls = edge_lists(duties={"p045": 0.48, "p270": 0.515})
    duties = phases.duty_cycles(rises, falls, WINDOW)
    assert duties["p045"] == pytest.approx(0.48, abs=1e-9)
    assert duties["p270"] == pytest.approx(0.515, abs=1e-9)
    assert duties["p000"] == pytest.approx(0.5, abs=1e-9)
    inverted = phases.duty_cycles(falls, rises, WINDOW)
    assert inverted["p045"] == pytest.approx(0.52, abs=1e-9)


def test_missing_or_garbled_edges_fail():
    rises, falls = edge_lists()
    del rises["p180"]
    with pytest.raises(MeasureError):
        phases.phase_lags(rises, WINDOW)
    with pytest.raises(MeasureError):
        phases.duty_cycles(rises, falls, WINDOW)
    rises, falls = edge_lists()
    rises["p225"] = np.sort(np.append(rises["p225"], rises["p225"][10] + PERIOD / 3))
    with pytest.raises(MeasureError):
        phases.phase_lags(rises, WINDOW)
    rises, falls = edge_lists()
    falls["p000"] = np.delete(falls["p000"], 12)
    with pytest.raises(MeasureError):
        phases.duty_cycles(rises, falls, WINDOW)
    rises, _ = edge_lists(cycles=3)
    with pytest.raises(MeasureError):
        phases.phase_lags(rises, WINDOW)


def test_sense_reading_and_settling():
    t = np.linspace(0, 40e-9, 4001)
    sense = np.where(t < 7e-9, VDD, 0.0)
    sense = np.where((t > 9e-9) & (t < 9.5e-9), VDD, sense)
    assert phases.settle_time(t, sense, (2e-9, 40e-9), VDD / 2) == pytest.approx(7.5e-9, abs=2e-11)
    assert phases.sense_reading(t, sense, (20e-9, 40e-9), VDD / 2) == 0
    assert phases.sense_reading(t, VDD - sense, (20e-9, 40e-9), VDD / 2) == 1
    assert phases.sense_reading(t, sense, (5e-9, 40e-9), VDD / 2) is None
    assert phases.settle_time(t, np.zeros_like(t), (2e-9, 40e-9), VDD / 2) == 0.0
    # a crossing outside the start's span is not its settling
    assert phases.settle_time(t, sense, (10e-9, 40e-9), VDD / 2) == 0.0


def test_startup_time_from_the_first_settled_period():
    rises, _ = edge_lists(cycles=60)
    # p135 out of place for the first ten periods, then the wave settles
    rises["p135"] = rises["p135"] + np.where(np.arange(60) < 10, PERIOD / 4, 0.0)
    span = (-0.5 * PERIOD, 59.5 * PERIOD)
    assert phases.startup_time(rises, span, 1, PERIOD) == pytest.approx(10.5 * PERIOD, abs=1e-15)
    with pytest.raises(MeasureError):
        phases.startup_time(rises, span, -1, PERIOD)
    # a period that is still 3 % long counts as not started
    rises, _ = edge_lists(cycles=60)
    stretch = np.where(np.arange(60) < 20, 0.03 * PERIOD * np.arange(60), 0.03 * PERIOD * 20)
    rises = {name: edges + stretch for name, edges in rises.items()}
    assert phases.startup_time(rises, span, 1, PERIOD) == pytest.approx(20.5 * PERIOD + 0.6 * PERIOD, abs=1e-15)


# SYNTHETIC RUN

def run_waves(directions=None, senses=None, duty_shift=None, step=2e-12):
    """Waves of a whole run of the six starts: clipped sines while the ring is on, low while it is off."""
    directions = directions or [1 if bit == 0 else -1 for _, bit in phases.STARTS]
    senses = senses or [bit for _, bit in phases.STARTS]
    duty_shift = duty_shift or {}
    t = np.arange(0, phases.run_stop() + step, step)
    data = {"time": t}
    ons = phases.start_times()
    for index, name in enumerate(phases.PHASES):
        wave = np.zeros_like(t)
        for start, (on, direction) in enumerate(zip(ons, directions)):
            inside = (t >= on + 1e-9) & (t < on + phases.ON_TIME)
            place = (direction * index / 8) % 1.0
            angle = 2 * np.pi * ((t - on) / PERIOD - place)
            # a clipped sine keeps each crossing on a straight stretch, so interpolation finds it exactly
            offset = duty_shift.get((start, name), 0.0)
            wave = np.where(inside, VDD * np.clip(0.5 + offset + 2 * np.sin(angle), 0, 1), wave)
        data[f"v({name})"] = wave
    sense = np.full_like(t, VDD * (1 - senses[0]))
    for on, bit in zip(ons, senses):
        sense = np.where(t >= on + 6e-9, VDD * bit, sense)
    data["v(dir_sense)"] = sense
    return data


def results_of(data):
    return [phases.start_figures(data, VDD, on, bit) for on, (_, bit) in zip(phases.start_times(), phases.STARTS)]


def test_run_figures_known_answer():
    figures = phases.bench_figures(results_of(run_waves()))
    assert figures["clockwise"] == 1 and figures["sense_ok"] == 1 and figures["fundamental"] == 1
    assert figures["spacing_error_ps"] < 0.05
    assert figures["duty_min_pct"] == pytest.approx(50, abs=0.05)
    assert figures["duty_max_pct"] == pytest.approx(50, abs=0.05)
    assert figures["arbiter_settle_ns"] == pytest.approx(6, abs=0.01)
    assert figures["f_c16_ccw_ghz"] == pytest.approx(2.4, rel=1e-4)
    # the wave appears 1 ns after switch-on, part way through a period, so the first whole period is the third
    assert figures["startup_c0_cw_ns"] == pytest.approx(1e9 * 3 * PERIOD, abs=0.01)


def test_run_flags_a_wrong_direction_or_sense():
    directions = [1 if bit == 0 else -1 for _, bit in phases.STARTS]
    directions[3] = 1
    figures = phases.bench_figures(results_of(run_waves(directions=directions)))
    # the arbiter reads the counter-clockwise start as counter-clockwise, which is wrong for this wave
    assert figures["clockwise"] == 0 and figures["fundamental"] == 1 and figures["sense_ok"] == 0
    assert "startup_c16_ccw_ns" not in figures
    # read as the wave ran, the sense is right although the direction is not
    senses = [bit for _, bit in phases.STARTS]
    senses[3] = 0
    figures = phases.bench_figures(results_of(run_waves(directions=directions, senses=senses)))
    assert figures["clockwise"] == 0 and figures["sense_ok"] == 1
    assert figures["startup_ns"] == pytest.approx(phases.ON_TIME * 1e9)
    senses = [bit for _, bit in phases.STARTS]
    senses[4] = 1
    figures = phases.bench_figures(results_of(run_waves(senses=senses)))
    assert figures["sense_ok"] == 0 and figures["clockwise"] == 1


def test_run_takes_the_worst_duty_in_either_start():
    for first, second in ((0, 5), (5, 0)):
        shifts = {(first, "p090"): 0.04, (second, "p225"): -0.02}
        figures = phases.bench_figures(results_of(run_waves(duty_shift=shifts)))
        assert figures["duty_max_pct"] > 50.5
        assert figures["duty_min_pct"] < 49.8
        low = phases.bench_figures(results_of(run_waves(duty_shift={(second, "p225"): -0.02})))
        assert low["duty_min_pct"] == pytest.approx(figures["duty_min_pct"], abs=1e-9)


def test_short_or_garbled_run_fails(tmp_path):
    data = run_waves(step=10e-12)
    cut = {name: values[data["time"] < phases.run_stop() - 6e-9] for name, values in data.items()}
    with pytest.raises(MeasureError):
        results_of(cut)
    names = ["time"] + phases.VECTORS
    good = tmp_path / "waves.txt"
    np.savetxt(good, np.column_stack([data[name] for name in names]), header=" ".join(names), comments="")
    measure.read_wrdata(good, phases.VECTORS)
    missing = tmp_path / "missing.txt"
    missing.write_text(good.read_text().replace("v(p135)", "v(x135)", 1))
    with pytest.raises(MeasureError):
        measure.read_wrdata(missing, phases.VECTORS)
    garbled = tmp_path / "garbled.txt"
    lines = good.read_text().splitlines()
    lines[40] = lines[40].replace(" ", " nope ", 1)
    garbled.write_text("\n".join(lines))
    with pytest.raises(MeasureError):
        measure.read_wrdata(garbled, phases.VECTORS)


# STIMULUS

def test_include_schedules_the_six_starts():
    text = phases.run_include(VDD, ["v(p000)"], "w.txt")
    ons = phases.start_times()
    assert ons[1] - ons[0] == pytest.approx(phases.ON_TIME + phases.OFF_TIME)
    assert phases.OFF_TIME >= 11e-9
    en = next(line for line in text.splitlines() if line.startswith("Ven "))
    assert f"{ons[2]:.6e} 0 {ons[2] + ringrun.CONTROL_EDGE:.6e} 1.8" in en
    # coarse 16 and 31 set bit 4 from half way through the second off time
    bit4 = next(line for line in text.splitlines() if line.startswith("Vc_source4 "))
    change = ons[2] - phases.OFF_TIME / 2
    assert f"{change:.6e} 0 {change + ringrun.CONTROL_EDGE:.6e} 1.8" in bit4
    assert "Vf_source8 f_source8 0 PWL(0.000000e+00 1.8)" in text
    assert "Vf_source7 f_source7 0 PWL(0.000000e+00 0)" in text
    # the first start runs clockwise, so the latch starts on the counter-clockwise reading (q high)
    assert "v(xring.xarbiter.cw_held)=0" in text and "v(xring.xarbiter.ccw_held)=1.8" in text
    assert "set num_threads=1" in text and ".options klu" in text and ".option method=trap" in text


def test_pwl_and_codes_refuse_bad_input():
    with pytest.raises(RunError):
        ringrun.code_sources("c", [(0.0, 32)], 5, VDD)
    with pytest.raises(RunError):
        ringrun.pwl([(1e-9, 0.0)])
    with pytest.raises(RunError):
        ringrun.pwl([(0.0, 0.0), (2e-9, 1.8), (1e-9, 0.0)])


def test_run_refuses_missing_cells(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    with pytest.raises(RunError):
        ringrun.RingRun(tmp_path / "run", header, tmp_path / "nocells.spice", VDD)


def test_ngspice_errors_pick_the_failing_lines():
    log = "Circuit: ring\nNote: gmin stepping\ndoAnalyses: TRAN:  Timestep too small; time = 9.3e-08\n" \
          "tran simulation(s) aborted\nError: incomplete or empty netlist\nNo. of Data Rows : 10\n"
    assert len(ringrun.ngspice_errors(log)) == 3
    assert ringrun.ngspice_errors("Circuit: ring\nNo. of Data Rows : 10\n") == []
