import numpy as np
import pytest

from aborot import loopbench
from aborot.loopbench import BenchError
from aborot.measure import MeasureError


def pwl_points(text):
    values = [float(word) for word in text.split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_reference_step_moves_later_edges_earlier():
    t, v = pwl_points(loopbench.reference_pwl(1.8, 4))
    t_step, v_step = pwl_points(loopbench.reference_pwl(1.8, 4, step_after=2, shift=60e-12))
    rises = t[1::4][:4]
    rises_step = t_step[1::4][:4]
    assert rises == pytest.approx([5e-9, 15e-9, 25e-9, 35e-9])
    assert rises_step - rises == pytest.approx([0, 0, -60e-12, -60e-12], abs=1e-18)
    assert np.all(np.diff(t_step) >= 0)
    assert v.max() == pytest.approx(1.8)


def write_waves(path, ref_rises, release, div_rises, t_end=100e-9, step=5e-12):
    time = np.arange(0, t_end, step)

    def square(rises, high):
        value = np.zeros_like(time)
        for rise in rises:
            value[(time >= rise) & (time < rise + high)] = 1.8
        return value

    rst = np.where(time >= release, 1.8, 0.0)
    data = np.column_stack([time, square(ref_rises, 5e-9), square(div_rises, 5e-9), rst])
    np.savetxt(path, data, header="time v(ref_clk) v(div) v(div_rst_n)", comments="")


class FakeRun:
    def __init__(self, folder):
        self.folder = folder
        self.vdd = 1.8


@pytest.mark.parametrize("offset", [+40e-12, -70e-12])
def test_first_error_sign_and_cycle(tmp_path, offset):
    ref = [5e-9 + 10e-9 * k for k in range(9)]
    # a divided edge before the release is ignored
    div = [2e-9, 55e-9 + offset, 65e-9 + offset]
    write_waves(tmp_path / "w.txt", ref, 45e-9, div)
    error, cycle = loopbench.first_error(FakeRun(tmp_path), "deck", "w.txt")
    assert error == pytest.approx(offset, abs=6e-12)
    assert cycle == 5
    lagged, _ = loopbench.first_error(FakeRun(tmp_path), "deck", "w.txt", div_lag=45e-12)
    assert lagged == pytest.approx(offset - 45e-12, abs=6e-12)


def test_first_error_refuses_missing_release_or_edge(tmp_path):
    ref = [5e-9 + 10e-9 * k for k in range(9)]
    write_waves(tmp_path / "norelease.txt", ref, 200e-9, [55e-9])
    with pytest.raises(BenchError):
        loopbench.first_error(FakeRun(tmp_path), "deck", "norelease.txt")
    write_waves(tmp_path / "noedge.txt", ref, 45e-9, [2e-9])
    with pytest.raises(BenchError):
        loopbench.first_error(FakeRun(tmp_path), "deck", "noedge.txt")
    (tmp_path / "garbled.txt").write_text("time v(ref_clk)\n0 x\n")
    with pytest.raises(MeasureError):
        loopbench.first_error(FakeRun(tmp_path), "deck", "garbled.txt")


def test_first_compared_error_after_release():
    times = np.array([5e-9, 15e-9, 25e-9])
    errors = np.array([1e-12, -2e-12, 3e-12])
    assert loopbench.first_compared_error(times, errors, 10e-9) == pytest.approx((-2e-12, 15e-9))
    assert loopbench.first_compared_error(times, errors, 20e-9) == pytest.approx((3e-12, 25e-9))
    with pytest.raises(BenchError):
        loopbench.first_compared_error(times, errors, 30e-9)


def test_presets_and_writes():
    writes = loopbench.register_writes(coarse=16, fine=257, norm=250)
    assert writes[0] == (11, loopbench.DIR_WAIT)
    assert (8, 8) in writes and (2, 16) in writes and (3, 257) in writes and (4, 257) in writes
    text = loopbench.presets_vh(writes)
    assert f"localparam int NUM_WRITES = {len(writes)};" in text
    assert "2: write_addr = 4'd8;" in text
    assert "4: write_data = 16'd257;" in text


# PRE-RUN

def pre_waves(f_first=2.3996e9, f_stepped=2.4062e9, lag=0.25, sense_fall=50e-9, step=137e-9, release=125.06e-9):
    """Pre-run waves: ring switched on at 35 ns, arbiter settling low, divider release, one fine step."""
    time = np.arange(0.0, 150e-9, 2e-12)
    phase = np.where(time < step, f_first * time, f_first * step + f_stepped * (time - step))
    ring = np.where(np.mod(phase, 1.0) < 0.5, 1.8, 0.0)
    quarter = np.where(np.mod(phase - lag, 1.0) < 0.5, 1.8, 0.0)

    def level(at):
        return np.where(time >= at, 1.8, 0.0)

    sense = np.where((time >= 36e-9) & (time < sense_fall), 1.8, 0.0)
    return {"time": time, "v(p000)": ring, "v(p090)": quarter, "v(en)": level(35.05e-9),
            "v(f6)": level(step), "v(div_rst_n)": level(release), "v(dir_sense)": sense}


def test_pre_run_figures_known_answers():
    figures = loopbench.pre_run_figures(pre_waves(), 1.8)
    assert figures["f_settled"] == pytest.approx(2.3996e9, abs=5e3)
    assert figures["k_fine"] == pytest.approx((2.4062e9 - 2.3996e9) / loopbench.FINE_PROBE, rel=0.01)
    assert figures["arbiter_settle"] == pytest.approx(50e-9 - 35.05e-9, abs=5e-12)
    assert figures["clockwise"] == 1
    assert figures["release"] == pytest.approx(125.06e-9, abs=2e-12)
    assert 0 <= figures["release_margin"] <= 0.5 / 2.3996e9


def test_pre_run_figures_direction_and_sense():
    assert loopbench.pre_run_figures(pre_waves(lag=0.75), 1.8)["clockwise"] == 0
    late = loopbench.pre_run_figures(pre_waves(sense_fall=80e-9), 1.8)
    assert late["arbiter_settle"] == pytest.approx(80e-9 - 35.05e-9, abs=5e-12)
    stuck = pre_waves()
    stuck["v(dir_sense)"] = np.where(stuck["time"] >= 36e-9, 1.8, 0.0)
    assert loopbench.pre_run_figures(stuck, 1.8)["clockwise"] == 0


def test_pre_run_figures_refuse_missing_events():
    waves = pre_waves()
    waves["v(f6)"] = np.zeros_like(waves["time"])
    with pytest.raises(BenchError):
        loopbench.pre_run_figures(waves, 1.8)
    waves = pre_waves()
    waves["v(div_rst_n)"] = np.zeros_like(waves["time"])
    with pytest.raises(BenchError):
        loopbench.pre_run_figures(waves, 1.8)
    waves = pre_waves()
    waves["v(p000)"][(waves["time"] > 90e-9) & (waves["time"] < 92e-9)] = 0.0
    with pytest.raises(MeasureError):
        loopbench.pre_run_figures(waves, 1.8)


def test_start_after_correction_sign():
    # 1 MHz faster for 20 ns moves the divided edge 8.3 ps earlier
    moved = loopbench.start_after_correction(40e-12, 1e6, 2.4e9, 135e-9, 115e-9)
    assert moved == pytest.approx(40e-12 - 8.333e-12, abs=0.01e-12)
    assert loopbench.start_after_correction(40e-12, -1e6, 2.4e9, 135e-9, 115e-9) > 40e-12
