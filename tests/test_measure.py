import numpy as np
import pytest

from aborot import measure
from aborot.measure import MeasureError


def square(edges_rise, period, t_end, vdd=1.8, step=1e-12):
    """A square wave with 10 ps linear edges rising at the given times."""
    time = np.arange(0.0, t_end, step)
    value = np.zeros_like(time)
    for t0 in edges_rise:
        ramp_up = np.clip((time - t0) / 10e-12, 0, 1)
        ramp_down = np.clip((time - t0 - period / 2) / 10e-12, 0, 1)
        value += vdd * (ramp_up - ramp_down)
    return time, value


# EDGES

def test_crossings_rise_and_fall_are_told_apart():
    time, value = square([100e-12, 500e-12], 400e-12, 1e-9)
    rise = measure.crossings(time, value, 0.9, "rise")
    fall = measure.crossings(time, value, 0.9, "fall")
    assert rise == pytest.approx([105e-12, 505e-12], abs=0.2e-12)
    assert fall == pytest.approx([305e-12, 705e-12], abs=0.2e-12)


def test_crossings_refuse_bad_input():
    with pytest.raises(MeasureError):
        measure.crossings([0.0], [0.0], 0.9)
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0], [0.0, 1.0, 2.0], 0.9)
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], 0.9, "both")


# PHASE ERROR

def test_phase_error_sign_and_size():
    ref = np.array([10e-9, 20e-9, 30e-9])
    div = np.array([10e-9 + 50e-12, 20e-9 - 30e-12, 30e-9 + 10e-12])
    times, errors = measure.phase_errors(ref, div, 10e-9)
    assert errors == pytest.approx([50e-12, -30e-12, 10e-12], abs=1e-15)
    assert measure.settled_phase_error(ref, div, 10e-9, 3) == pytest.approx(30e-12, abs=1e-15)
    assert measure.settled_phase_error(ref, div, 10e-9, 2) == pytest.approx(20e-12, abs=1e-15)


def test_phase_error_needs_every_edge_paired():
    ref = np.array([10e-9, 20e-9, 30e-9])
    div = np.array([10e-9, 20e-9])
    with pytest.raises(MeasureError):
        measure.settled_phase_error(ref, div, 10e-9, 3)
    with pytest.raises(MeasureError):
        measure.settled_phase_error(ref, div, 10e-9, 4)
    with pytest.raises(MeasureError):
        measure.phase_errors([], div, 10e-9)


# LOCK FLAG

def test_held_high():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    flag = np.array([0.0, 1.8, 1.8, 1.8, 1.8])
    assert measure.held_high(time, flag, [1.5, 2.5, 3.5], 0.9)
    assert not measure.held_high(time, flag, [0.2, 2.5, 3.5], 0.9)
    assert not measure.held_high(time, flag[::-1], [1.5, 2.5, 3.5], 0.9)
    with pytest.raises(MeasureError):
        measure.held_high(time, flag, [3.5, 5.0], 0.9)
    with pytest.raises(MeasureError):
        measure.held_high(time, flag, [], 0.9)


# POWER

def test_average_power_known_answer_and_sign():
    time = np.linspace(0, 10e-9, 101)
    current = np.full_like(time, -10e-3)
    current[time > 5e-9] = -30e-3
    assert measure.average_power(time, current, 1.8, 0, 10e-9) == pytest.approx(36e-3, rel=0.01)
    assert measure.average_power(time, current, 1.8, 6e-9, 10e-9) == pytest.approx(54e-3, rel=1e-6)
    with pytest.raises(MeasureError):
        measure.average_power(time, -current, 1.8, 0, 10e-9)
    with pytest.raises(MeasureError):
        measure.average_power(time, current, 1.8, 0, 20e-9)


# DIRECTION

def test_direction_both_ways_and_refusal():
    period = 416.7e-12
    p000 = np.arange(20) * period
    assert measure.wave_direction(p000, p000 + period / 4) == 1
    assert measure.wave_direction(p000, p000 + 3 * period / 4) == -1
    assert measure.wave_direction(p000, p000 - period / 4) == -1
    with pytest.raises(MeasureError):
        measure.wave_direction(p000, p000 + period / 2)
    with pytest.raises(MeasureError):
        measure.wave_direction(p000[:2], p000[:2])


# FILES

def test_read_wrdata(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(a) v(b)\n 0 0 1.8\n 1e-9 1.8 0\n")
    data = measure.read_wrdata(good, ["v(a)", "v(b)"])
    assert data["v(a)"] == pytest.approx([0, 1.8])
    assert data["time"] == pytest.approx([0, 1e-9])
    with pytest.raises(MeasureError):
        measure.read_wrdata(good, ["v(c)"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(a)\n 0 0\n 1e-9 x\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(garbled, ["v(a)"])
    short = tmp_path / "short.txt"
    short.write_text(" time v(a)\n 0 0\n 1e-9\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(short, ["v(a)"])
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "missing.txt", ["v(a)"])
    empty = tmp_path / "empty.txt"
    empty.write_text(" time v(a)\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(empty, ["v(a)"])


def test_figure_line():
    assert measure.figure("power_mw", 12.5) == "power_mw = 12.5"
    with pytest.raises(MeasureError):
        measure.figure("locked", float("nan"))


def test_fitted_frequency_known_and_refused():
    edges = 3e-9 + np.arange(60) / 2.4e9
    assert measure.fitted_frequency(edges) == pytest.approx(2.4e9, rel=1e-9)
    assert measure.fitted_frequency(edges[::2]) == pytest.approx(1.2e9, rel=1e-9)
    with pytest.raises(MeasureError):
        measure.fitted_frequency(edges[:2])
    with pytest.raises(MeasureError):
        measure.fitted_frequency(edges[::-1])
    with pytest.raises(MeasureError):
        measure.fitted_frequency(np.delete(edges, 30))
