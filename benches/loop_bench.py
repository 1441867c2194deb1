import argparse
import os
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
for path in (ROOT, ROOT / "benches"):
    if str(path) not in sys.path:
        sys.path.insert(0, str(path))

import dco_bench  # noqa: E402
from aborot import measure, model, ringrun, tdcmeasure  # noqa: E402

REF_PERIOD = 10e-9
REF_EDGE = 300e-12
F_TARGET = 2.4e9
HOLD_CYCLES = 10
LOCK_COUNT = 8
PHASE_LIMIT = 20e-12

# The planned TDC step at tt; the ring's own figures are measured here.
TDC_STEP = 9.0e-12

# BEHAVIOURAL TIMELINE (reference cycles from t = 0, rising edges at k*T + T/2)
# Reset is released before the first edge, so the logic leaves its reset synchroniser after edge 1 and
# switches the ring on at edge 2 (25 ns). The divider is released at edge W + 4 of a direction wait of W.
# The settling runs start 6 steps off and track for the pull-in, lock_count, three edges from an error to
# the flag, the hold and one edge more.
RESET_RELEASE = 1e-9
DIR_WAITS = (5, 6)
ARBITER_MARGIN = 2.5e-9
PULL_IN_CYCLES = 12
FLAG_LATENCY = 3
TRACK_CYCLES = PULL_IN_CYCLES + LOCK_COUNT + FLAG_LATENCY + HOLD_CYCLES + 1
START_STEPS = 6.0
START_RANGE = (5.0, 8.0)

# One step limit for the ring run, the pre-run and the loop, so that the ring runs at the same frequency in
# all three: ngspice's trapezoidal rule runs it about 1.3 MHz slower at 8 ps than at 5 ps. A limit of
# exactly 8 ps stalled ring runs one step short of a breakpoint (timestep too small), so it is held just under.
MAX_STEP = 7.9937e-12

# The whole decks start from zero with the supply on (uic) rather than from an operating point. At ff the
# widened TDC's operating point needed the solver's fallback ramp, and the XSPICE bridges' event iterations at
# t = 0 repeated it more than 75 times in 26 minutes. Every node settles within a nanosecond of the start,
# while the logic still holds reset and the ring is off.
#
# Any XSPICE device makes ngspice lower trtol to 1 for the whole deck, which holds the TDC's edges to steps
# of a few hundred femtoseconds. The whole decks set it back to the default of 7, as the tdc bench and
# the ring run have it, through the control variable that ngspice reads for this case.
XSPICE_TRTOL = 7

FINE_LOW = (224, 31, "v(f0)")     # first code, step, a bit that changes only at the step
FINE_HIGH = (256, 96, "v(f6)")
FINE_FIRST = 256                  # mid-scale
FINE_SETTLE = 14e-9               # at ss the ring is 0.25 MHz off 7 ns after a fall of the MSB and 3 kHz off 14 ns after
PRESET_LIMIT = 0.2e6

# COARSE CHOICE
# The code nearest 2.4 GHz by the planned coarse step is taken, which keeps the fine correction under half
# a coarse step; a code whose fine preset lies within FINE_MARGIN of a rail is passed over.
COARSE_STEP = 15e6
COARSE_TRIES = 3
FINE_MARGIN = 64
RELEASE_MARGIN = 20e-12


class BenchError(RuntimeError):
    pass


def compile_harness(folder, presets, defines=(), models=()):
    """loop_harness.vvp in `folder` from the harness, the behavioural `models` and the RTL, with `presets`
    as loop_presets.vh."""
    (Path(folder) / "loop_presets.vh").write_text(presets)
    sources = [str(ROOT / "benches" / "loop_harness.sv")] + [str(ROOT / "benches" / name) for name in models]
    sources += sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    command = ["iverilog", "-g2012", "-o", "loop_harness.vvp", "-I", "."]
    command += [f"-D{name}" for name in defines] + sources
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog failed:\n" + result.stdout + result.stderr)


# RUN FOLDER

class Run:
    def __init__(self, folder, header, netlist, vdd):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd = vdd
        self.cpu = 0.0
        self.simulated = 0.0
        if header is not None:
            for source, name in ((header, "header.spice"), (netlist, "cells.spice")):
                target = self.folder / name
                if not target.exists() or not target.samefile(source):
                    shutil.copy(source, target)
        levels = [ROOT / "circuits" / "aborot_ring.spice", ROOT / "circuits" / "aborot_analog.spice"]
        (self.folder / "levels.spice").write_text("".join(p.read_text() for p in levels))

    def compile_harness(self, presets, defines=()):
        compile_harness(self.folder, presets, defines)

    def ngspice(self, deck, include_name, include_text, log_name):
        shutil.copy(ROOT / "benches" / deck, self.folder / deck)
        (self.folder / include_name).write_text(include_text)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(self.folder / log_name, "w") as log:
            result = subprocess.run(["ngspice", "-b", deck], cwd=self.folder, stdout=log, stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        bad = ringrun.ngspice_errors((self.folder / log_name).read_text(errors="replace"))
        if result.returncode != 0 or bad:
            raise BenchError(f"ngspice {deck} failed (exit {result.returncode}): " + "; ".join(bad[:5]))


# STIMULUS

def reference_pwl(vdd, cycles, step_after=None, shift=0.0):
    """LVCMOS reference, rising edges at k*T + T/2 (shifted earlier by `shift` from cycle step_after on)."""
    points = [(0.0, 0.0)]
    for k in range(cycles):
        rise = k * REF_PERIOD + REF_PERIOD / 2
        if step_after is not None and k >= step_after:
            rise -= shift
        fall = (k + 1) * REF_PERIOD
        points += [(rise, 0.0), (rise + REF_EDGE, vdd), (fall, vdd), (fall + REF_EDGE, 0.0)]
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def rising_edge_after(cycle):
    """Nominal time of reference edge `cycle` at the source, before any phase step."""
    return cycle * REF_PERIOD + REF_PERIOD / 2


def first_compared_error(times, errors, release):
    """The first measured error whose reference edge follows the divider's release."""
    after = np.nonzero(times > release)[0]
    if after.size == 0:
        raise BenchError("no compared edge after the divider release")
    return float(errors[after[0]]), float(times[after[0]])


def control_block(stop, max_step, vectors, waves="waves.txt", klu=False, xspice_trtol=None, uic=False):
    """Transient of `stop` seconds at steps of at most `max_step`; KLU for the transistor decks, the
    truncation tolerance that a deck with XSPICE devices runs at, and a start from zero without an
    operating point."""
    return "\n".join([
        ".option method=trap",
        ".options klu" if klu else "* Sparse 1.3",
        ".control",
        "set num_threads=1",
        f"set xtrtol={xspice_trtol}" if xspice_trtol is not None else "* trtol 1 for the XSPICE devices",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(vectors),
        f"tran 1p {stop:.6e} 0 {max_step:.3e}" + (" uic" if uic else ""),
        f"wrdata {waves} " + " ".join(vectors),
        ".endc",
        "",
    ])


def presets_vh(writes, retime_delay_ps=3000.0, fine_step_ps=1e9, fine_step=0):
    lines = [f"localparam real RESET_RELEASE_PS = {RESET_RELEASE * 1e12:.1f};",
             f"localparam int NUM_WRITES = {len(writes)};",
             f"localparam real RETIME_DELAY_PS = {retime_delay_ps};",
             f"localparam real FINE_STEP_PS = {fine_step_ps};",
             f"localparam int FINE_STEP = {fine_step};",
             f"localparam real TDC_STEP_PS = {TDC_STEP * 1e12};",
             "function automatic logic [3:0] write_addr(input int index);",
             "    case (index)"]
    lines += [f"        {i}: write_addr = 4'd{addr};" for i, (addr, _) in enumerate(writes)]
    lines += ["        default: write_addr = 4'd0;", "    endcase", "endfunction",
              "function automatic logic [15:0] write_data(input int index);", "    case (index)"]
    lines += [f"        {i}: write_data = 16'd{data};" for i, (_, data) in enumerate(writes)]
    lines += ["        default: write_data = 16'd0;", "    endcase", "endfunction", ""]
    return "\n".join(lines)


CONTROL_MANUAL = 0b00011   # enable, manual, clockwise
CONTROL_DITHER = 0b10000   # the TDC dither, off after reset


def register_writes(coarse, fine, norm, dir_wait, dither=True):
    """Bench register writes in order, one a cycle from edge 2.

    The enable is set at reset, so the ring switches on at edge 2 at coarse 16 and the direction wait is
    running when the writes arrive. The coarse preset comes first: once the control write has made the
    start manual, the sequencer follows the preset through the wait. dir_wait then shortens the wait, and
    the last write lands on edge 8, before the load on edge W + 3 of the shortest wait."""
    return [
        (2, coarse),
        (0, CONTROL_MANUAL | (CONTROL_DITHER if dither else 0)),
        (11, dir_wait),
        (8, LOCK_COUNT),      # lock_count = 8 for the transistor run
        (3, fine),
        (4, fine),            # integrator integer part
        (7, norm),
    ]


def first_error(run, deck, waves, div_lag=0.0):
    """t(div) - t(ref) at the first divided edge, with its reference cycle."""
    data = measure.read_wrdata(run.folder / waves, ["v(ref_clk)", "v(div)", "v(div_rst_n)"])
    ref = measure.crossings(data["time"], data["v(ref_clk)"], run.vdd / 2)
    release = measure.crossings(data["time"], data["v(div_rst_n)"], run.vdd / 2)
    if release.size != 1:
        raise BenchError(f"{deck}: the divider was released {release.size} times")
    div = measure.crossings(data["time"], data["v(div)"], run.vdd / 2) - div_lag
    div = div[div > release[0]]
    if div.size == 0:
        raise BenchError(f"{deck}: the divider gave no edge after its release")
    times, errors = measure.phase_errors(ref, div[:1], REF_PERIOD)
    if times.size != 1:
        raise BenchError(f"{deck}: the first divided edge has no reference edge within half a period")
    cycle = int(round((times[0] - REF_PERIOD / 2) / REF_PERIOD))
    return float(errors[0]), cycle


# RING RUN
# The ring alone with its loads, at the loop's step and truncation tolerance. It switches on at the corner's
# coarse code and a first fine code on the preset's side of 256, and the fine code steps once; each window
# opens once the ring has settled, 12 ns after switch-on and 4 ns after the step.
RING_ON = 1e-9
RING_RELEASE = 3e-9
RING_CHANGE = 20e-9
RING_WINDOWS = ((13e-9, 20e-9), (24e-9, 30e-9))
RING_STOP = 30e-9
RING_VECTORS = ["v(xring.a0)", "v(xring.b0)", "v(p000)", "v(p090)"]
RING_SETTLED_SHARE = 0.02

# The first coarse code and fine side at each corner, from the ring runs at the default truncation
# tolerance; a run whose preset lies on the other side of 256 is followed by one on that side, and a code
# whose preset lies within FINE_MARGIN of a rail moves by the planned coarse step.
FIRST_TRY = {"tt": (18, FINE_HIGH), "ss": (19, FINE_HIGH), "ff": (17, FINE_HIGH)}


def ring_include(vdd, coarse, side, waves="ring_waves.txt"):
    first, step, _ = side
    edge = dco_bench.SOURCE_EDGE
    lines = [f"Ven en_source 0 {ringrun.pwl([(0.0, 0.0), (RING_ON, vdd)], edge)}",
             "Vdir dir_source 0 0",
             f"Vrelease release_source 0 {ringrun.pwl([(0.0, 0.0), (RING_RELEASE, vdd)], edge)}"]
    lines += dco_bench.code_sources("c_source", [(0.0, coarse)], dco_bench.COARSE_BITS, vdd)
    lines += dco_bench.code_sources("f_source", [(0.0, first), (RING_CHANGE, first + step)], dco_bench.FINE_BITS,
                                    vdd)
    lines += ringrun.control_block(RING_STOP, MAX_STEP, RING_VECTORS, waves)
    return "\n".join(lines)


def fine_gain(edges, windows, codes, share):
    """Fine gain in Hz a code between two windows of the ring's edges; refused when it is not positive or
    a window moves by more than `share` of the step between the codes."""
    readings = [dco_bench.settled_frequency(edges, window, np.inf) for window in windows]
    (f_first, change_first), (f_second, change_second) = readings
    gain = (f_second - f_first) / (codes[1] - codes[0])
    if not (np.isfinite(gain) and gain > 0):
        raise BenchError(f"fine gain {gain:.4g} Hz a code from fine {codes[0]} to {codes[1]}: wrong sign or none")
    limit = share * abs(f_second - f_first)
    for window, change in zip(windows, (change_first, change_second)):
        if abs(change) > limit:
            raise BenchError(f"the ring moves {change / 1e3:+.1f} kHz within the window from {window[0] * 1e9:.1f} "
                             f"to {window[1] * 1e9:.1f} ns: not settled")
    return float(gain)


def ring_figures(data, vdd, side):
    """Frequency at the side's first code and the fine gain from the two windows of a ring run."""
    first, step, _ = side
    edges = dco_bench.edges_from(data, vdd)
    try:
        gain = fine_gain(edges, RING_WINDOWS, (first, first + step), RING_SETTLED_SHARE)
        frequency, _ = dco_bench.settled_frequency(edges, RING_WINDOWS[0], np.inf)
    except (dco_bench.BenchError, BenchError) as error:
        raise BenchError(f"ring run: {error}") from error
    return {"fine_first": first, "f_settled": frequency, "k_fine": gain}


def ring_run(ring, coarse, side):
    waves = ring.run(f"ring_c{coarse}_f{side[0]}", ring_include(ring.vdd, coarse, side,
                                                                f"ring_c{coarse}_f{side[0]}_waves.txt"), RING_STOP)
    return ring_figures(measure.read_wrdata(waves, RING_VECTORS), ring.vdd, side)


def next_coarse(coarse, f_ring, k_fine, margin=FINE_MARGIN, fine_first=FINE_FIRST):
    """None when `coarse` is the code nearest 2.4 GHz by the planned coarse step and its fine preset lies
    `margin` codes inside the rails, else the coarse code to try next, moved by at least one code.
    `f_ring` is the frequency at `fine_first`."""
    fine = fine_first + (F_TARGET - f_ring) / k_fine
    move = int(round((F_TARGET - f_ring - (FINE_FIRST - fine_first) * k_fine) / COARSE_STEP))
    if move == 0 and margin <= fine <= 511 - margin:
        return None
    if move == 0:
        move = 1 if fine > FINE_FIRST else -1
    return min(max(coarse + move, 0), 31)


def corner_ring(ring, corner, coarse=None):
    """Ring run at a coarse code whose fine preset for 2.4 GHz lies on the run's side of 256 and FINE_MARGIN
    inside the rails. The pre-run replays the loop at the presets, so any such code serves."""
    if corner not in FIRST_TRY:
        raise BenchError(f"no first coarse code for corner {corner}")
    first_coarse, side = FIRST_TRY[corner]
    coarse = first_coarse if coarse is None else coarse
    tried = {}
    for _ in range(COARSE_TRIES):
        figures = ring_run(ring, coarse, side)
        print(measure.figure(f"ring_c{coarse}_f{side[0]}_ghz", figures["f_settled"] / 1e9))
        print(measure.figure(f"ring_c{coarse}_f{side[0]}_fine_step_khz", figures["k_fine"] / 1e3))
        tried[coarse] = figures["f_settled"]
        fine = fine_for(figures)
        wanted = FINE_HIGH if fine >= 256 else FINE_LOW
        if FINE_MARGIN <= fine <= 511 - FINE_MARGIN:
            if wanted == side:
                return figures, coarse
            side = wanted
        else:
            coarse = next_coarse(coarse, figures["f_settled"], figures["k_fine"], fine_first=figures["fine_first"])
    found = ", ".join(f"coarse {code}: {f / 1e9:.5f} GHz" for code, f in tried.items())
    raise BenchError(f"no coarse code holds 2.4 GHz on its fine side within {COARSE_TRIES} ring runs ({found})")


def fine_for(pre):
    """Fine code for 2.4 GHz on the line through the ring run's code and its fine gain."""
    return pre["fine_first"] + int(round((F_TARGET - pre["f_settled"]) / pre["k_fine"]))


def fine_preset(pre):
    """Fine preset for 2.4 GHz on the ring run's side of 256, its frequency change from the run's code, and
    the preset's error."""
    first, k_fine = pre["fine_first"], pre["k_fine"]
    fine = fine_for(pre)
    if not 0 <= fine <= 511:
        raise BenchError(f"fine code {fine} needed for 2.4 GHz (f = {pre['f_settled'] / 1e9:.5f} GHz at {first})")
    # a preset just across 256 from the run's side is held at the side's end
    fine = min(fine, 255) if first < 256 else max(fine, 256)
    delta_f = (fine - first) * k_fine
    return fine, delta_f, pre["f_settled"] + delta_f - F_TARGET


# The filter's gains are set for a loop gain G = K_fine * T_ref / (f * step) of 0.035 TDC steps a cycle a
# fine code; norm scales them by 256ths.
NOMINAL_GAIN = 0.035


def loop_norm(k_fine):
    """norm register for the loop gain of the measured fine gain and the planned TDC step."""
    gain = k_fine * REF_PERIOD / (F_TARGET * TDC_STEP)
    return int(round(256 * NOMINAL_GAIN / gain))


# QUICK START
# The harness gives the logic its first nine edges itself (QUICK_START): reset leaves the synchroniser on
# edges 0 and 1, the ring switches on at edge 2, and the bench's seven writes land on edges 2 to 8. With a
# direction wait of 5 the sequencer judges the dir_sense samples of edges 3 to 6, which come 8 ns after
# switch-on (the arbiter settled 3.2 ns after it at tt and 4.7 ns at ss in the cycles bench's pre-runs),
# loads the presets on edge 8 and releases the divider on edge 9, the deck's first reference edge. Edge 10
# compares the divider's first edge.
PREAMBLE_PS = (1500.0, 2000.0, 2500.0, 11000.0, 11500.0, 12000.0, 12500.0, 13000.0, 13500.0)
PREAMBLE_HIGH_PS = 200.0
DIR_WAIT = 5
JUDGED_EDGE = 3
LOAD_EDGE = 8
RELEASE_EDGE = 9
START_EDGE = 10
FIRST_REFERENCE = 16e-9          # start of the rise of the deck's first reference edge, edge 9
OUTPUT_PATH = 345e-12            # logic edge to a control pin: output delay, cosim delay, half the bridge edge
PRE_STOP_AFTER = 1.5e-9          # the pre-run ends this long after the rise of edge 10
PRE_SETTLE = 7e-9                # from the load to the pre-run's frequency window
RUN_TAIL = 0.4e-9                # a run ends this long after the rise of its last edge
COMPARED_TAIL = 0.2e-9           # and compares each reference edge at least this long before its end


def edge_time(edge):
    """Start of the rise of a reference edge at the source, before any shift."""
    return FIRST_REFERENCE + (edge - RELEASE_EDGE) * REF_PERIOD


def logic_edge(edge):
    """Time of logic edge `edge` in the preamble."""
    return PREAMBLE_PS[edge] * 1e-12


def quick_reference_pwl(vdd, last_edge, shifts=None):
    """LVCMOS reference from edge 9 to `last_edge`; `shifts` maps an edge to seconds earlier from there on."""
    shifts = shifts or {}
    points = [(0.0, 0.0)]
    shift = 0.0
    for edge in range(RELEASE_EDGE, last_edge + 1):
        shift = shifts.get(edge, shift)
        rise = edge_time(edge) - shift
        fall = edge_time(edge) + REF_PERIOD / 2
        points += [(rise, 0.0), (rise + REF_EDGE, vdd), (fall, vdd), (fall + REF_EDGE, 0.0)]
    if any(later <= earlier for (earlier, _), (later, _) in zip(points, points[1:])):
        raise BenchError("reference edges overlap")
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def quick_presets(writes):
    lines = [presets_vh(writes),
             f"localparam int PREAMBLE_EDGES = {len(PREAMBLE_PS)};",
             f"localparam real PREAMBLE_HIGH_PS = {PREAMBLE_HIGH_PS};",
             "function automatic real preamble_edge_ps(input int index);",
             "    case (index)"]
    lines += [f"        {i}: preamble_edge_ps = {time};" for i, time in enumerate(PREAMBLE_PS)]
    lines += ["        default: preamble_edge_ps = 0.0;", "    endcase", "endfunction", ""]
    return "\n".join(lines)


def step_sign(fine):
    """+1 for a preset at or above 256, whose phase error is made positive so that the fine code rises away
    from the carry; -1 below it."""
    return 1 if fine >= 256 else -1


# PRE-RUN
# The start up to its first compared edge in the pre-run deck: ring, divider and reference buffer under the
# logic at the presets, with the TDC and PFD as pin loads. It gives the error of the divider's first edge,
# which the loop's reference then moves to the planned start.
PRE_VECTORS = ["v(ref_clk)", "v(div)", "v(div_rst_n)", "v(p000)", "v(p090)", "v(dir_sense)", "v(en)"]


def pre_run(run, coarse, fine, norm):
    writes = register_writes(coarse, fine, norm, DIR_WAIT, dither=False)
    run.compile_harness(quick_presets(writes), ("PRE_RUN", "QUICK_START"))
    stop = edge_time(START_EDGE) + PRE_STOP_AFTER
    text = f"Vref ref_source 0 PWL({quick_reference_pwl(run.vdd, START_EDGE)})\n"
    text += control_block(stop, MAX_STEP, PRE_VECTORS, "pre_waves.txt", klu=True, xspice_trtol=XSPICE_TRTOL,
                          uic=True)
    run.ngspice("loop_pre.sp", "loop_run.inc", text, "loop_pre.log")
    run.simulated += stop
    return pre_figures(measure.read_wrdata(run.folder / "pre_waves.txt", PRE_VECTORS), run.vdd)


def pre_figures(data, vdd):
    """Switch-on, arbiter, release and the first compared error of the pre-run's waves."""
    t = data["time"]
    level = vdd / 2
    switch_on = measure.crossings(t, data["v(en)"], level)
    if switch_on.size != 1:
        raise BenchError(f"pre-run: the ring was switched on {switch_on.size} times")
    release, ref = release_and_reference(t, data, vdd, "pre-run")
    div = measure.crossings(t, data["v(div)"], level)
    div = div[div > release]
    if div.size == 0 or ref.size < 2:
        raise BenchError("pre-run: no compared edge after the divider release")
    times, errors = measure.phase_errors(ref[1:2], div[:1], REF_PERIOD)
    if times.size != 1:
        raise BenchError("pre-run: the divider's first edge has no reference edge within half a period")
    p000 = measure.crossings(t, data["v(p000)"], level)
    p090 = measure.crossings(t, data["v(p090)"], level)
    running = p000 > logic_edge(JUDGED_EDGE)
    direction = measure.wave_direction(p000[running], p090[p090 > logic_edge(JUDGED_EDGE)])
    sense = np.concatenate([measure.crossings(t, data["v(dir_sense)"], level, edge) for edge in ("rise", "fall")])
    sense = sense[sense > switch_on[0]]
    # the ring has not fully settled from the load here, so this reading is only printed
    window = (p000 > logic_edge(LOAD_EDGE) + OUTPUT_PATH + PRE_SETTLE) & (p000 < release + REF_PERIOD)
    return {
        "switch_on": float(switch_on[0]),
        "frequency": measure.fitted_frequency(p000[window]),
        "arbiter_settle": float(sense.max() - switch_on[0]) if sense.size else 0.0,
        "clockwise": int(direction == 1 and data["v(dir_sense)"][-1] < level),
        "release": release,
        "release_margin": float(np.min(np.abs(p000 - release))),
        "start_error": float(errors[0]),
    }


def release_and_reference(t, data, vdd, name):
    """The divider release, which must follow the first reference edge, and the reference edges."""
    release = measure.crossings(t, data["v(div_rst_n)"], vdd / 2)
    ref = measure.crossings(t, data["v(ref_clk)"], vdd / 2)
    if release.size != 1:
        raise BenchError(f"{name}: the divider was released {release.size} times")
    if ref.size == 0 or not ref[0] < release[0] < ref[0] + 1e-9:
        raise BenchError(f"{name}: the divider release does not follow the first reference edge")
    return float(release[0]), ref


def pre_refusals(pre):
    if not pre["clockwise"]:
        raise BenchError("pre-run: the ring did not run clockwise with dir = 0, or the arbiter read it wrong")
    if pre["switch_on"] + pre["arbiter_settle"] > logic_edge(JUDGED_EDGE) - ARBITER_MARGIN:
        raise BenchError(f"the arbiter settles {pre['arbiter_settle'] * 1e9:.1f} ns after switch-on, too late "
                         f"for the samples from {logic_edge(JUDGED_EDGE) * 1e9:.1f} ns")
    if pre["release_margin"] < RELEASE_MARGIN:
        raise BenchError(f"a DCO edge lies {pre['release_margin'] * 1e12:.1f} ps from the divider release")


def clear_defines(corner, temp=27.0):
    """The harness's defines for tdc_clear's delays through the logic's toggle flop and xor at the corner;
    the whole deck adds the pin's buf_2 itself."""
    try:
        rise, fall = tdcmeasure.clear_delays(corner, temp)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from error
    return (f"CLEAR_RISE_PS={rise * 1e12:.1f}", f"CLEAR_FALL_PS={fall * 1e12:.1f}")


LOOP_VECTORS = ["v(ref_clk)", "v(div)", "v(locked)", "v(p000)", "v(p090)", "i(vsupply)",
                "v(k5)", "v(k4)", "v(k3)", "v(k2)", "v(k1)", "v(k0)", "v(lol)", "v(en)", "v(div_rst_n)"]
FINE_VECTORS = [f"v(f{bit})" for bit in range(8, -1, -1)]


def whole_loop(run, coarse, fine, norm, shifts, last_edge, corner, tail=RUN_TAIL):
    """The whole deck at `corner` from the quick start with the dither on, the reference shifted by `shifts`
    (edge to seconds earlier from there on), up to `tail` after the rise of `last_edge`."""
    writes = register_writes(coarse, fine, norm, DIR_WAIT)
    run.compile_harness(quick_presets(writes), ("QUICK_START",) + clear_defines(corner))
    last_shift = shifts[max(shifts)] if shifts else 0.0
    stop = edge_time(last_edge) - last_shift + tail
    vectors = LOOP_VECTORS + FINE_VECTORS
    text = f"Vref ref_source 0 PWL({quick_reference_pwl(run.vdd, last_edge, shifts)})\n"
    text += control_block(stop, MAX_STEP, vectors, "waves.txt", klu=True, xspice_trtol=XSPICE_TRTOL, uic=True)
    run.ngspice("loop.sp", "loop_run.inc", text, "loop.log")
    run.simulated += stop
    return measure.read_wrdata(run.folder / "waves.txt", vectors)


# LOCK ON TRANSISTORS
# The loop starts LOOP_START_STEPS off, beyond the lock threshold of 2 steps and the 20 ps mean, and on the
# side that moves the fine code away from the carry at 256. With the two-cycle latency the error came within
# the threshold 10 cycles after the first comparison at tt, the flag rose lock_count and three edges later,
# and `locked` reads the flag over the last HOLD_CYCLES edges. The run keeps FLAG_MARGIN cycles beyond the
# latest flag seen in runs of this bench, so a host whose arithmetic moves the trajectory by a few cycles
# still reads a held flag.
LOOP_START_STEPS = 4.5
LOOP_START_RANGE = (4.0, 5.0)
FLAG_SEEN = 21                   # compared cycles after the first comparison, signoff sim at tt of 1b2a4eb
FLAG_MARGIN = 5
LOOP_CYCLES = FLAG_SEEN + HOLD_CYCLES + FLAG_MARGIN
LOOP_TAIL = 3e-9                 # the last edge, its divided edge and the flag a quarter period after it


# MAIN

def parse(argv):
    parser = argparse.ArgumentParser(description="closed-loop bench from preset codes and a phase error")
    parser.add_argument("--behavioural", action="store_true", help="behavioural oscillator, divider and TDC")
    parser.add_argument("--swap-tdc", action="store_true",
                        help="with --behavioural: transistor reference buffer, TDC and PFD")
    parser.add_argument("--folder", default=None, help="run folder when signoff does not give one")
    parser.add_argument("--coarse", type=int, default=None,
                        help="first coarse code to try (default: FIRST_TRY at the corner)")
    parser.add_argument("--pre-only", action="store_true", help="stop after the pre-run and its checks")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(argv if argv is not None else sys.argv[1:])
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    folder = os.environ.get("SIGNOFF_DIR") or args.folder or str(ROOT / "build" / "loop")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    Path(folder).mkdir(parents=True, exist_ok=True)
    if args.behavioural and not args.swap_tdc:
        header = netlist = None
    elif not header or not netlist:
        header, netlist = ringrun.standalone_files(folder, vdd)
    if args.behavioural:
        return behavioural(Run(folder, header, netlist, vdd), args.swap_tdc)
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    ring = ringrun.RingRun(folder, header, netlist, vdd)
    run = Run(ring.folder, ring.folder / "header.spice", ring.folder / "cells.spice", vdd)
    try:
        transistor(run, ring, args.coarse, corner, args.pre_only)
    finally:
        print(measure.figure("sim_ns", (ring.simulated + run.simulated) * 1e9))
        print(measure.figure("cpu_s", ring.cpu + run.cpu + ringrun.cpu_self()))
    return 0


def settle_figures(run, waves, vectors, div_lag=0.0):
    data = measure.read_wrdata(run.folder / waves, vectors)
    t = data["time"]
    ref = measure.crossings(t, data["v(ref_clk)"], run.vdd / 2)
    div = measure.crossings(t, data["v(div)"], run.vdd / 2) - div_lag
    ref = ref[ref < t[-1] - REF_PERIOD / 2]
    last = ref[-HOLD_CYCLES:]
    phase_error = measure.settled_phase_error(ref, div, REF_PERIOD, HOLD_CYCLES)
    # the flag is read a quarter period after each of the last reference edges
    held = measure.held_high(t, data["v(locked)"], last + REF_PERIOD / 4, run.vdd / 2)
    times, errors = measure.phase_errors(ref, div, REF_PERIOD)
    return data, ref, div, phase_error, held, times, errors


# The behavioural divider runs in the harness; its edge reaches the deck through the cosim delay (20 ps)
# and half of the bridge's 50 ps edge, which are taken off.
BRIDGE_LAG = 45e-12


def behavioural(run, swap_tdc=False):
    f_mid, k_coarse, k_fine = F_TARGET + 0.1e6, 15e6, 75e3
    deck = "loop_swap_tdc.sp" if swap_tdc else "loop_beh.sp"
    defines = ("BEH_DIV",) if swap_tdc else ("BEH_DIV", "BEH_TDC")
    lag = 0.0 if swap_tdc else BRIDGE_LAG
    gain = k_fine * REF_PERIOD / (F_TARGET * TDC_STEP)
    norm = int(round(256 * 0.035 / gain))
    fine = 256
    params = f".param vdd={run.vdd} f_mid={f_mid} k_coarse={k_coarse} k_fine={k_fine}\n"
    dir_wait = DIR_WAITS[0]
    writes = register_writes(16, fine, norm, dir_wait)
    run.compile_harness(presets_vh(writes), defines)

    # first pass finds the error at the first comparison
    probe_cycles = len(writes) + dir_wait + 12
    vectors = ["v(ref_clk)", "v(div)", "v(locked)", "v(div_rst_n)"]
    text = params + f"Vref ref_source 0 PWL({reference_pwl(run.vdd, probe_cycles)})\n"
    text += control_block(probe_cycles * REF_PERIOD, 5e-12, vectors, "probe_waves.txt")
    run.ngspice(deck, "loop_run.inc", text, "probe.log")
    e0, cycle = first_error(run, deck, "probe_waves.txt", lag)
    shift = START_STEPS * TDC_STEP - e0

    cycles = cycle + TRACK_CYCLES
    text = params + f"Vref ref_source 0 PWL({reference_pwl(run.vdd, cycles, cycle, shift)})\n"
    text += control_block(cycles * REF_PERIOD, 5e-12, vectors, "waves.txt")
    run.ngspice(deck, "loop_run.inc", text, "loop_beh.log")
    data, ref, div, phase_error, held, times, errors = settle_figures(run, "waves.txt", vectors, lag)
    locked = int(held and phase_error < PHASE_LIMIT)
    release = measure.crossings(data["time"], data["v(div_rst_n)"], run.vdd / 2)
    start_error, _ = first_compared_error(times, errors, release[-1])
    print(measure.figure("start_error_steps", start_error / TDC_STEP))
    print(measure.figure("phase_error_ps", phase_error * 1e12))
    print(measure.figure("lock_held", int(held)))
    print(measure.figure("locked", locked))
    print(measure.figure("sim_ns", (probe_cycles + cycles) * REF_PERIOD * 1e9))
    print(measure.figure("cpu_s", run.cpu + ringrun.cpu_self()))
    np.savetxt(run.folder / "phase_errors.txt", np.column_stack([times, errors]), header="t_ref error")
    return 0


def transistor(run, ring, coarse_choice, corner="tt", pre_only=False):
    # RING RUN
    figures, coarse = corner_ring(ring, corner, coarse_choice)
    k_fine = figures["k_fine"]
    fine, _, preset_error = fine_preset(figures)
    norm = loop_norm(k_fine)
    print(measure.figure("coarse", coarse))
    print(measure.figure("ring_f_ghz", figures["f_settled"] / 1e9))
    print(measure.figure("fine_step_khz", k_fine / 1e3))
    print(measure.figure("fine_preset", fine))
    print(measure.figure("ring_preset_error_mhz", preset_error / 1e6))
    print(measure.figure("norm", norm))
    if abs(preset_error) > PRESET_LIMIT:
        raise BenchError(f"preset {preset_error / 1e6:.3f} MHz off 2.4 GHz")

    # PRE-RUN
    pre = pre_run(run, coarse, fine, norm)
    print(measure.figure("switch_on_ns", pre["switch_on"] * 1e9))
    print(measure.figure("pre_preset_error_mhz", (pre["frequency"] - F_TARGET) / 1e6))
    print(measure.figure("arbiter_settle_ns", pre["arbiter_settle"] * 1e9))
    print(measure.figure("release_margin_ps", pre["release_margin"] * 1e12))
    print(measure.figure("pre_start_error_ps", pre["start_error"] * 1e12))
    pre_refusals(pre)
    if pre_only:
        return None

    # LOOP
    planned = step_sign(fine) * LOOP_START_STEPS * TDC_STEP
    shifts = {START_EDGE: planned - pre["start_error"]}
    data = whole_loop(run, coarse, fine, norm, shifts, START_EDGE + LOOP_CYCLES - 1, corner, LOOP_TAIL)
    locked = loop_figures(data, run.vdd, planned, run.folder)

    # MODEL ON THE SAME START
    # The loop's figures are out already; a start the model cannot take leaves step_error_pct unprinted,
    # which fails its own row only.
    try:
        start = measured_start(data, run.vdd, RELEASE_EDGE, k_fine, fine, norm,
                               load_before=pre["release"] - logic_edge(LOAD_EDGE) - OUTPUT_PATH, tail=COMPARED_TAIL)
        print(measure.figure("model_tdc_step_ps", start.tdc_step * 1e12))
        print(measure.figure("model_tdc_offset_ps", start.tdc_offset * 1e12))
        print(measure.figure("start_error_fitted_steps", start.errors[0] / start.tdc_step))
        print(measure.figure("step_error_pct", model.agreement_pct(model_errors(start), start.errors)))
        for name, value in run_checks(data, start, run.vdd).items():
            print(measure.figure(name, value))
    except (BenchError, measure.MeasureError, ValueError) as error:
        print(f"loop bench: no model agreement: {error}", file=sys.stderr)
    return locked


def flag_figures(time, flag, ref, first_compared, vdd):
    """Compared cycle at which the lock flag last rose, counted from the first compared edge, and its
    margin: how many cycles later it could have risen and still be read high a quarter period after the
    first of the HOLD_CYCLES edges that `locked` reads."""
    rises = measure.crossings(time, flag, vdd / 2, "rise")
    if rises.size == 0:
        return None, None
    last = np.asarray(ref)[-HOLD_CYCLES:]
    if last.size < HOLD_CYCLES:
        raise BenchError(f"only {last.size} reference edges to read the flag over")
    rise = rises[-1]
    cycle = int(np.floor((rise - first_compared) / REF_PERIOD))
    margin = int(np.floor((last[0] + REF_PERIOD / 4 - rise) / REF_PERIOD))
    return cycle, margin


def loop_figures(data, vdd, planned, folder="."):
    """Figures of a transistor loop run from its waves, refused when it did not start on the side and
    within the steps planned; `planned` is the start error that the reference was placed for."""
    t = data["time"]
    release, _ = release_and_reference(t, data, vdd, "loop")
    ref = measure.crossings(t, data["v(ref_clk)"], vdd / 2)
    div = measure.crossings(t, data["v(div)"], vdd / 2)
    ref = ref[ref < t[-1] - COMPARED_TAIL]
    last = ref[-HOLD_CYCLES:]
    phase_error = measure.settled_phase_error(ref, div, REF_PERIOD, HOLD_CYCLES)
    # the flag is read a quarter period after each of the last reference edges
    held = measure.held_high(t, data["v(locked)"], last + REF_PERIOD / 4, vdd / 2)
    times, errors = measure.phase_errors(ref, div, REF_PERIOD)
    power = measure.average_power(t, data["i(vsupply)"], vdd, ref[-HOLD_CYCLES - 1], ref[-1])
    p000 = measure.crossings(t, data["v(p000)"], vdd / 2)
    p090 = measure.crossings(t, data["v(p090)"], vdd / 2)
    window = (p000 > last[0]) & (p000 < last[-1])
    clockwise = int(measure.wave_direction(p000[window], p090[(p090 > last[0]) & (p090 < last[-1])]) == 1)
    locked = int(held and clockwise and phase_error < PHASE_LIMIT)

    start_error, start_time = first_compared_error(times, errors, release)
    flag_cycle, flag_margin = flag_figures(t, data["v(locked)"], ref, start_time, vdd)
    steps = start_error / TDC_STEP
    print(measure.figure("start_error_ps", start_error * 1e12))
    print(measure.figure("start_error_steps", steps))
    print(measure.figure("phase_error_ps", phase_error * 1e12))
    print(measure.figure("lock_held", int(held)))
    print(measure.figure("clockwise", clockwise))
    print(measure.figure("power_mw", power * 1e3))
    print(measure.figure("compared_cycles", int(np.count_nonzero(times > release))))
    if flag_cycle is not None:
        print(measure.figure("flag_cycles_after_first_comparison", flag_cycle))
        print(measure.figure("flag_margin_cycles", flag_margin))
    np.savetxt(Path(folder) / "phase_errors.txt", np.column_stack([times, errors]), header="t_ref error")

    # A run that did not start as planned is refused rather than judged.
    if np.sign(start_error) != np.sign(planned) or not LOOP_START_RANGE[0] <= abs(steps) <= LOOP_START_RANGE[1]:
        raise BenchError(f"the loop started {steps:.2f} steps off, outside {LOOP_START_RANGE[0]:g} to "
                         f"{LOOP_START_RANGE[1]:g}")
    print(measure.figure("locked", locked))
    return locked


# MODEL ON THE SAME START
# The cycle model runs from the start that the transistor run measured: the preset frequency from its own
# window, the fine gain of its ring or pre-run, the TDC's step and zero fitted to its own codes and errors,
# its first compared error, and the dither sequence that the logic's LFSR gives from its own release. The
# model's edge 1 is the logic's release edge, so the first compared edge is the model's edge 2.

CONTROL_EDGE = 3          # the control write, which turns the dither on, is registered on this edge
CODE_SAMPLE = 8e-9        # after a reference edge, once done has risen and the code is out
MIN_FIT_PAIRS = 6
MIN_FIT_CODES = 3


@dataclass
class Start:
    errors: np.ndarray                   # t(div) - t(ref_clk) of each compared edge after the release
    codes: np.ndarray                    # TDC code of each compared edge, -1 where none came out in the run
    f_preset: float                      # DCO at the preset codes
    k_fine: float
    fine: int
    norm: int
    release_edge: int                    # logic edge that releases the divider
    tdc_step: float
    tdc_offset: float
    ref_steps: tuple = ()                # (compared edge index, seconds late) from that edge on
    compared: tuple = ()                 # time of each compared reference edge


def lfsr_at_release(release_edge, control_edge=CONTROL_EDGE):
    """LFSR state that model.track takes for a release on `release_edge`: the LFSR shifts on every edge
    after the one that registers the control write."""
    if release_edge <= control_edge:
        raise BenchError(f"a release on edge {release_edge} comes before the dither is on")
    state = model.LFSR_SEED
    for _ in range(release_edge - control_edge - 1):
        state = model.lfsr_step(state)
    return state


def dither_sequence(lfsr, cycles):
    """START dither in quarter steps of each of the model's edges from a release with the LFSR at `lfsr`."""
    logic = model.Filter(model.FilterParams(dither=True), 44, 22, 256, 256, lfsr)
    settings = []
    for k in range(cycles):
        settings.append(logic.tdc_dither)
        logic.edge(22, 0, int(k > 0))
    return np.array(settings)


def fit_tdc(errors, codes, dithers, k=22, n=44):
    """TDC step and zero offset: the line through the middle of each code's interval, with the dither's
    quarter steps taken off, over the pairs whose code lies inside the range."""
    errors, codes, dithers = (np.asarray(a, dtype=float) for a in (errors, codes, dithers))
    if not errors.shape == codes.shape == dithers.shape:
        raise BenchError("errors, codes and dither settings do not pair up")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(codes))):
        raise BenchError("an error or code of the TDC fit is not a number")
    inside = (codes > 0) & (codes < n)
    if inside.sum() < MIN_FIT_PAIRS or np.unique(codes[inside]).size < MIN_FIT_CODES:
        raise BenchError(f"{int(inside.sum())} compared edges inside the TDC range over "
                         f"{np.unique(codes[inside]).size} codes: too few to fit the TDC")
    x = codes[inside] - k - 0.5 + dithers[inside] / 4
    step, offset = np.polyfit(x, errors[inside], 1)
    if not 0.5 * TDC_STEP < step < 2 * TDC_STEP:
        raise BenchError(f"fitted TDC step {step * 1e12:.2f} ps is not within a factor of 2 of the plan")
    return float(step), float(offset)


def compared_codes(time, bits, ref_times, vdd):
    """The code that the logic registered for each compared reference edge, -1 past the end of the run."""
    samples = np.asarray(ref_times, dtype=float) + CODE_SAMPLE
    codes = np.full(samples.size, -1)
    inside = samples < time[-1]
    lines = [np.asarray(line, dtype=float) for line in bits]
    codes[inside] = code_values(time, lines, samples[inside], vdd)
    return codes


def code_values(time, lines, sample_times, vdd):
    """Binary value of `lines` (MSB first) at each sample; a line between 20 and 80 % of vdd is refused."""
    codes = np.zeros(np.asarray(sample_times).size, dtype=int)
    for line in lines:
        level = np.interp(sample_times, time, line) / vdd
        if np.any((level > 0.2) & (level < 0.8)):
            raise BenchError("a code line is between levels at a sample")
        codes = 2 * codes + (level >= 0.5)
    return codes


def preset_frequency(time, p000, load, release, vdd):
    """DCO frequency while the presets hold: from FINE_SETTLE after the load to a nanosecond before the
    first update, three cycles after the release."""
    edges = measure.crossings(time, p000, vdd / 2)
    window = (edges > load + FINE_SETTLE) & (edges < release + 3 * REF_PERIOD - 1e-9)
    return measure.fitted_frequency(edges[window])


def measured_start(data, vdd, release_edge, k_fine, fine, norm, ref_steps=(), load_before=REF_PERIOD,
                   tail=REF_PERIOD / 2):
    """The model's start from a transistor run's waves, released on logic edge `release_edge`, with the
    presets loaded `load_before` the release; a reference edge less than `tail` before the end is left out."""
    t = data["time"]
    ref = measure.crossings(t, data["v(ref_clk)"], vdd / 2)
    div = measure.crossings(t, data["v(div)"], vdd / 2)
    release = measure.crossings(t, data["v(div_rst_n)"], vdd / 2)
    if release.size != 1:
        raise BenchError(f"the divider was released {release.size} times")
    before = ref[ref < release[0]]
    if before.size == 0 or release[0] - before[-1] > 1e-9:
        raise BenchError("the divider release does not follow a reference edge")
    ref = ref[ref > release[0]]
    ref = ref[ref < t[-1] - tail]
    times, errors = measure.phase_errors(ref, div, REF_PERIOD)
    if times.size != ref.size:
        raise BenchError(f"{ref.size - times.size} reference edges after the release have no divided edge")
    codes = compared_codes(t, [data[f"v(k{bit})"] for bit in range(5, -1, -1)], times, vdd)
    dithers = dither_sequence(lfsr_at_release(release_edge), times.size + 2)[2:]
    # the logic drops the first compared edge, so its code stays out of the fit
    have = codes >= 0
    have[0] = False
    step, offset = fit_tdc(errors[have], codes[have], dithers[have])
    return Start(errors=errors, codes=codes, f_preset=preset_frequency(t, data["v(p000)"], release[0] - load_before, release[0], vdd),
                 k_fine=k_fine, fine=fine, norm=norm, release_edge=release_edge, tdc_step=step,
                 tdc_offset=offset, ref_steps=tuple(ref_steps), compared=tuple(times))


def model_plant(start, start_shift=0.0):
    steps = tuple((index + 2, seconds) for index, seconds in start.ref_steps)
    return model.PlantParams(f_centre=start.f_preset - (start.fine - 256) * start.k_fine, fine_step=start.k_fine,
                             tdc_step=start.tdc_step, tdc_offset=start.tdc_offset, switch_on_phase=0.0,
                             start_shift=start_shift, ref_steps=steps)


def model_errors(start):
    """The model's compared errors over the same edges as the transistor run's, from the same first error."""
    count = start.errors.size
    filter_params = model.FilterParams(norm=start.norm, dither=True)
    lfsr = lfsr_at_release(start.release_edge)

    def errors(shift):
        track = model.track(model_plant(start, shift), count + 2, coarse=16, fine=start.fine,
                            integrator=start.fine, filter_params=filter_params, lfsr=lfsr)
        return track.error[2:]

    first = errors(0.0)[0]
    if not np.isfinite(first):
        raise BenchError("the model gave no first divided edge")
    result = errors(first - start.errors[0])
    if not np.all(np.isfinite(result)):
        raise BenchError("the model lost a divided edge")
    return result


# RUN CHECKS
# The logic's fine code follows from the codes it decoded, so a replay of its filter over the run's code
# lines shows whether each code belongs to its own comparison. The ring's frequency over each cycle, against
# the line through the preset and the fine gain, shows how far the ring leaves the line on either side of
# the fine carry at 256.

FINE_CARRY = 256
CYCLE_SETTLE = 4e-9       # after a fine change the ring overshoots for about 3 ns at ss
MIN_SIDE_CYCLES = 3


def run_checks(data, start, vdd):
    """Replay mismatches of the logic's fine codes and the ring's offsets from the line, from a run's waves."""
    t = data["time"]
    read = run_fines(t, [data[name] for name in FINE_VECTORS], start.compared, vdd)
    codes = start.codes[:np.argmax(start.codes < 0)] if np.any(start.codes < 0) else start.codes
    replayed = replay_fines(codes, start.release_edge, start.fine, start.norm)
    cycles = min(replayed.size, read.size)
    figures = {"fine_replay_mismatches": replay_mismatches(replayed[:cycles], read[:cycles])}
    frequencies = cycle_frequencies(measure.crossings(t, data["v(p000)"], vdd / 2), start.compared)
    for name, offset in zip(("low", "high"), line_offsets(frequencies, read[:-1], start)):
        if np.isfinite(offset):
            figures[f"line_offset_{name}_mhz"] = offset / 1e6
    return figures


def replay_fines(codes, release_edge, fine, norm, k=22, n=44):
    """Fine code in force over compared cycles 0 to len(codes) as the logic's filter gives it from `codes`,
    the code of each compared edge from the release on. A code at either end needs the PFD's sign and is
    refused."""
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0 or not np.issubdtype(codes.dtype, np.integer):
        raise BenchError("the codes to replay are not a row of integers")
    if np.any((codes <= 0) | (codes >= n)):
        raise BenchError("a code to replay lies at an end of the TDC range or outside it")
    logic = model.Filter(model.FilterParams(norm=norm, dither=True), n, k, fine, fine, lfsr_at_release(release_edge))
    # the model's edges 0 and 1 come before the first compared edge, and their codes are dropped
    fines = []
    for index, code in enumerate([k, k] + [int(c) for c in codes]):
        fines.append(logic.edge(code, 0, int(index > 0)))
    return np.array(fines[1:])


def run_fines(time, lines, compared, vdd, after=2e-9):
    """Fine code that the run's lines carry over each compared cycle, read `after` its edge; -1 past the end."""
    samples = np.asarray(compared, dtype=float) + after
    fines = np.full(samples.size, -1)
    inside = samples < time[-1]
    fines[inside] = code_values(time, lines, samples[inside], vdd)
    return fines


def replay_mismatches(replayed, read):
    """Number of cycles whose run fine code differs from the replay, over the cycles that the run reads."""
    replayed, read = np.asarray(replayed), np.asarray(read)
    if replayed.shape != read.shape:
        raise BenchError("replayed and read fine codes do not pair up")
    have = read >= 0
    if not have.any():
        raise BenchError("the run reads no fine code")
    return int(np.count_nonzero(replayed[have] != read[have]))


def cycle_frequencies(p000_edges, compared, settle=CYCLE_SETTLE):
    """Ring frequency over each compared cycle but the last, from `settle` after its edge to the next edge."""
    p000_edges, compared = np.asarray(p000_edges, dtype=float), np.asarray(compared, dtype=float)
    if compared.size < 2 or np.any(np.diff(compared) <= 0):
        raise BenchError("compared edges must be two or more, in order")
    return np.array([measure.fitted_frequency(p000_edges[(p000_edges > start + settle) & (p000_edges < end)])
                     for start, end in zip(compared[:-1], compared[1:])])


def line_offsets(frequencies, fines, start):
    """Mean frequency less the line through the preset at the preset fine code with the measured fine gain,
    over the cycles below the carry and over those at or above it; nan for a side with too few cycles."""
    frequencies, fines = np.asarray(frequencies, dtype=float), np.asarray(fines)
    if frequencies.shape != fines.shape:
        raise BenchError("frequencies and fine codes do not pair up")
    if not np.all(np.isfinite(frequencies)) or np.any(fines < 0):
        raise BenchError("a cycle without a frequency or a fine code")
    residual = frequencies - (start.f_preset + (fines - start.fine) * start.k_fine)
    low, high = fines < FINE_CARRY, fines >= FINE_CARRY
    return tuple(float(residual[side].mean()) if side.sum() >= MIN_SIDE_CYCLES else float("nan")
                 for side in (low, high))

if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
