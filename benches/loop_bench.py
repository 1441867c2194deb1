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
sys.path.insert(0, str(ROOT))

from aborot import measure, model, ringrun  # noqa: E402

REF_PERIOD = 10e-9
REF_EDGE = 300e-12
F_TARGET = 2.4e9
HOLD_CYCLES = 10
LOCK_COUNT = 8
PHASE_LIMIT = 20e-12

# The planned TDC step at tt; the ring's own figures are measured here.
TDC_STEP = 9.0e-12

# TIMELINE (reference cycles from t = 0, rising edges at k*T + T/2)
# Reset is released before the first edge, so the logic leaves its reset synchroniser after edge 1 and
# switches the ring on at edge 2 (25 ns). The sequencer judges the last four dir_sense samples of a wait
# of W cycles; behind its two-flop synchroniser they are the samples of edges W - 2 to W + 1, so the first
# comes W - 4 cycles after switch-on, and the divider is released at edge W + 4. The wait is the shorter
# of DIR_WAITS when the pre-run's arbiter settles ARBITER_MARGIN before the first judged sample of that
# wait, and the pre-run repeats at the longer wait otherwise (the arbiter settled 6.2 ns after switch-on
# in the CI run of the first loop at tt). The pre-run and the loop are identical up to the judgement but
# for the TDC and PFD, which the pre-run carries as pin loads.
RESET_RELEASE = 1e-9
DIR_WAITS = (5, 6)
ARBITER_MARGIN = 2.5e-9

# The tracking part ends a counted number of cycles after the first comparison, once the flag can have
# held over the 10 cycles that `locked` reads: the pull-in from a 6-step start to within the lock
# threshold of 2 steps, lock_count, three edges from an error to the flag, the hold, and the edge after
# the last one read. With the two-cycle latency the flag of this bench's loop at tt rose 22 cycles after
# the first comparison with the dither off (a run of 36 tracking cycles outside CI) and 21 with the TDC
# dither on (a run of 36, with a TDC whose zero sat 8 ps later), so the pull-in is 11 cycles and one
# more is kept as margin.
PULL_IN_CYCLES = 12
FLAG_LATENCY = 3
TRACK_CYCLES = PULL_IN_CYCLES + LOCK_COUNT + FLAG_LATENCY + HOLD_CYCLES + 1

# One step limit for the pre-run and the loop, so that the ring runs at the same frequency in both:
# ngspice's trapezoidal rule runs it about 1.3 MHz slower at 8 ps than at 5 ps. A limit of exactly 8 ps
# stalled ring runs one step short of a breakpoint (timestep too small), so it is held just under.
MAX_STEP = 7.9937e-12

# PRE-RUN
# The ring runs at a first fine code, the divider is released as in the loop, and the fine code steps
# once after the first compared edge. The settled frequency comes from the window before the step, the
# fine gain from the two windows.
#
# The fine preset is loaded one cycle before the release, in the pre-run as in the loop. The pre-run
# runs on the preset's side of 256, so that its fine gain is that of the codes the loop tracks: below
# 256 at 224, with its window from FINE_SETTLE after the load and a step to 255 that only raises bits,
# and from 256 with a step to 352 (bits 5 and 6) and its window from SETTLED_FROM. A first pre-run on
# the wrong side is followed by one on the other. The step comes a cycle after the first compared edge,
# so that the window after the load is long enough.
PRE_STOP = 145e-9
STEP_AFTER_WAIT = 6               # the fine step comes 1.5 ns after reference edge W + 6
FINE_LOW = (224, 31, "v(f0)")     # first code, step, a bit that changes only at the step
FINE_HIGH = (256, 96, "v(f6)")
FINE_FIRST = 256                  # mid-scale, the fine code before the load
STEP_SETTLE = 4e-9                # a rising step overshoots by 0.12 MHz for about 3 ns at ss
FINE_SETTLE = 14e-9               # at ss the ring is 0.25 MHz off 7 ns after the fall and 3 kHz off 14 ns after
SETTLED_FROM = 70e-9
PRESET_LIMIT = 0.2e6
STEADY_LIMIT = 50e3      # the two halves of a window may differ by under this
STEP_SETTLING = 0.03     # or, after the fine step, by under this part of the step

# COARSE CHOICE
# The first coarse code and fine side tried at each corner (schematic ring with its loads), and the
# planned coarse step that moves the next try. The code nearest 2.4 GHz is taken, which keeps the
# pre-run's fine correction under half a coarse step, so that the loop's divider counts from the DCO
# edge that the pre-run predicts; a code whose fine preset lies within FINE_MARGIN of a rail is passed
# over. At tt coarse 18 ran 2.3979 GHz at fine 224 in the pre-run with the low-Vt pairs, so its preset
# lies below 256.
FIRST_TRY = {"tt": (18, FINE_LOW)}
COARSE_STEP = 15e6
COARSE_TRIES = 3
FINE_MARGIN = 64
START_STEPS = 6.0
START_RANGE = (5.0, 8.0)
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


def control_block(stop, max_step, vectors, waves="waves.txt", klu=False):
    """Transient of `stop` seconds at steps of at most `max_step`; KLU for the transistor decks."""
    return "\n".join([
        ".option method=trap",
        ".options klu" if klu else "* Sparse 1.3",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(vectors),
        f"tran 1p {stop:.6e} 0 {max_step:.3e}",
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

    The enable is set at reset, so the ring switches on at 25 ns at coarse 16 and the direction wait is
    running when the writes arrive. The coarse preset comes first: once the control write has made the
    start manual, the sequencer follows the preset through the wait, so the ring runs in its band from
    45 ns. dir_wait then shortens the wait, and the last write lands on edge 8, before the load on edge
    W + 3 of the shortest wait."""
    return [
        (2, coarse),
        (0, CONTROL_MANUAL | (CONTROL_DITHER if dither else 0)),
        (11, dir_wait),
        (8, LOCK_COUNT),      # lock_count = 8 for the transistor run
        (3, fine),
        (4, fine),            # integrator integer part
        (7, norm),
    ]


# PRE-RUN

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
    run = Run(folder, header, netlist, vdd)
    if args.behavioural:
        return behavioural(run, args.swap_tdc)
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    transistor(run, args.coarse, args.pre_only, corner)
    print(measure.figure("sim_ns", run.simulated * 1e9))
    print(measure.figure("cpu_s", run.cpu + ringrun.cpu_self()))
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


PRE_VECTORS = ["v(ref_clk)", "v(div)", "v(div_rst_n)", "v(p000)", "v(p090)", "v(dir_sense)", "v(en)",
               "v(f8)", "v(f6)", "v(f0)"]


def pre_run(run, coarse, norm, side, dir_wait):
    """Pre-run at the fine code of `side`: settled frequency, fine gain, arbiter settling and start error.

    The harness's TDC reads zero error in every cycle and the dither is off, so the filter holds the
    presets.
    """
    first, probe, _ = side
    writes = register_writes(coarse, first, norm, dir_wait, dither=False)
    step_time = rising_edge_after(dir_wait + STEP_AFTER_WAIT) + 1.5e-9
    run.compile_harness(presets_vh(writes, fine_step_ps=step_time * 1e12, fine_step=probe), ("PRE_RUN",))
    text = f"Vref ref_source 0 PWL({reference_pwl(run.vdd, int(PRE_STOP / REF_PERIOD) + 1)})\n"
    text += control_block(PRE_STOP, MAX_STEP, PRE_VECTORS, "pre_waves.txt", klu=True)
    run.ngspice("loop_pre.sp", "loop_run.inc", text, "loop_pre.log")
    run.simulated += PRE_STOP
    data = measure.read_wrdata(run.folder / "pre_waves.txt", PRE_VECTORS)
    figures = pre_run_figures(data, run.vdd, side)
    figures["start_error"], figures["cycle"] = first_error(run, "loop_pre.sp", "pre_waves.txt")
    figures["dir_wait"] = dir_wait
    return figures


def judged_from(switch_on, dir_wait):
    """Time of the first dir_sense sample that a wait of `dir_wait` cycles judges."""
    return switch_on + (dir_wait - 4) * REF_PERIOD


def arbiter_in_time(pre):
    return pre["switch_on"] + pre["arbiter_settle"] <= judged_from(pre["switch_on"], pre["dir_wait"]) - ARBITER_MARGIN


def waited_pre_run(run, coarse, side, waits=DIR_WAITS):
    """Pre-run at the shortest wait of `waits` for which the arbiter settles in time; refused past the last."""
    for dir_wait in waits:
        pre = pre_run(run, coarse, 256, side, dir_wait)
        if arbiter_in_time(pre):
            return pre
    raise BenchError(f"the arbiter settles {pre['arbiter_settle'] * 1e9:.1f} ns after switch-on, too late "
                     f"for a wait of {waits[-1]}")


def pre_run_figures(data, vdd, side=FINE_LOW):
    """Ring, arbiter and release figures of the pre-run waves (everything but the start error)."""
    first, probe, step_bit = side
    t = data["time"]
    level = vdd / 2
    switch_on = measure.crossings(t, data["v(en)"], level)
    if switch_on.size != 1:
        raise BenchError(f"pre-run: the ring was switched on {switch_on.size} times")
    steps = measure.crossings(t, data[step_bit], level)
    if steps.size != 1:
        raise BenchError(f"pre-run: the fine code stepped {steps.size} times")
    release = measure.crossings(t, data["v(div_rst_n)"], level)
    if release.size != 1:
        raise BenchError(f"pre-run: the divider was released {release.size} times")
    # a load under 256 drops the MSB, and the window opens once the ring has settled from it
    loads = measure.crossings(t, data["v(f8)"], level, "fall")
    if loads.size != (1 if first < 256 else 0):
        raise BenchError(f"pre-run: the MSB fell {loads.size} times for a load of {first}")
    settled_from = loads[0] + FINE_SETTLE if loads.size else SETTLED_FROM
    p000 = measure.crossings(t, data["v(p000)"], level)
    p090 = measure.crossings(t, data["v(p090)"], level)
    settled = (p000 > settled_from) & (p000 < steps[0] - 0.3e-9)
    stepped = p000 > steps[0] + STEP_SETTLE
    f_settled = halves_steady(p000[settled])
    f_stepped = measure.fitted_frequency(p000[stepped])
    # The ring may still settle by a small part of the fine step in the stepped window (91 kHz of 7.2 MHz
    # at ss), which moves the fine gain by about half of that part; more means that something else moved.
    halves_steady(p000[stepped], max(STEADY_LIMIT, STEP_SETTLING * abs(f_stepped - f_settled)))
    direction = measure.wave_direction(p000[p000 > SETTLED_FROM], p090[p090 > SETTLED_FROM])
    sense = np.concatenate([measure.crossings(t, data["v(dir_sense)"], level, edge)
                            for edge in ("rise", "fall")])
    sense = sense[sense > switch_on[0]]
    return {
        "switch_on": float(switch_on[0]),
        "step_time": float(steps[0]),
        "release": float(release[0]),
        "fine_first": first,
        "f_settled": f_settled,
        "k_fine": (f_stepped - f_settled) / probe,
        "clockwise": int(direction == 1 and data["v(dir_sense)"][-1] < level),
        "arbiter_settle": float(sense.max() - switch_on[0]) if sense.size else 0.0,
        "release_margin": float(np.min(np.abs(p000 - release[0]))),
    }


def halves_steady(edges, limit=STEADY_LIMIT):
    """Frequency over the window, refused when its two halves differ by more than `limit`."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 6:
        raise BenchError(f"only {edges.size} ring edges in a pre-run window")
    half = edges.size // 2
    first, second = measure.fitted_frequency(edges[:half + 1]), measure.fitted_frequency(edges[half:])
    if abs(second - first) > limit:
        raise BenchError(f"ring not settled: {first / 1e9:.6f} then {second / 1e9:.6f} GHz in one window")
    return measure.fitted_frequency(edges)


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


def corner_pre_run(run, corner, coarse=None):
    """Pre-run at the coarse code nearest 2.4 GHz, on the side of 256 where the fine preset lies."""
    if corner not in FIRST_TRY:
        raise BenchError(f"no first coarse code for corner {corner}")
    first_coarse, side = FIRST_TRY[corner]
    coarse = first_coarse if coarse is None else coarse
    waits = DIR_WAITS
    tried = {}
    for _ in range(COARSE_TRIES):
        pre = waited_pre_run(run, coarse, side, waits)
        waits = tuple(wait for wait in DIR_WAITS if wait >= pre["dir_wait"])
        if pre["k_fine"] <= 0:
            raise BenchError(f"fine bank gives {pre['k_fine']:.3g} Hz a code: wrong sign or no effect")
        tried[coarse] = pre["f_settled"]
        following = next_coarse(coarse, pre["f_settled"], pre["k_fine"], fine_first=pre["fine_first"])
        if following is None:
            wanted = FINE_HIGH if fine_for(pre) >= 256 else FINE_LOW
            if wanted != side:
                pre = waited_pre_run(run, coarse, wanted, waits)
            return pre, coarse
        if following in tried:
            break
        coarse = following
    found = ", ".join(f"coarse {code}: {f / 1e9:.5f} GHz" for code, f in tried.items())
    raise BenchError(f"no coarse code holds 2.4 GHz inside its fine range (fine {side[0]} at {found})")


def fine_for(pre):
    """Fine code for 2.4 GHz on the line through the pre-run's code and its fine gain."""
    return pre["fine_first"] + int(round((F_TARGET - pre["f_settled"]) / pre["k_fine"]))


def fine_preset(pre):
    """Fine preset for 2.4 GHz on the pre-run's side of 256, its frequency change from the pre-run's
    code, and the preset's error."""
    first, k_fine = pre["fine_first"], pre["k_fine"]
    fine = fine_for(pre)
    if not 0 <= fine <= 511:
        raise BenchError(f"fine code {fine} needed for 2.4 GHz (f = {pre['f_settled'] / 1e9:.5f} GHz at {first})")
    # a preset just across 256 from the pre-run's side is held at the side's end
    fine = min(fine, 255) if first < 256 else max(fine, 256)
    delta_f = (fine - first) * k_fine
    return fine, delta_f, pre["f_settled"] + delta_f - F_TARGET


def start_after_correction(error, delta_f, frequency, first_edge, load):
    """Start error once the fine code loaded at `load` runs delta_f faster up to the first divided edge."""
    return error - delta_f / frequency * (first_edge - load)


def transistor(run, coarse_choice, pre_only=False, corner="tt"):
    # PRE-RUN
    pre, coarse = corner_pre_run(run, corner, coarse_choice)
    print(measure.figure("coarse", coarse))
    k_fine = pre["k_fine"]
    fine, delta_f, preset_error = fine_preset(pre)
    gain = k_fine * REF_PERIOD / (F_TARGET * TDC_STEP)
    norm = int(round(256 * 0.035 / gain))
    first_edge = rising_edge_after(pre["cycle"]) + pre["start_error"]
    load = pre["release"] - REF_PERIOD
    start = start_after_correction(pre["start_error"], delta_f, F_TARGET, first_edge, load)
    print(measure.figure("pre_fine", pre["fine_first"]))
    print(measure.figure("ring_f_ghz", pre["f_settled"] / 1e9))
    print(measure.figure("fine_step_khz", k_fine / 1e3))
    print(measure.figure("fine_preset", fine))
    print(measure.figure("preset_error_mhz", preset_error / 1e6))
    print(measure.figure("arbiter_settle_ns", pre["arbiter_settle"] * 1e9))
    print(measure.figure("dir_wait", pre["dir_wait"]))
    print(measure.figure("release_margin_ps", pre["release_margin"] * 1e12))
    print(measure.figure("pre_start_error_ps", pre["start_error"] * 1e12))

    # REFUSALS
    if not pre["clockwise"]:
        raise BenchError("pre-run: the ring did not run clockwise with dir = 0, or the arbiter read it wrong")
    if not arbiter_in_time(pre):
        raise BenchError(f"the arbiter settles {pre['arbiter_settle'] * 1e9:.1f} ns after switch-on, too late "
                         f"for a wait of {pre['dir_wait']}")
    if abs(preset_error) > PRESET_LIMIT:
        raise BenchError(f"preset {preset_error / 1e6:.3f} MHz off 2.4 GHz")
    if pre["release_margin"] < RELEASE_MARGIN + abs(delta_f) / F_TARGET * REF_PERIOD:
        raise BenchError(f"a DCO edge lies {pre['release_margin'] * 1e12:.1f} ps from the divider release")
    if first_edge > pre["step_time"] - 0.5e-9:
        raise BenchError("pre-run: the fine code stepped before the first divided edge")
    if pre_only:
        return None

    # LOOP
    writes = register_writes(coarse, fine, norm, pre["dir_wait"])
    run.compile_harness(presets_vh(writes), ())
    cycles = pre["cycle"] + TRACK_CYCLES
    shift = START_STEPS * TDC_STEP - start
    vectors = LOOP_VECTORS + FINE_VECTORS
    text = f"Vref ref_source 0 PWL({reference_pwl(run.vdd, cycles, pre['cycle'], shift)})\n"
    text += control_block(cycles * REF_PERIOD, MAX_STEP, vectors, "waves.txt", klu=True)
    run.ngspice("loop.sp", "loop_run.inc", text, "loop.log")
    run.simulated += cycles * REF_PERIOD
    locked = loop_figures(run, vectors, pre["cycle"])

    # MODEL ON THE SAME START
    # The loop's figures are out already; a start the model cannot take leaves step_error_pct unprinted,
    # which fails its own row only.
    try:
        data = measure.read_wrdata(run.folder / "waves.txt", vectors)
        start = measured_start(data, run.vdd, pre["cycle"] - 1, k_fine, fine, norm)
        print(measure.figure("model_tdc_step_ps", start.tdc_step * 1e12))
        print(measure.figure("model_tdc_offset_ps", start.tdc_offset * 1e12))
        print(measure.figure("step_error_pct", model.agreement_pct(model_errors(start), start.errors)))
        for name, value in run_checks(data, start, run.vdd).items():
            print(measure.figure(name, value))
    except (BenchError, measure.MeasureError, ValueError) as error:
        print(f"loop bench: no model agreement: {error}", file=sys.stderr)
    return locked


LOOP_VECTORS = ["v(ref_clk)", "v(div)", "v(locked)", "v(p000)", "v(p090)", "i(vsupply)",
                "v(k5)", "v(k4)", "v(k3)", "v(k2)", "v(k1)", "v(k0)", "v(lol)", "v(en)", "v(div_rst_n)"]
FINE_VECTORS = [f"v(f{bit})" for bit in range(8, -1, -1)]


def loop_figures(run, vectors, cycle):
    """Figures of a transistor loop run from its waves.txt; `cycle` is the first compared cycle of the pre-run."""
    data, ref, div, phase_error, held, times, errors = settle_figures(run, "waves.txt", vectors)
    t = data["time"]
    last = ref[-HOLD_CYCLES - 1:]
    power = measure.average_power(t, data["i(vsupply)"], run.vdd, last[0], last[-1])
    p000 = measure.crossings(t, data["v(p000)"], run.vdd / 2)
    p090 = measure.crossings(t, data["v(p090)"], run.vdd / 2)
    window = (p000 > last[0]) & (p000 < last[-1])
    clockwise = int(measure.wave_direction(p000[window], p090[(p090 > last[0]) & (p090 < last[-1])]) == 1)
    locked = int(held and clockwise and phase_error < PHASE_LIMIT)

    # The presets hold from the load, a cycle before the release, until the first update four cycles after it;
    # the window opens once the ring has settled from the load.
    release = measure.crossings(t, data["v(div_rst_n)"], run.vdd / 2)
    if release.size != 1:
        raise BenchError(f"loop: the divider was released {release.size} times")
    preset = (p000 > release[0] - REF_PERIOD + FINE_SETTLE) & (p000 < release[0] + 3 * REF_PERIOD - 1e-9)
    preset_error = measure.fitted_frequency(p000[preset]) - F_TARGET
    start_error, start_time = first_compared_error(times, errors, release[0])
    shift = round((start_time - rising_edge_after(cycle)) / REF_PERIOD)
    steps = start_error / TDC_STEP
    print(measure.figure("loop_preset_error_mhz", preset_error / 1e6))
    print(measure.figure("release_cycle_shift", shift))
    print(measure.figure("start_error_steps", steps))
    print(measure.figure("phase_error_ps", phase_error * 1e12))
    print(measure.figure("lock_held", int(held)))
    print(measure.figure("clockwise", clockwise))
    print(measure.figure("power_mw", power * 1e3))
    flag = measure.crossings(t, data["v(locked)"], run.vdd / 2)
    if flag.size:
        print(measure.figure("flag_cycles_after_first_comparison", round((flag[0] - start_time) / REF_PERIOD)))
    np.savetxt(run.folder / "phase_errors.txt", np.column_stack([times, errors]), header="t_ref error")

    # A run that did not start as planned is refused rather than judged.
    if shift != 0:
        raise BenchError(f"the loop released the divider {shift} cycles after the pre-run")
    if not START_RANGE[0] <= steps <= START_RANGE[1]:
        raise BenchError(f"the loop started {steps:.2f} steps off, outside 5 to 8")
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
