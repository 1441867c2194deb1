import numpy as np
import pytest

import cycles_bench as cycles
import loop_bench
from loop_bench import BenchError
from aborot.measure import MeasureError

T = 10e-9


def rises(text):
    values = [float(word) for word in text.split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    # a rise starts where a low point is followed by a high one
    return times[:-1][(levels[:-1] == 0) & (levels[1:] > 0)]


# TIMELINE

def test_reference_starts_at_the_release_edge_and_keeps_each_shift():
    plain = rises(loop_bench.quick_reference_pwl(1.8, 13))
    assert plain == pytest.approx(16e-9 + T * np.arange(5))
    shifted = rises(loop_bench.quick_reference_pwl(1.8, 13, {10: -0.4e-9, 11: -0.4e-9 + 90e-12}))
    assert shifted - plain == pytest.approx([0.0, 0.4e-9, 0.4e-9 - 90e-12, 0.4e-9 - 90e-12, 0.4e-9 - 90e-12],
                                            abs=1e-18)
    with pytest.raises(BenchError):
        loop_bench.quick_reference_pwl(1.8, 12, {10: 6e-9})


def test_preamble_holds_the_writes_and_the_direction_check():
    writes = loop_bench.register_writes(18, 252, 255, loop_bench.DIR_WAIT)
    text = loop_bench.quick_presets(writes)
    assert "localparam int PREAMBLE_EDGES = 9;" in text
    assert "3: preamble_edge_ps = 11000.0;" in text
    assert "localparam int NUM_WRITES = 7;" in text
    times = np.array(loop_bench.PREAMBLE_PS) * 1e-12
    assert np.all(np.diff(times) > 0) and times[0] > loop_bench.RESET_RELEASE
    # the writes land on edges 2 to 8, the last on the load edge; the sequencer releases on edge W + 4
    assert 2 + len(writes) - 1 == loop_bench.LOAD_EDGE == loop_bench.DIR_WAIT + 3
    assert loop_bench.RELEASE_EDGE == loop_bench.DIR_WAIT + 4 == len(loop_bench.PREAMBLE_PS)
    # the judged samples come well after switch-on, and the deck's first edge after the preamble
    switch_on = times[2] + loop_bench.OUTPUT_PATH
    assert times[loop_bench.JUDGED_EDGE] - switch_on > 3.2e-9 + loop_bench.ARBITER_MARGIN
    assert loop_bench.edge_time(loop_bench.RELEASE_EDGE) > times[-1] + 2e-9
    # about 130 ns in all
    assert 120e-9 < loop_bench.edge_time(cycles.LAST_EDGE) + loop_bench.RUN_TAIL < 135e-9


def test_step_moves_the_fine_code_away_from_the_carry():
    assert loop_bench.step_sign(252) == -1
    assert loop_bench.step_sign(256) == 1
    assert loop_bench.step_sign(261) == 1


# RING RUN

def ring_waves(f_first, f_second, change=loop_bench.RING_CHANGE, stop=loop_bench.RING_STOP, lag=0.25):
    time = np.arange(0.0, stop, 2e-12)
    phase = np.where(time < change, f_first * time, f_first * change + f_second * (time - change))
    return {"time": time, "v(xring.a0)": np.sin(2 * np.pi * phase), "v(xring.b0)": -np.sin(2 * np.pi * phase),
            "v(p000)": 0.9 + 0.9 * np.sin(2 * np.pi * phase),
            "v(p090)": 0.9 + 0.9 * np.sin(2 * np.pi * (phase - lag))}


def test_ring_figures_known_answers():
    side = loop_bench.FINE_LOW
    figures = loop_bench.ring_figures(ring_waves(2.3979e9, 2.3979e9 + 31 * 76e3), 1.8, side)
    assert figures["f_settled"] == pytest.approx(2.3979e9, abs=5e3)
    assert figures["k_fine"] == pytest.approx(76e3, rel=0.01)
    assert figures["fine_first"] == 224
    # a fine bank that slows the ring is refused, and so is a counter-clockwise wave
    with pytest.raises(BenchError):
        loop_bench.ring_figures(ring_waves(2.3979e9, 2.3979e9 - 31 * 76e3), 1.8, side)
    with pytest.raises(BenchError):
        loop_bench.ring_figures(ring_waves(2.3979e9, 2.3979e9 + 31 * 76e3, lag=0.75), 1.8, side)


def test_corner_ring_moves_to_the_preset_side_and_gives_up(monkeypatch):
    tried = []

    def ring_run(ring, coarse, side):
        tried.append((coarse, side[0]))
        # coarse 17 runs 2.3975 GHz at fine 224, 79 kHz a code, 15 MHz a coarse step
        frequency = 2.3975e9 + (coarse - 17) * 15e6 + (side[0] - 224) * 79e3
        return {"fine_first": side[0], "f_settled": frequency, "k_fine": 79e3}

    monkeypatch.setattr(loop_bench, "ring_run", ring_run)
    monkeypatch.setitem(loop_bench.FIRST_TRY, "tt", (18, loop_bench.FINE_LOW))
    # a preset 190 codes above 256 is taken where it lies, inside the margin, though band 17 is nearer
    figures, coarse = loop_bench.corner_ring(None, "tt", 16)
    assert coarse == 16 and tried == [(16, 224), (16, 256)]
    assert loop_bench.fine_for(figures) == 446
    tried.clear()
    # from the low side the preset lies above 256: the second run takes the high side
    figures, coarse = loop_bench.corner_ring(None, "tt", 17)
    assert coarse == 17 and tried == [(17, 224), (17, 256)] and figures["fine_first"] == 256
    tried.clear()
    # four coarse steps high: the code moves down to 17, whose preset then lies on the other side
    figures, coarse = loop_bench.corner_ring(None, "tt", 21)
    assert coarse == 17 and tried == [(21, 224), (17, 224), (17, 256)]
    tried.clear()
    monkeypatch.setattr(loop_bench, "COARSE_TRIES", 2)
    with pytest.raises(BenchError, match="ring runs"):
        loop_bench.corner_ring(None, "tt", 21)
    assert tried == [(21, 224), (17, 224)]
    with pytest.raises(BenchError, match="corner"):
        loop_bench.corner_ring(None, "nocorner")


# PRE-RUN

def pre_waves(start_error=0.4226e-9, release=19.627e-9, sense_fall=None, ref_first=19.279e-9, f=2.4e9):
    time = np.arange(0.0, 31e-9, 2e-12)
    on = 2.845e-9
    phase = np.where(time > 5e-9, f * (time - 5e-9), 0.0)

    def level(at):
        return np.where(time >= at, 1.8, 0.0)

    ref = np.zeros_like(time)
    for rise in (ref_first, ref_first + T):
        ref[(time >= rise) & (time < rise + 5e-9)] = 1.8
    div = np.where(time < release, 1.8, 0.0)
    first = ref_first + T + start_error
    div[(time >= release + 5e-9) & (time < first)] = 0.0
    div[time >= first] = 1.8
    sense = np.zeros_like(time) if sense_fall is None else 1.8 - level(sense_fall)
    return {"time": time, "v(ref_clk)": ref, "v(div)": div, "v(div_rst_n)": level(release),
            "v(p000)": np.where(time > 5e-9, 0.9 + 0.9 * np.sin(2 * np.pi * phase), 0.0),
            "v(p090)": np.where(time > 5e-9, 0.9 + 0.9 * np.sin(2 * np.pi * (phase - 0.25)), 0.0),
            "v(dir_sense)": sense, "v(en)": level(on)}


@pytest.mark.parametrize("start_error", [0.4226e-9, -0.15e-9])
def test_pre_figures_known_answers(start_error):
    figures = loop_bench.pre_figures(pre_waves(start_error), 1.8)
    assert figures["start_error"] == pytest.approx(start_error, abs=3e-12)
    assert figures["switch_on"] == pytest.approx(2.845e-9, abs=2e-12)
    assert figures["release"] == pytest.approx(19.627e-9, abs=2e-12)
    assert figures["clockwise"] == 1 and figures["arbiter_settle"] == 0.0
    assert 0 <= figures["release_margin"] <= 0.5 / 2.4e9
    assert figures["frequency"] == pytest.approx(2.4e9, abs=20e3)
    late = loop_bench.pre_figures(pre_waves(sense_fall=6.0e-9), 1.8)
    assert late["arbiter_settle"] == pytest.approx(6.0e-9 - 2.845e-9, abs=3e-12)
    loop_bench.pre_refusals(late)
    with pytest.raises(BenchError, match="too late"):
        loop_bench.pre_refusals(loop_bench.pre_figures(pre_waves(sense_fall=9.0e-9), 1.8))


def test_pre_figures_refuse_a_start_not_as_planned():
    waves = pre_waves()
    waves["v(div_rst_n)"] = np.zeros_like(waves["time"])
    with pytest.raises(BenchError, match="released 0 times"):
        loop_bench.pre_figures(waves, 1.8)
    # a release that does not follow the first reference edge
    with pytest.raises(BenchError, match="follow"):
        loop_bench.pre_figures(pre_waves(release=21e-9), 1.8)
    stuck = pre_waves(sense_fall=40e-9)
    with pytest.raises(BenchError, match="clockwise"):
        loop_bench.pre_refusals(loop_bench.pre_figures(stuck, 1.8))
    waves = pre_waves()
    waves["v(p000)"][(waves["time"] > 25e-9) & (waves["time"] < 26e-9)] = 0.0
    with pytest.raises(MeasureError):
        loop_bench.pre_figures(waves, 1.8)


# LOOP FIGURES

def test_divided_counts_and_worst():
    p000 = np.arange(200) / 2.4e9
    div = p000[[3, 27, 51, 74, 98]] + 50e-12
    assert list(cycles.divided_counts(p000, div)) == [24, 24, 23, 24]
    assert cycles.worst_count([24, 23, 24, 26]) == 26
    assert cycles.worst_count([24, 26, 24, 23]) == 26
    assert cycles.worst_count([24, 25, 23]) == 25
    assert cycles.worst_count([24, 23, 25]) == 23
    with pytest.raises(BenchError):
        cycles.divided_counts(p000, div[:1])
    with pytest.raises(BenchError):
        cycles.worst_count([])


@pytest.mark.parametrize("sign", [1, -1])
def test_correction_ok_follows_the_sign_of_the_step(sign):
    errors = sign * np.array([1, 90, 91, 86, 78, 70, 63, 57, 52]) * 1e-12
    fines = 252 + sign * np.array([0, 0, 0, 22, 24, 22, 20, 18, 17])
    assert cycles.correction_ok(errors, fines, 252, 1) == 1
    # the fine code moving with the step, or an error that does not shrink by a step
    assert cycles.correction_ok(errors, 252 - (fines - 252), 252, 1) == 0
    stuck = errors.copy()
    stuck[-1] = sign * 84e-12
    assert cycles.correction_ok(stuck, fines, 252, 1) == 0
    # an error that changes sign and grows is no correction either
    over = errors.copy()
    over[-1] = -sign * 95e-12
    assert cycles.correction_ok(over, fines, 252, 1) == 0


def test_correction_ok_refuses_garbled_inputs():
    errors = np.array([1, 90, 86, 78, 70]) * 1e-12
    fines = np.array([252, 252, 270, 268, 266])
    with pytest.raises(BenchError):
        cycles.correction_ok(errors[:3], fines[:3], 252, 1)
    with pytest.raises(BenchError):
        cycles.correction_ok(np.where(errors > 80e-12, np.nan, errors), fines, 252, 1)
    with pytest.raises(BenchError):
        cycles.correction_ok(errors, fines[:-1], 252, 1)


def loop_waves(errors, fines, step=2e-12, tdc_step=9e-12):
    """Loop waves with a 2.4 GHz ring whose every 24th rise is a divided edge, reference edges placed
    `errors` before them from edge 10 on, the TDC's codes of a 9 ps step and the fine code."""
    f = 2.4e9
    first_div = loop_bench.edge_time(loop_bench.START_EDGE) + 0.3e-9
    div_rises = first_div + 24 / f * np.arange(len(errors) + 1)
    ref_rises = np.concatenate([[first_div - 10e-9], div_rises[:len(errors)] - np.asarray(errors)])
    time = np.arange(0.0, ref_rises[-1] + 0.4e-9, step)
    phase = f * (time - first_div) + 0.1

    def square(rises, ramp=50e-12):
        value = np.zeros_like(time)
        for rise in rises:
            value += np.clip((time - rise) / ramp + 0.5, 0, 1) - np.clip((time - rise - 5e-9) / ramp + 0.5, 0, 1)
        return 1.8 * value

    release = ref_rises[0] + 0.35e-9
    waves = {"time": time, "v(ref_clk)": square(ref_rises), "v(div)": square(div_rises),
             "v(div_rst_n)": np.where(time >= release, 1.8, 0.0),
             "v(p000)": 0.9 + 0.9 * np.sin(2 * np.pi * phase),
             "v(p090)": 0.9 + 0.9 * np.sin(2 * np.pi * (phase - 0.25))}
    dithers = loop_bench.dither_sequence(loop_bench.lfsr_at_release(loop_bench.RELEASE_EDGE), len(errors) + 2)[2:]
    codes = np.ceil(22 + (np.asarray(errors) - dithers * tdc_step / 4) / tdc_step).astype(int)
    code = np.zeros_like(time, dtype=int)
    fine = np.full_like(time, fines[0], dtype=int)
    for rise, value, fine_value in zip(ref_rises[1:], codes, fines):
        code[time >= rise + 3e-9] = value
        fine[time >= rise + 0.35e-9] = fine_value
    for bit in range(6):
        waves[f"v(k{bit})"] = 1.8 * ((code >> bit) & 1)
    for bit in range(9):
        waves[f"v(f{bit})"] = 1.8 * ((fine >> bit) & 1)
    return waves


def test_loop_figures_known_answers():
    errors = np.array([0.5, -90, -90.2, -90.4, -84, -76, -68.5, -61, -55, -50, -46]) * 1e-12
    fines = np.array([252, 252, 252, 227, 227, 228, 228, 232, 236, 234, 236])
    result = cycles.loop_figures(loop_waves(errors, fines), 1.8, 252, 76e3, 255)
    start = result["start"]
    assert list(result["counts"]) == [24] * 10
    assert result["clockwise"] == 1
    assert start.errors == pytest.approx(errors, abs=0.01e-12)
    # the reference moved 90.5 ps late from edge 11 against edge 10
    assert result["reference_step"] == pytest.approx(90.5e-12, abs=0.01e-12)
    assert result["expected_step"] == pytest.approx(90e-12)
    assert list(result["fines"]) == list(fines)
    assert result["correction_ok"] == 1
    assert start.f_preset == pytest.approx(2.4e9, abs=5e3)
    assert start.tdc_step == pytest.approx(9e-12, rel=0.15)
    assert start.ref_steps == ((1, pytest.approx(90.5e-12, abs=0.01e-12)),)


# HARNESS

QUICK_TOP = """`timescale 1ps/1fs
module quick_top;
    logic clk_ref = 1'b0;
    logic [4:0] coarse;
    logic [8:0] fine;
    logic dco_en, dco_dir, div_rst_n, tdc_clear, locked, lol, div_out;
    logic [5:0] code;
    logic [1:0] dither;
    loop_harness harness (
        .clk_ref, .done(1'b0), .p000(1'b0), .div_in(1'b0), .tdc_q_high(12'd0), .tdc_q_low(32'd0), .pfd_up(1'b0),
        .pfd_dn(1'b0), .pfd_sign(1'b0), .dir_sense(1'b0), .coarse, .fine, .dco_en, .dco_dir, .div_rst_n,
        .tdc_clear, .locked, .lol, .div_out, .code, .dither
    );
    initial begin
        #(FIRST_PS) forever begin clk_ref = 1'b1; #5000 clk_ref = 1'b0; #5000; end
    end
    always @(posedge dco_en) $display("dco_en %0.1f", $realtime);
    always @(posedge div_rst_n) $display("div_rst_n %0.1f coarse %0d fine %0d", $realtime, coarse, fine);
    always @(coarse) $display("coarse %0.1f %0d", $realtime, coarse);
    initial #40000 $finish;
endmodule
"""


def test_quick_start_switches_on_at_once_and_releases_on_the_first_reference_edge(tmp_path):
    import subprocess

    writes = loop_bench.register_writes(18, 252, 255, loop_bench.DIR_WAIT)
    top = tmp_path / "quick_top.sv"
    top.write_text(QUICK_TOP.replace("FIRST_PS", f"{loop_bench.edge_time(loop_bench.RELEASE_EDGE) * 1e12:.1f}"))
    loop_bench.compile_harness(tmp_path, loop_bench.quick_presets(writes), ("QUICK_START",))
    sources = [str(loop_bench.ROOT / "benches" / "loop_harness.sv"), str(top)]
    sources += sorted(str(p) for p in (loop_bench.ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-o", "quick.vvp", "-I", ".", "-DQUICK_START", "-s", "quick_top"] + sources,
                   cwd=tmp_path, check=True, capture_output=True)
    out = subprocess.run(["vvp", "-n", "quick.vvp"], cwd=tmp_path, check=True, capture_output=True, text=True).stdout
    events = [line.split() for line in out.splitlines() if line.split() and line.split()[0] in
              ("dco_en", "div_rst_n", "coarse")]
    on = [float(e[1]) for e in events if e[0] == "dco_en"]
    released = [e for e in events if e[0] == "div_rst_n"]
    # the ring switches on 300 ps after preamble edge 2, and the divider 300 ps after the deck's first edge
    assert on == [loop_bench.PREAMBLE_PS[2] + 300.0]
    assert len(released) == 1
    assert float(released[0][1]) == pytest.approx(loop_bench.edge_time(loop_bench.RELEASE_EDGE) * 1e12 + 300.0)
    assert released[0][3:] == ["18", "fine", "252"]
    # the preset band from edge 4 on
    bands = [(float(e[1]), int(e[2])) for e in events if e[0] == "coarse"]
    assert (loop_bench.PREAMBLE_PS[4] + 300.0, 18) in bands
