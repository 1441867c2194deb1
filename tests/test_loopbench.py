import numpy as np
import pytest

import loop_bench as loopbench
from loop_bench import BenchError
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
    writes = loopbench.register_writes(coarse=17, fine=257, norm=250, dir_wait=5)
    # the coarse preset is written before the control write, so the ring runs in its band through the wait
    assert writes[0] == (2, 17) and writes[1] == (0, 0b10011)
    # the pre-run holds its presets, so its TDC dither stays off
    assert loopbench.register_writes(coarse=17, fine=257, norm=250, dir_wait=5, dither=False)[1] == (0, 0b00011)
    assert writes[2] == (11, 5)
    assert (8, 8) in writes and (3, 257) in writes and (4, 257) in writes and (7, 250) in writes
    # one write a cycle from edge 2: the last lands on edge 8, before the load of the shortest wait
    assert 2 + len(writes) - 1 <= min(loopbench.DIR_WAITS) + 3
    text = loopbench.presets_vh(writes)
    assert f"localparam int NUM_WRITES = {len(writes)};" in text
    assert "localparam real RESET_RELEASE_PS = 1000.0;" in text
    assert "3: write_addr = 4'd8;" in text
    assert "4: write_data = 16'd257;" in text


def test_control_block_step_and_solver():
    text = loopbench.control_block(440e-9, 8e-12, ["v(div)"], klu=True, xspice_trtol=7)
    assert ".options klu" in text.splitlines()
    assert "tran 1p 4.400000e-07 0 8.000e-12" in text
    # the truncation tolerance is set inside the control block, before the transient
    lines = text.splitlines()
    assert lines.index("set xtrtol=7") < lines.index("tran 1p 4.400000e-07 0 8.000e-12")
    assert "tran 1p 4.400000e-07 0 8.000e-12 uic" in loopbench.control_block(440e-9, 8e-12, ["v(div)"], uic=True)
    plain = loopbench.control_block(100e-9, 5e-12, ["v(div)"])
    assert ".options klu" not in plain and "xtrtol" not in plain.replace("trtol 1", "")


# RING RUN

K_FINE = 68e3


def test_fine_preset_on_each_side():
    low = {"fine_first": 224, "f_settled": 2.4e9 - 25 * K_FINE, "k_fine": K_FINE}
    assert loopbench.fine_preset(low) == pytest.approx((249, 25 * K_FINE, 0.0), abs=1.0)
    high = {"fine_first": 256, "f_settled": 2.4e9 - 10 * K_FINE, "k_fine": K_FINE}
    assert loopbench.fine_preset(high)[0] == 266
    # just across 256 from the pre-run's side: held at the side's end, with the error left to show
    across = {"fine_first": 224, "f_settled": 2.4e9 - 33 * K_FINE, "k_fine": K_FINE}
    fine, _, error = loopbench.fine_preset(across)
    assert fine == 255 and error == pytest.approx(-2 * K_FINE, rel=1e-6)
    below = {"fine_first": 256, "f_settled": 2.4e9 + 2 * K_FINE, "k_fine": K_FINE}
    assert loopbench.fine_preset(below)[0] == 256
    with pytest.raises(BenchError):
        loopbench.fine_preset({"fine_first": 224, "f_settled": 2.4e9 - 400 * K_FINE, "k_fine": K_FINE})


# MODEL ON THE SAME START

from pathlib import Path  # noqa: E402

from aborot import model  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def synthetic_start(k_fine=76e3, tdc_step=9e-12, tdc_offset=-3e-12, first=54e-12, ref_steps=(), cycles=30):
    """A start and its errors from the model itself, as a transistor run that the model describes exactly,
    with its first compared error at `first`."""
    start = loopbench.Start(errors=np.zeros(cycles), codes=np.zeros(cycles, dtype=int), f_preset=2.4e9 - 40e3,
                            k_fine=k_fine, fine=251, norm=254, release_edge=9, tdc_step=tdc_step,
                            tdc_offset=tdc_offset, ref_steps=ref_steps)

    def track(shift):
        return model.track(loopbench.model_plant(start, shift), cycles + 2, coarse=16, fine=251, integrator=251,
                           filter_params=model.FilterParams(norm=254, dither=True),
                           lfsr=loopbench.lfsr_at_release(9))

    result = track(track(0.0).error[2] - first)
    start.errors = result.error[2:]
    start.codes = result.code[2:]
    return start


def test_lfsr_at_release_shifts_from_the_edge_after_the_control_write():
    # the control write lands on edge 3, so a release on edge 9 follows five shifts
    state = model.LFSR_SEED
    for _ in range(5):
        state = model.lfsr_step(state)
    assert loopbench.lfsr_at_release(9) == state
    assert loopbench.lfsr_at_release(4) == model.LFSR_SEED
    with pytest.raises(BenchError):
        loopbench.lfsr_at_release(3)


def test_dither_sequence_is_the_one_the_model_applies():
    settings = loopbench.dither_sequence(model.LFSR_SEED, 6)
    # nothing on the first edge, then the seed's setting, one edge late
    assert settings[0] == 0 and settings[1] == model.LFSR_SEED & 3
    state = model.lfsr_step(model.LFSR_SEED)
    assert settings[2] == state & 3
    assert set(np.unique(loopbench.dither_sequence(model.LFSR_SEED, 200))) == {0, 1, 2, 3}


@pytest.mark.parametrize("step, offset", [(9e-12, -3e-12), (7e-12, 5e-12)])
def test_fit_tdc_known_answers(step, offset):
    errors = np.linspace(-60e-12, 60e-12, 41)
    dithers = np.arange(41) % 4
    codes = np.ceil(22 + (errors - dithers * step / 4 - offset) / step)
    fitted_step, fitted_offset = loopbench.fit_tdc(errors, codes, dithers)
    assert fitted_step == pytest.approx(step, rel=0.03)
    assert fitted_offset == pytest.approx(offset, abs=1e-12)
    # the dither left out moves the zero by its mean of 3/8 of a step
    _, wrong = loopbench.fit_tdc(errors, codes, np.zeros(41))
    assert wrong - offset == pytest.approx(1.5 * step / 4, abs=1e-12)


def test_fit_tdc_refuses_garbled_or_short_inputs():
    errors = np.linspace(-30e-12, 30e-12, 12)
    codes = np.ceil(22 + errors / 9e-12)
    dithers = np.zeros(12)
    with pytest.raises(BenchError):
        loopbench.fit_tdc(errors[:5], codes[:5], dithers[:5])
    with pytest.raises(BenchError):
        loopbench.fit_tdc(np.where(np.arange(12) == 3, np.nan, errors), codes, dithers)
    with pytest.raises(BenchError):
        loopbench.fit_tdc(errors, codes[:-1], dithers)
    # a code that falls as the error rises, or saturated codes alone
    with pytest.raises(BenchError):
        loopbench.fit_tdc(errors, 44 - codes, dithers)
    with pytest.raises(BenchError):
        loopbench.fit_tdc(errors, np.full(12, 44.0), dithers)


def test_model_errors_reproduce_a_run_that_the_model_describes():
    start = synthetic_start()
    assert start.errors[0] == pytest.approx(54e-12, abs=1e-15)
    # the error shrinks as in a run from a 6-step start
    assert 0 < start.errors[10] < 0.7 * start.errors[0]
    errors = loopbench.model_errors(start)
    assert errors == pytest.approx(start.errors, abs=1e-16)
    assert model.agreement_pct(errors, start.errors) < 1e-3


def test_model_errors_follow_a_reference_step_and_the_measured_gain():
    stepped = synthetic_start(first=2e-12, ref_steps=((1, 90e-12),))
    assert loopbench.model_errors(stepped) == pytest.approx(stepped.errors, abs=1e-16)
    # the step moves the second compared edge 90 ps early against the first
    assert stepped.errors[1] - stepped.errors[0] == pytest.approx(-90e-12, abs=1e-12)
    # a fine gain off by a factor of 2 either way is far outside the limit of 20 %
    for factor in (0.5, 2.0):
        wrong = loopbench.Start(**{**stepped.__dict__, "k_fine": stepped.k_fine * factor})
        assert model.agreement_pct(loopbench.model_errors(wrong), stepped.errors) > 20


def stored_start(name="loop_start_b4dd8b7.txt"):
    lines = (CASES / name).read_text().splitlines()
    words = lines[2].lstrip("# ").split()
    scalars = dict(zip(words[0::2], (float(word) for word in words[1::2])))
    table = np.loadtxt(CASES / name)
    errors, codes = table[:, 0], table[:, 1].astype(int)
    dithers = loopbench.dither_sequence(loopbench.lfsr_at_release(int(scalars["release_edge"])), errors.size + 2)[2:]
    step, offset = loopbench.fit_tdc(errors[1:], codes[1:], dithers[1:])
    return loopbench.Start(errors=errors, codes=codes, f_preset=scalars["f_preset_hz"], k_fine=scalars["k_fine_hz"],
                           fine=int(scalars["fine"]), norm=int(scalars["norm"]),
                           release_edge=int(scalars["release_edge"]), tdc_step=step, tdc_offset=offset)


def test_stored_loop_run_agreement():
    # The code lines of the whole loop of commit b4dd8b7 at tt carried the monitor's count of ones, which
    # reads two codes above the logic's decode there, so the fit puts the TDC's zero 25 ps early and the
    # model settles there: 51.6 % against the limit of 20 %.
    start = stored_start()
    assert start.tdc_step == pytest.approx(11.14e-12, abs=0.05e-12)
    assert start.tdc_offset == pytest.approx(-24.6e-12, abs=0.1e-12)
    assert model.agreement_pct(loopbench.model_errors(start), start.errors) == pytest.approx(51.6, abs=0.2)


def stored_line_residuals(bias):
    """Ring frequency of each compared cycle of the stored run less the pre-run's line at the fine code that
    the logic's filter gives from the stored codes less `bias`."""
    start = stored_start()
    frequencies = np.loadtxt(CASES / "loop_cycles_b4dd8b7.txt")[:, 1]
    fines = loopbench.replay_fines(start.codes - bias, start.release_edge, start.fine, start.norm)[:frequencies.size]
    return frequencies - (start.f_preset + (fines - start.fine) * start.k_fine), fines


def test_stored_loop_run_codes_read_two_above_the_logic():
    # With the counted codes the ring seems to run 0.3 to 0.5 MHz below the line from the first correction
    # on, all of it above 256. Two codes lower, the replayed fine codes put it on the line within 0.02 MHz
    # in every cycle, 14 of them below 256 and 18 above, so the ring leaves no step at the carry.
    counted, _ = stored_line_residuals(0)
    assert np.all(counted[3:] < -0.25e6)
    decoded, fines = stored_line_residuals(2)
    assert np.all(np.abs(decoded) < 0.02e6)
    assert (fines < 256).sum() == 14 and (fines >= 256).sum() == 18
    for bias in (1, 3):
        assert np.abs(stored_line_residuals(bias)[0]).max() > 0.1e6


def test_stored_loop_run_agreement_with_the_logic_codes():
    start = stored_start()
    dithers = loopbench.dither_sequence(loopbench.lfsr_at_release(start.release_edge), start.errors.size + 2)[2:]
    step, offset = loopbench.fit_tdc(start.errors[1:], start.codes[1:] - 2, dithers[1:])
    assert offset == pytest.approx(-2.3e-12, abs=0.1e-12)
    shifted = loopbench.Start(**{**start.__dict__, "tdc_step": step, "tdc_offset": offset})
    assert model.agreement_pct(loopbench.model_errors(shifted), start.errors) == pytest.approx(6.0, abs=0.2)


def test_loop_run_with_the_decoded_code_lines():
    # The same run with the code lines on the logic's decode: every code two below the count, and the
    # model within the limit.
    counted = stored_start()
    decoded = stored_start("loop_start_aa8d1ec.txt")
    assert decoded.errors == pytest.approx(counted.errors, abs=0.01e-12)
    assert list(counted.codes - decoded.codes) == [2] * counted.codes.size
    assert decoded.tdc_offset == pytest.approx(-2.3e-12, abs=0.1e-12)
    assert model.agreement_pct(loopbench.model_errors(decoded), decoded.errors) == pytest.approx(6.0, abs=0.2)


def test_code_values_read_each_line_and_refuse_a_line_between_levels():
    time = np.array([0.0, 1e-9, 2e-9])
    lines = [np.array([1.8, 1.8, 0.0]), np.array([0.0, 1.8, 1.8]), np.array([1.8, 0.0, 0.0])]
    assert list(loopbench.code_values(time, lines, [0.0, 1e-9, 2e-9], 1.8)) == [0b101, 0b110, 0b010]
    with pytest.raises(BenchError):
        loopbench.code_values(time, lines, [0.5e-9], 1.8)


def start_waves(start, release_edge=9, step=2e-12):
    """Waves of a run whose compared errors, codes and preset are those of `start`, released on
    `release_edge` with reference edges at k * T + T / 2."""
    count = start.errors.size
    ref_rises = 5e-9 + 10e-9 * np.arange(release_edge + count + 1)
    time = np.arange(0.0, ref_rises[-1] + 4e-9, step)
    div_rises = ref_rises[release_edge + 1:release_edge + 1 + count] + start.errors
    release = ref_rises[release_edge] + 0.35e-9

    def square(rises, ramp=50e-12):
        # linear edges, so that each crossing interpolates to its time exactly
        value = np.zeros_like(time)
        for rise in rises:
            value += np.clip((time - rise) / ramp + 0.5, 0, 1) - np.clip((time - rise - 5e-9) / ramp + 0.5, 0, 1)
        return 1.8 * value

    waves = {"time": time, "v(ref_clk)": square(ref_rises), "v(div)": square(div_rises),
             "v(div_rst_n)": np.where(time >= release, 1.8, 0.0),
             "v(p000)": 0.9 + 0.9 * np.sin(2 * np.pi * start.f_preset * time)}
    code = np.zeros_like(time, dtype=int)
    for rise, value in zip(ref_rises[release_edge + 1:], start.codes):
        code[time >= rise + 3e-9] = value
    for bit in range(6):
        waves[f"v(k{bit})"] = 1.8 * ((code >> bit) & 1)
    return waves


def test_measured_start_reads_a_run_back():
    start = synthetic_start(first=54e-12)
    read = loopbench.measured_start(start_waves(start), 1.8, 9, start.k_fine, start.fine, start.norm)
    # the last reference edge lies within half a period of the end and is left out
    assert read.errors.size == start.errors.size - 1
    assert read.errors == pytest.approx(start.errors[:-1], abs=0.01e-12)
    assert list(read.codes) == list(start.codes[:-1])
    # the code of an edge too near the end is not read
    short = loopbench.measured_start(start_waves(start), 1.8, 9, start.k_fine, start.fine, start.norm, tail=3e-9)
    assert short.codes[-1] == -1 and list(short.codes[:-1]) == list(start.codes[:-1])
    assert read.f_preset == pytest.approx(start.f_preset, abs=2e3)
    assert read.tdc_step == pytest.approx(start.tdc_step, rel=0.1)
    assert read.tdc_offset == pytest.approx(start.tdc_offset, abs=0.3 * start.tdc_step)
    assert model.agreement_pct(loopbench.model_errors(read), read.errors) < 5


def test_measured_start_refuses_a_second_release_or_a_lost_edge():
    start = synthetic_start()
    waves = start_waves(start)
    twice = dict(waves)
    twice["v(div_rst_n)"] = np.where((waves["time"] > 150e-9) & (waves["time"] < 151e-9), 0.0, waves["v(div_rst_n)"])
    with pytest.raises(BenchError, match="released 2 times"):
        loopbench.measured_start(twice, 1.8, 9, start.k_fine, start.fine, start.norm)
    lost = dict(waves)
    lost["v(div)"] = np.where((waves["time"] > 150e-9) & (waves["time"] < 161e-9), 0.0, waves["v(div)"])
    with pytest.raises(BenchError, match="no divided edge"):
        loopbench.measured_start(lost, 1.8, 9, start.k_fine, start.fine, start.norm)


# RUN CHECKS

def synthetic_track(start, cycles=30):
    """The model's own run from `start`, with the fine code in force over each edge."""
    def track(shift):
        return model.track(loopbench.model_plant(start, shift), cycles + 2, coarse=16, fine=start.fine,
                           integrator=start.fine, filter_params=model.FilterParams(norm=start.norm, dither=True),
                           lfsr=loopbench.lfsr_at_release(start.release_edge))

    return track(track(0.0).error[2] - start.errors[0])


def test_replay_fines_gives_the_logic_fine_codes_of_a_run():
    start = synthetic_start()
    track = synthetic_track(start)
    assert np.array_equal(track.code[2:], start.codes)
    replayed = loopbench.replay_fines(start.codes, 9, start.fine, start.norm)
    # one fine code more than codes, since a code reaches the fine code two edges after its comparison
    assert replayed.size == start.codes.size + 1
    assert list(replayed[:-1]) == list(track.fine[2:])
    assert loopbench.replay_mismatches(replayed[:-1], track.fine[2:]) == 0
    # the first correction comes on the fourth compared cycle
    assert list(replayed[:3]) == [251] * 3 and replayed[3] > 251


def test_replay_fines_tells_a_code_bias_and_a_lag_apart_from_the_logic():
    start = synthetic_start()
    track = synthetic_track(start)
    read = track.fine[2:]
    # a count that reads two codes high, and codes one comparison late
    high = loopbench.replay_fines(start.codes + 2, 9, start.fine, start.norm)[:-1]
    late = loopbench.replay_fines(np.append(start.codes[:1], start.codes[:-1]), 9, start.fine, start.norm)[:-1]
    assert loopbench.replay_mismatches(high, read) > 20
    assert loopbench.replay_mismatches(late, read) > 5
    assert loopbench.replay_mismatches(read, high) == loopbench.replay_mismatches(high, read)


def test_replay_refuses_garbled_codes_and_unpaired_fines():
    codes = np.array([30, 29, 28, 27])
    with pytest.raises(BenchError):
        loopbench.replay_fines(np.array([30, 0, 28]), 9, 251, 254)
    with pytest.raises(BenchError):
        loopbench.replay_fines(np.array([30, 44, 28]), 9, 251, 254)
    with pytest.raises(BenchError):
        loopbench.replay_fines(codes.astype(float), 9, 251, 254)
    with pytest.raises(BenchError):
        loopbench.replay_fines(np.array([], dtype=int), 9, 251, 254)
    with pytest.raises(BenchError):
        loopbench.replay_fines(codes, 3, 251, 254)
    with pytest.raises(BenchError):
        loopbench.replay_mismatches(np.array([251, 252]), np.array([251]))
    with pytest.raises(BenchError):
        loopbench.replay_mismatches(np.array([251, 252]), np.array([-1, -1]))
    # a cycle that the run does not read is left out
    assert loopbench.replay_mismatches(np.array([251, 252, 253]), np.array([251, 250, -1])) == 1


def test_run_fines_read_the_lines_after_each_edge():
    time = np.arange(0.0, 30e-9, 0.1e-9)
    fine = np.where(time < 12.3e-9, 251, 266)
    lines = [1.8 * ((fine >> bit) & 1) for bit in range(8, -1, -1)]
    assert list(loopbench.run_fines(time, lines, [5e-9, 15e-9, 29e-9], 1.8)) == [251, 266, -1]
    # a line caught between levels
    lines[0] = np.where(np.abs(time - 7e-9) < 0.5e-9, 0.9, lines[0])
    with pytest.raises(BenchError):
        loopbench.run_fines(time, lines, [5e-9, 15e-9], 1.8)


def ring_edges(frequencies, compared, end):
    """p000 rising edges of a ring that runs at frequencies[i] from compared[i] on."""
    edges, t = [], 0.0
    while t < end:
        index = np.searchsorted(compared, t, side="right") - 1
        t += 1.0 / frequencies[max(index, 0)]
        edges.append(t)
    return np.array(edges)


def test_cycle_frequencies_known_answers_and_a_missing_edge():
    compared = 5e-9 + 10e-9 * np.arange(4)
    wanted = np.array([2.4e9, 2.4012e9, 2.3995e9])
    edges = ring_edges(np.append(wanted, 2.4e9), compared, 40e-9)
    assert loopbench.cycle_frequencies(edges, compared) == pytest.approx(wanted, abs=2e3)
    # a 0.35 MHz step is far outside the fit's error
    assert abs(loopbench.cycle_frequencies(edges, compared)[1] - wanted[1] + 0.35e6) > 0.3e6
    gap = np.delete(edges, np.argmin(np.abs(edges - 22e-9)))
    with pytest.raises(MeasureError):
        loopbench.cycle_frequencies(gap, compared)
    with pytest.raises(BenchError):
        loopbench.cycle_frequencies(edges, compared[::-1])
    with pytest.raises(BenchError):
        loopbench.cycle_frequencies(edges, compared[:1])


def test_line_offsets_on_each_side_of_the_carry_in_both_orders():
    start = synthetic_start()
    fines = np.array([251, 251, 251, 266, 262, 258, 255, 254, 256])
    line = start.f_preset + (fines - start.fine) * start.k_fine
    frequencies = line + np.where(fines >= 256, -0.35e6, 0.02e6)
    low, high = loopbench.line_offsets(frequencies, fines, start)
    assert low == pytest.approx(0.02e6, abs=1) and high == pytest.approx(-0.35e6, abs=1)
    low, high = loopbench.line_offsets(frequencies[::-1], fines[::-1], start)
    assert low == pytest.approx(0.02e6, abs=1) and high == pytest.approx(-0.35e6, abs=1)
    # a fine gain off by a factor of 2 shows on the side away from the preset
    doubled = loopbench.Start(**{**start.__dict__, "k_fine": 2 * start.k_fine})
    assert loopbench.line_offsets(line, fines, doubled)[1] < -0.5e6
    # too few cycles on a side give no offset
    assert np.isnan(loopbench.line_offsets(frequencies[:5], fines[:5], start)[1])
    with pytest.raises(BenchError):
        loopbench.line_offsets(frequencies[:-1], fines, start)
    with pytest.raises(BenchError):
        loopbench.line_offsets(np.where(fines == 258, np.nan, frequencies), fines, start)
    with pytest.raises(BenchError):
        loopbench.line_offsets(frequencies, np.where(fines == 258, -1, fines), start)


# MONITOR

MONITOR_TOP = """`timescale 1ps/1fs
module monitor_top;
    logic done = 1'b0;
    logic [43:0] word = '0;
    logic [4:0] coarse;
    logic [8:0] fine;
    logic dco_en, dco_dir, div_rst_n, tdc_clear, locked, lol, div_out;
    logic [5:0] code;
    logic [1:0] dither;
    loop_harness harness (
        .clk_ref(1'b0), .done, .p000(1'b0), .div_in(1'b0), .tdc_q_high(word[43:32]), .tdc_q_low(word[31:0]),
        .pfd_up(1'b0), .pfd_dn(1'b0), .pfd_sign(1'b0), .dir_sense(1'b0), .coarse, .fine, .dco_en, .dco_dir,
        .div_rst_n, .tdc_clear, .locked, .lol, .div_out, .code, .dither
    );
    task automatic capture(input logic [43:0] value);
        word = value;
        #1000 done = 1'b1;
        #1000 $display("code %0d", code);
        done = 1'b0;
        #1000;
    endtask
    initial begin
        WORDS
        $finish;
    end
endmodule
"""


def test_monitor_carries_the_code_that_the_logic_decodes(tmp_path):
    import shutil
    import subprocess

    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not installed"
    thermometer = (1 << 23) - 1
    words = [
        thermometer,                               # 23, clean
        thermometer | 1 << 30 | 1 << 36,           # two isolated bubbles above the edge, which a count reads as 25
        thermometer & ~(1 << 10),                  # a zero inside the ones
        (1 << 25) - 1,                             # 25, clean, after the bubbles
    ]
    top = MONITOR_TOP.replace("WORDS", " ".join(f"capture(44'd{word});" for word in words))
    (tmp_path / "monitor_top.sv").write_text(top)
    loopbench.compile_harness(tmp_path, loopbench.presets_vh(loopbench.register_writes(18, 251, 254, 5)))
    sources = [str(loopbench.ROOT / "benches" / "loop_harness.sv"), str(tmp_path / "monitor_top.sv")]
    sources += sorted(str(p) for p in (loopbench.ROOT / "rtl").glob("*.sv"))
    subprocess.run([iverilog, "-g2012", "-o", "monitor.vvp", "-I", ".", "-s", "monitor_top"] + sources,
                   cwd=tmp_path, check=True, capture_output=True)
    out = subprocess.run(["vvp", "-n", "monitor.vvp"], cwd=tmp_path, check=True, capture_output=True, text=True).stdout
    codes = [int(line.split()[1]) for line in out.splitlines() if line.startswith("code ")]
    assert codes == [23, 23, 23, 25]


def test_run_checks_on_waves_that_the_model_describes():
    start = synthetic_start(first=54e-12)
    track = synthetic_track(start)
    waves = start_waves(start)
    time = waves["time"]
    ref_rises = 5e-9 + 10e-9 * np.arange(9 + start.errors.size + 1)
    # the fine code of each model edge from 0.3 ns after its reference edge, and the ring at that code
    fine = np.full(time.size, start.fine)
    for rise, value in zip(ref_rises[8:], track.fine):
        fine[time >= rise + 0.3e-9] = value
    for bit in range(9):
        waves[f"v(f{bit})"] = 1.8 * ((fine >> bit) & 1)
    frequency = start.f_preset + (fine - start.fine) * start.k_fine
    waves["v(p000)"] = 0.9 - 0.9 * np.cos(2 * np.pi * np.cumsum(frequency) * (time[1] - time[0]))
    read = loopbench.measured_start(waves, 1.8, 9, start.k_fine, start.fine, start.norm)
    figures = loopbench.run_checks(waves, read, 1.8)
    assert figures["fine_replay_mismatches"] == 0
    assert abs(figures["line_offset_low_mhz"]) < 0.02
    assert "line_offset_high_mhz" not in figures or abs(figures["line_offset_high_mhz"]) < 0.02
    # the same lines against codes that read two high
    read.codes = read.codes + 2
    assert loopbench.run_checks(waves, read, 1.8)["fine_replay_mismatches"] > 10


# LOCK ON TRANSISTORS

T = 10e-9


def lock_waves(errors, flag_rises=(), step=4e-12, clockwise=True, supply_ma=23.0):
    """Whole-loop waves from the quick start: reference edges from edge 9, the divider released after edge 9
    and its edges `errors` after reference edges 10 on, a 2.4 GHz ring, the lock flag rising at each time of
    `flag_rises` (falling 1 ns before the next), and a steady supply current."""
    f = 2.4e9
    ref_rises = loopbench.edge_time(loopbench.RELEASE_EDGE) + 0.1e-9 + T * np.arange(len(errors) + 1)
    div_rises = ref_rises[1:] + np.asarray(errors)
    end = ref_rises[-1] + loopbench.LOOP_TAIL
    time = np.arange(0.0, end, step)
    phase = f * time

    def square(rises, ramp=50e-12):
        value = np.zeros_like(time)
        for rise in rises:
            value += np.clip((time - rise) / ramp + 0.5, 0, 1) - np.clip((time - rise - 5e-9) / ramp + 0.5, 0, 1)
        return 1.8 * value

    flag = np.zeros_like(time)
    for index, rise in enumerate(flag_rises):
        fall = flag_rises[index + 1] - 1e-9 if index + 1 < len(flag_rises) else np.inf
        flag[(time >= rise) & (time < fall)] = 1.8
    lag = 0.25 if clockwise else 0.75
    return {"time": time, "v(ref_clk)": square(ref_rises), "v(div)": square(div_rises),
            "v(div_rst_n)": np.where(time >= ref_rises[0] + 0.35e-9, 1.8, 0.0),
            "v(locked)": flag, "i(vsupply)": np.full_like(time, -supply_ma * 1e-3),
            "v(p000)": 0.9 + 0.9 * np.sin(2 * np.pi * phase),
            "v(p090)": 0.9 + 0.9 * np.sin(2 * np.pi * (phase - lag))}


def decaying(first, cycles=34, rate=0.14, latency=3):
    errors = [first] * latency
    while len(errors) < cycles:
        errors.append(errors[-1] * (1 - rate))
    return np.array(errors)


def flag_at(cycle, errors_first_ref):
    return errors_first_ref + cycle * T + 0.35e-9


def test_flag_figures_known_cycle_and_margin():
    ref = 26e-9 + T * np.arange(34)
    time = np.arange(0.0, ref[-1] + 1e-9, 10e-12)
    flag = np.where(time >= ref[19] + 0.35e-9, 1.8, 0.0)
    # risen 0.35 ns after compared edge 19; `locked` reads from edge 24 on, a quarter period after it, so
    # the flag could have risen five cycles later
    assert loopbench.flag_figures(time, flag, ref, ref[0], 1.8) == (19, 5)
    assert loopbench.flag_figures(time, np.zeros_like(time), ref, ref[0], 1.8) == (None, None)
    with pytest.raises(BenchError):
        loopbench.flag_figures(time, flag, ref[:5], ref[0], 1.8)


def test_flag_figures_take_the_last_rise_in_either_order():
    ref = 26e-9 + T * np.arange(34)
    time = np.arange(0.0, ref[-1] + 1e-9, 10e-12)
    early_then_late = np.where(((time > ref[12]) & (time < ref[15])) | (time > ref[21]), 1.8, 0.0)
    late_only = np.where(time > ref[21], 1.8, 0.0)
    assert loopbench.flag_figures(time, early_then_late, ref, ref[0], 1.8)[0] == 21
    assert loopbench.flag_figures(time, late_only, ref, ref[0], 1.8)[0] == 21
    late_then_early = np.where(((time > ref[8]) & (time < ref[10])) | (time > ref[13]), 1.8, 0.0)
    assert loopbench.flag_figures(time, late_then_early, ref, ref[0], 1.8)[0] == 13


def test_loop_figures_lock_from_the_planned_start(tmp_path, capsys):
    errors = decaying(40.5e-12)
    first_ref = loopbench.edge_time(loopbench.RELEASE_EDGE) + 0.1e-9 + T
    waves = lock_waves(errors, [flag_at(19, first_ref)])
    assert loopbench.loop_figures(waves, 1.8, 40.5e-12, tmp_path) == 1
    out = capsys.readouterr().out
    assert "flag_cycles_after_first_comparison = 19" in out
    assert "flag_margin_cycles = 5" in out
    assert "compared_cycles = 34" in out
    assert "start_error_steps = 4.5" in out
    assert "power_mw = 41.4" in out
    assert (tmp_path / "phase_errors.txt").exists()


def test_loop_figures_judge_the_hold_the_direction_and_the_error(tmp_path):
    errors = decaying(40.5e-12)
    first_ref = loopbench.edge_time(loopbench.RELEASE_EDGE) + 0.1e-9 + T
    # the flag rises inside the 10 cycles that are read
    assert loopbench.loop_figures(lock_waves(errors, [flag_at(27, first_ref)]), 1.8, 40.5e-12, tmp_path) == 0
    assert loopbench.loop_figures(lock_waves(errors, [flag_at(19, first_ref)], clockwise=False), 1.8, 40.5e-12,
                                  tmp_path) == 0
    # a settled error of 25 ps is not locked, whatever the flag says
    stuck = np.concatenate([errors[:3], np.full(31, 25e-12)])
    assert loopbench.loop_figures(lock_waves(stuck, [flag_at(19, first_ref)]), 1.8, 40.5e-12, tmp_path) == 0


def test_loop_figures_refuse_a_start_off_plan(tmp_path):
    first_ref = loopbench.edge_time(loopbench.RELEASE_EDGE) + 0.1e-9 + T
    # 3 steps is inside the reach of the lock threshold's neighbourhood, 6 beyond the plan
    for first in (27e-12, 54e-12):
        with pytest.raises(BenchError, match="steps off"):
            loopbench.loop_figures(lock_waves(decaying(first), [flag_at(19, first_ref)]), 1.8, 40.5e-12, tmp_path)
    # the right size on the wrong side
    with pytest.raises(BenchError, match="steps off"):
        loopbench.loop_figures(lock_waves(decaying(-40.5e-12), [flag_at(19, first_ref)]), 1.8, 40.5e-12, tmp_path)
    garbled = lock_waves(decaying(40.5e-12), [flag_at(19, first_ref)])
    garbled["v(div_rst_n)"] = np.zeros_like(garbled["time"])
    with pytest.raises(BenchError, match="released 0 times"):
        loopbench.loop_figures(garbled, 1.8, 40.5e-12, tmp_path)


def test_quick_start_run_reaches_past_the_last_shifted_edge():
    # the run's end follows the shift in force at the last edge, early or late
    text = loopbench.quick_reference_pwl(1.8, 43, {10: -20e-12, 11: 60e-12})
    rises = [float(word) for word in text.split()[0::2]]
    assert max(rises) < loopbench.edge_time(43) + T
    assert loopbench.LOOP_CYCLES >= loopbench.FLAG_SEEN + loopbench.HOLD_CYCLES + 5
    assert loopbench.step_sign(280) == 1 and loopbench.step_sign(240) == -1


# TDC CLEAR

CLEAR_TOP = """`timescale 1ps/1fs
module clear_top;
    logic clk_ref = 1'b0;
    logic done = 1'b0;
    logic [4:0] coarse;
    logic [8:0] fine;
    logic dco_en, dco_dir, div_rst_n, tdc_clear, locked, lol, div_out;
    logic [5:0] code;
    logic [1:0] dither;
    loop_harness harness (
        .clk_ref, .done, .p000(1'b0), .div_in(1'b0), .tdc_q_high(12'd0), .tdc_q_low(32'd0),
        .pfd_up(1'b0), .pfd_dn(1'b0), .pfd_sign(1'b0), .dir_sense(1'b0), .coarse, .fine, .dco_en, .dco_dir,
        .div_rst_n, .tdc_clear, .locked, .lol, .div_out, .code, .dither
    );
    always @(tdc_clear) $display("clear %b %0.1f", tdc_clear, $realtime);
    initial #1 $display("clear %b %0.1f", tdc_clear, $realtime);
    initial begin
        repeat (3) begin
            #2000 clk_ref = 1'b1;
            #1000 clk_ref = 1'b0;
        end
        #11000 done = 1'b1;
        #2000 done = 1'b0;
        #5000 $finish;
    end
endmodule
"""


def clear_edges(tmp_path, defines=()):
    import shutil
    import subprocess

    iverilog = shutil.which("iverilog")
    assert iverilog, "iverilog is not installed"
    (tmp_path / "clear_top.sv").write_text(CLEAR_TOP)
    (tmp_path / "loop_presets.vh").write_text(loopbench.presets_vh(loopbench.register_writes(18, 251, 254, 5)))
    sources = [str(loopbench.ROOT / "benches" / "loop_harness.sv"), str(tmp_path / "clear_top.sv")]
    sources += sorted(str(p) for p in (loopbench.ROOT / "rtl").glob("*.sv"))
    subprocess.run([iverilog, "-g2012", "-o", "clear.vvp", "-I", ".", "-s", "clear_top"]
                   + [f"-D{name}" for name in defines] + sources, cwd=tmp_path, check=True, capture_output=True)
    out = subprocess.run(["vvp", "-n", "clear.vvp"], cwd=tmp_path, check=True, capture_output=True, text=True).stdout
    return [(line.split()[1], float(line.split()[2])) for line in out.splitlines() if line.startswith("clear ")]


def test_clear_follows_done_through_the_retiming_path_delays(tmp_path):
    # reset leaves the logic's synchroniser on the second clk_ref edge, at 5 ns; done rises at 20 ns and
    # falls at 22 ns
    # clear comes up from unknown a rise delay after t = 0, as an event that the deck's bridge sees
    default = clear_edges(tmp_path)
    assert default == [("x", 1.0), ("1", 370.0), ("0", 5390.0), ("1", 20370.0), ("0", 22390.0)]
    corner = clear_edges(tmp_path, ("CLEAR_RISE_PS=1320.0", "CLEAR_FALL_PS=1350.0"))
    assert corner == [("x", 1.0), ("1", 1320.0), ("0", 6350.0), ("1", 21320.0), ("0", 23350.0)]


def test_clear_defines_for_each_corner():
    assert loopbench.clear_defines("tt") == ("CLEAR_RISE_PS=543.0", "CLEAR_FALL_PS=583.0")
    assert loopbench.clear_defines("ff") == ("CLEAR_RISE_PS=358.0", "CLEAR_FALL_PS=388.0")
    # the slow corner holds clear longest
    slow = [float(d.split("=")[1]) for d in loopbench.clear_defines("ss")]
    assert slow[0] > 1000 and slow[1] > slow[0]
    with pytest.raises(BenchError):
        loopbench.clear_defines("nocorner")
