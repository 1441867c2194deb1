import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT, ROOT / "benches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import dco_bench  # noqa: E402
import loop_bench  # noqa: E402
import tdc_loop  # noqa: E402
from aborot import measure, model, ringrun  # noqa: E402
from loop_bench import BenchError  # noqa: E402

REF_PERIOD = loop_bench.REF_PERIOD
F_TARGET = loop_bench.F_TARGET
TDC_STEP = loop_bench.TDC_STEP
MAX_STEP = loop_bench.MAX_STEP

# RING RUN
# The ring alone with its loads, at the loop's step and at trtol = 1, which ngspice sets for the loop deck
# because of its XSPICE devices: at the default, coarse 18 and fine 224 ran 2.39575 GHz at tt against
# 2.39791 GHz in the loop bench's pre-run and in this run at trtol = 1. The ring switches on at the
# corner's coarse code and a first fine code on the preset's side of 256, and the fine code steps once;
# each window opens once the ring has settled, 12 ns after switch-on and 4 ns after the step.
RING_ON = 1e-9
RING_RELEASE = 3e-9
RING_CHANGE = 20e-9
RING_WINDOWS = ((13e-9, 20e-9), (24e-9, 30e-9))
RING_STOP = 30e-9
RING_VECTORS = ["v(xring.a0)", "v(xring.b0)", "v(p000)", "v(p090)"]
RING_TRTOL = 1
RING_SETTLED_SHARE = 0.02

# The first coarse code and fine side at each corner, from this bench's ring runs; a run whose preset lies
# on the other side of 256 is followed by one on that side, and a code whose preset lies within FINE_MARGIN
# of a rail moves by the planned coarse step.
FIRST_TRY = {"tt": (18, loop_bench.FINE_LOW), "ss": (19, loop_bench.FINE_HIGH), "ff": (17, loop_bench.FINE_HIGH)}
COARSE_TRIES = 3
FINE_MARGIN = loop_bench.FINE_MARGIN


def ring_include(vdd, coarse, side, waves="ring_waves.txt"):
    first, step, _ = side
    edge = dco_bench.SOURCE_EDGE
    lines = [f"Ven en_source 0 {ringrun.pwl([(0.0, 0.0), (RING_ON, vdd)], edge)}",
             "Vdir dir_source 0 0",
             f"Vrelease release_source 0 {ringrun.pwl([(0.0, 0.0), (RING_RELEASE, vdd)], edge)}"]
    lines += dco_bench.code_sources("c_source", [(0.0, coarse)], dco_bench.COARSE_BITS, vdd)
    lines += dco_bench.code_sources("f_source", [(0.0, first), (RING_CHANGE, first + step)], dco_bench.FINE_BITS,
                                    vdd)
    lines += ringrun.control_block(RING_STOP, MAX_STEP, RING_VECTORS, waves, trtol=RING_TRTOL)
    return "\n".join(lines)


def ring_figures(data, vdd, side):
    """Frequency at the side's first code and the fine gain from the two windows of a ring run."""
    first, step, _ = side
    edges = dco_bench.edges_from(data, vdd)
    try:
        gain = tdc_loop.fine_gain(edges, RING_WINDOWS, (first, first + step), RING_SETTLED_SHARE)
        frequency, _ = dco_bench.settled_frequency(edges, RING_WINDOWS[0], np.inf)
    except (tdc_loop.LoopError, dco_bench.BenchError) as error:
        raise BenchError(f"ring run: {error}") from error
    return {"fine_first": first, "f_settled": frequency, "k_fine": gain}


def ring_run(ring, coarse, side):
    waves = ring.run(f"ring_c{coarse}_f{side[0]}", ring_include(ring.vdd, coarse, side,
                                                                f"ring_c{coarse}_f{side[0]}_waves.txt"), RING_STOP)
    return ring_figures(measure.read_wrdata(waves, RING_VECTORS), ring.vdd, side)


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
        fine = loop_bench.fine_for(figures)
        wanted = loop_bench.FINE_HIGH if fine >= 256 else loop_bench.FINE_LOW
        if FINE_MARGIN <= fine <= 511 - FINE_MARGIN:
            if wanted == side:
                return figures, coarse
            side = wanted
        else:
            coarse = loop_bench.next_coarse(coarse, figures["f_settled"], figures["k_fine"],
                                            fine_first=figures["fine_first"])
    found = ", ".join(f"coarse {code}: {f / 1e9:.5f} GHz" for code, f in tried.items())
    raise BenchError(f"no coarse code holds 2.4 GHz on its fine side within {COARSE_TRIES} ring runs ({found})")


# TIMELINE
# The harness gives the logic its first nine edges itself (QUICK_START): reset leaves the synchroniser on
# edges 0 and 1, the ring switches on at edge 2, and the bench's seven writes land on edges 2 to 8 as in
# the loop bench. With a direction wait of 5 the sequencer judges the dir_sense samples of edges 3 to 6,
# which come 8 ns after switch-on (the arbiter settled 3.2 ns after it at tt and 4.7 ns at ss in this
# bench's pre-runs), loads the presets on edge 8 and releases the divider on edge 9, the deck's first
# reference edge. Edge 10 compares the divider's first edge, in lock; the reference steps on edge 11 and
# the run ends just after edge 20, the tenth compared edge after the step.
PREAMBLE_PS = (1500.0, 2000.0, 2500.0, 11000.0, 11500.0, 12000.0, 12500.0, 13000.0, 13500.0)
PREAMBLE_HIGH_PS = 200.0
DIR_WAIT = 5
JUDGED_EDGE = 3
LOAD_EDGE = 8
RELEASE_EDGE = 9
START_EDGE = 10
STEP_EDGE = 11
LAST_EDGE = 20
FIRST_REFERENCE = 16e-9          # start of the rise of the deck's first reference edge, edge 9
OUTPUT_PATH = 345e-12            # logic edge to a control pin: output delay, cosim delay, half the bridge edge
ARBITER_MARGIN = loop_bench.ARBITER_MARGIN
RELEASE_MARGIN = loop_bench.RELEASE_MARGIN
PRE_STOP_AFTER = 1.5e-9          # the pre-run ends this long after the rise of edge 10
PRE_SETTLE = 7e-9                # from the load to the pre-run's frequency window
RUN_TAIL = 0.4e-9                # the loop ends this long after the rise of its last edge
COMPARED_TAIL = 0.2e-9           # and compares each reference edge at least this long before its end

# The phase step moves the fine code away from 256, so that the loop tracks on the side of the carry where
# the ring run measured its gain: a preset under 256 gets a reference 10 steps late, which slows the DCO.
PHASE_STEP = 10 * TDC_STEP
START_TOLERANCE = TDC_STEP       # the first compared edge lies within this of zero: started in lock
STEP_TOLERANCE = 2e-12           # measured reference step at ref_clk against the planned one
PRESET_LIMIT = loop_bench.PRESET_LIMIT
COUNT = 24


def edge_time(edge):
    """Start of the rise of a reference edge at the source, before any shift."""
    return FIRST_REFERENCE + (edge - RELEASE_EDGE) * REF_PERIOD


def logic_edge(edge):
    """Time of logic edge `edge` in the preamble."""
    return PREAMBLE_PS[edge] * 1e-12


def reference_pwl(vdd, last_edge, shifts=None):
    """LVCMOS reference from edge 9 to `last_edge`; `shifts` maps an edge to seconds earlier from there on."""
    shifts = shifts or {}
    points = [(0.0, 0.0)]
    shift = 0.0
    for edge in range(RELEASE_EDGE, last_edge + 1):
        shift = shifts.get(edge, shift)
        rise = edge_time(edge) - shift
        fall = edge_time(edge) + REF_PERIOD / 2
        points += [(rise, 0.0), (rise + loop_bench.REF_EDGE, vdd), (fall, vdd), (fall + loop_bench.REF_EDGE, 0.0)]
    if any(later <= earlier for (earlier, _), (later, _) in zip(points, points[1:])):
        raise BenchError("reference edges overlap")
    return " ".join(f"{t:.6e} {v:g}" for t, v in points)


def presets(writes):
    lines = [loop_bench.presets_vh(writes),
             f"localparam int PREAMBLE_EDGES = {len(PREAMBLE_PS)};",
             f"localparam real PREAMBLE_HIGH_PS = {PREAMBLE_HIGH_PS};",
             "function automatic real preamble_edge_ps(input int index);",
             "    case (index)"]
    lines += [f"        {i}: preamble_edge_ps = {time};" for i, time in enumerate(PREAMBLE_PS)]
    lines += ["        default: preamble_edge_ps = 0.0;", "    endcase", "endfunction", ""]
    return "\n".join(lines)


def step_sign(fine):
    """+1 when the reference steps early (error positive, the fine code rises), -1 when it steps late."""
    return 1 if fine >= 256 else -1


# PRE-RUN
# The loop's start up to its first compared edge, in the loop bench's pre-run deck: ring, divider and
# reference buffer under the logic at the presets, with the TDC and PFD as pin loads. It gives the error of
# the divider's first edge, which the loop's reference then cancels.
PRE_VECTORS = ["v(ref_clk)", "v(div)", "v(div_rst_n)", "v(p000)", "v(p090)", "v(dir_sense)", "v(en)"]


def pre_run(run, coarse, fine, norm):
    writes = loop_bench.register_writes(coarse, fine, norm, DIR_WAIT, dither=False)
    run.compile_harness(presets(writes), ("PRE_RUN", "QUICK_START"))
    stop = edge_time(START_EDGE) + PRE_STOP_AFTER
    text = f"Vref ref_source 0 PWL({reference_pwl(run.vdd, START_EDGE)})\n"
    text += loop_bench.control_block(stop, MAX_STEP, PRE_VECTORS, "pre_waves.txt", klu=True)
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


# LOOP

LOOP_VECTORS = loop_bench.LOOP_VECTORS + [f"v(f{bit})" for bit in range(8, -1, -1)]


def loop_run(run, coarse, fine, norm, start_error):
    """The loop deck from the same start, the reference placed to cancel the start error and stepped."""
    writes = loop_bench.register_writes(coarse, fine, norm, DIR_WAIT)
    run.compile_harness(presets(writes), ("QUICK_START",))
    shifts = {START_EDGE: -start_error, STEP_EDGE: -start_error + step_sign(fine) * PHASE_STEP}
    stop = edge_time(LAST_EDGE) - shifts[STEP_EDGE] + RUN_TAIL
    text = f"Vref ref_source 0 PWL({reference_pwl(run.vdd, LAST_EDGE, shifts)})\n"
    text += loop_bench.control_block(stop, MAX_STEP, LOOP_VECTORS, "waves.txt", klu=True)
    run.ngspice("loop.sp", "loop_run.inc", text, "loop.log")
    run.simulated += stop
    return measure.read_wrdata(run.folder / "waves.txt", LOOP_VECTORS)


def divided_counts(p000, div):
    """DCO edges in each divided period: rises of p000 from one divided edge up to the next."""
    div = np.asarray(div, dtype=float)
    if div.size < 2:
        raise BenchError("fewer than two divided edges")
    return np.array([np.count_nonzero((p000 >= first) & (p000 < second)) for first, second in zip(div, div[1:])])


def worst_count(counts, target=COUNT):
    """The count furthest from the target, the first of equals."""
    counts = np.asarray(counts)
    if counts.size == 0:
        raise BenchError("no divided period")
    return int(counts[np.argmax(np.abs(counts - target))])


def correction_ok(errors, fines, preset, step_index, tolerance=TDC_STEP):
    """1 when, after the step, the fine code moves against it and the measured error shrinks.

    `errors` are the compared errors, `fines` the fine code in force after each compared edge, and
    `step_index` the first compared edge after the step. The step makes the error e; the DCO must speed up
    for a late divided edge (e > 0), so the fine code must rise, and the last error must be smaller in size
    than e by `tolerance`.
    """
    errors = np.asarray(errors, dtype=float)
    fines = np.asarray(fines, dtype=float)
    if errors.size != fines.size or errors.size < step_index + 3:
        raise BenchError("too few compared edges after the step to judge the correction")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(fines))):
        raise BenchError("an error or fine code is not a number")
    stepped = errors[step_index]
    moved = fines[step_index:] - preset
    against = np.sign(stepped) * moved.max() if stepped > 0 else -moved.min()
    shrinks = abs(errors[-1]) < abs(stepped) - tolerance
    return int(against >= 1 and shrinks and stepped != 0)


def loop_figures(data, vdd, fine, k_fine, norm):
    """count, correction_ok, step_error_pct and the start checks of the loop's waves."""
    t = data["time"]
    release, ref = release_and_reference(t, data, vdd, "loop")
    div = measure.crossings(t, data["v(div)"], vdd / 2)
    p000 = measure.crossings(t, data["v(p000)"], vdd / 2)
    p090 = measure.crossings(t, data["v(p090)"], vdd / 2)
    clockwise = int(measure.wave_direction(p000[p000 > release], p090[p090 > release]) == 1)
    counts = divided_counts(p000, div[div > release])
    steps = {1: float(ref[2] - ref[1] - REF_PERIOD)} if ref.size > 2 else {}
    start = loop_bench.measured_start(data, vdd, RELEASE_EDGE, k_fine, fine, norm, tuple(steps.items()),
                                      release - logic_edge(LOAD_EDGE) - OUTPUT_PATH, COMPARED_TAIL)
    times = ref[1:1 + start.errors.size]
    fines = loop_bench.code_values(t, [data[f"v(f{bit})"] for bit in range(8, -1, -1)], times + 2e-9, vdd)
    sign = step_sign(fine)
    return {
        "clockwise": clockwise,
        "counts": counts,
        "start": start,
        "reference_step": steps.get(1, np.nan),
        "fines": fines,
        "correction_ok": correction_ok(start.errors, fines, fine, 1),
        "expected_step": -sign * PHASE_STEP,
    }


# MAIN

def parse(argv):
    parser = argparse.ArgumentParser(description="ten transistor reference cycles after a phase step, and the model")
    parser.add_argument("--folder", default=None, help="run folder when signoff does not give one")
    parser.add_argument("--coarse", type=int, default=None, help="first coarse code to try")
    parser.add_argument("--ring-only", action="store_true", help="stop after the ring run")
    parser.add_argument("--pre-only", action="store_true", help="stop after the pre-run and its checks")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(argv if argv is not None else sys.argv[1:])
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    folder = os.environ.get("SIGNOFF_DIR") or args.folder or str(ROOT / "build" / "cycles")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    ring = ringrun.RingRun(folder, header, netlist, vdd)
    try:
        cycles(ring, corner, args)
    finally:
        run = getattr(ring, "loop_run", None)
        print(measure.figure("sim_ns", (ring.simulated + (run.simulated if run else 0.0)) * 1e9))
        print(measure.figure("cpu_s", ringrun.cpu_self() + tdc_loop.children_cpu()))
    return 0


def cycles(ring, corner, args):
    # RING RUN
    figures, coarse = corner_ring(ring, corner, args.coarse)
    k_fine = figures["k_fine"]
    fine, _, preset_error = loop_bench.fine_preset(figures)
    gain = k_fine * REF_PERIOD / (F_TARGET * TDC_STEP)
    norm = int(round(256 * tdc_loop.NOMINAL_GAIN / gain))
    print(measure.figure("coarse", coarse))
    print(measure.figure("ring_f_ghz", figures["f_settled"] / 1e9))
    print(measure.figure("fine_step_khz", k_fine / 1e3))
    print(measure.figure("fine_preset", fine))
    print(measure.figure("ring_preset_error_mhz", preset_error / 1e6))
    print(measure.figure("norm", norm))
    if abs(preset_error) > PRESET_LIMIT:
        raise BenchError(f"preset {preset_error / 1e6:.3f} MHz off 2.4 GHz")
    if args.ring_only:
        return None

    # PRE-RUN
    run = loop_bench.Run(ring.folder, ring.folder / "header.spice", ring.folder / "cells.spice", ring.vdd)
    ring.loop_run = run
    pre = pre_run(run, coarse, fine, norm)
    print(measure.figure("switch_on_ns", pre["switch_on"] * 1e9))
    print(measure.figure("pre_preset_error_mhz", (pre["frequency"] - F_TARGET) / 1e6))
    print(measure.figure("arbiter_settle_ns", pre["arbiter_settle"] * 1e9))
    print(measure.figure("release_margin_ps", pre["release_margin"] * 1e12))
    print(measure.figure("pre_start_error_ps", pre["start_error"] * 1e12))
    pre_refusals(pre)
    if args.pre_only:
        return None

    # LOOP
    data = loop_run(run, coarse, fine, norm, pre["start_error"])
    result = loop_figures(data, ring.vdd, fine, k_fine, norm)
    start = result["start"]
    print(measure.figure("loop_preset_error_mhz", (start.f_preset - F_TARGET) / 1e6))
    print(measure.figure("start_error_ps", start.errors[0] * 1e12))
    print(measure.figure("reference_step_ps", result["reference_step"] * 1e12))
    print(measure.figure("stepped_error_ps", start.errors[1] * 1e12))
    print(measure.figure("last_error_ps", start.errors[-1] * 1e12))
    print(measure.figure("fine_after_step_min", int(result["fines"][1:].min())))
    print(measure.figure("fine_after_step_max", int(result["fines"][1:].max())))
    print(measure.figure("model_tdc_step_ps", start.tdc_step * 1e12))
    print(measure.figure("model_tdc_offset_ps", start.tdc_offset * 1e12))
    np.savetxt(run.folder / "phase_errors.txt", np.column_stack([start.errors, start.codes, result["fines"]]),
               header="error code fine")

    # A run that did not start as planned is refused rather than judged.
    if not result["clockwise"]:
        raise BenchError("the loop's ring did not run clockwise")
    if abs(start.errors[0]) > START_TOLERANCE:
        raise BenchError(f"the loop started {start.errors[0] * 1e12:.1f} ps off, not in lock")
    if abs(start.f_preset - F_TARGET) > PRESET_LIMIT:
        raise BenchError(f"the loop's preset ran {(start.f_preset - F_TARGET) / 1e6:.3f} MHz off 2.4 GHz")
    if not abs(result["reference_step"] - result["expected_step"]) <= STEP_TOLERANCE:
        raise BenchError(f"the reference stepped {result['reference_step'] * 1e12:.1f} ps at ref_clk, "
                         f"not {result['expected_step'] * 1e12:.1f} ps")

    print(measure.figure("count", worst_count(result["counts"])))
    print(measure.figure("correction_ok", result["correction_ok"]))
    model_errors = loop_bench.model_errors(start)
    print(measure.figure("step_error_pct", model.agreement_pct(model_errors, start.errors)))
    return result


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, measure.MeasureError, ringrun.RunError) as error:
        print(f"cycles bench: {error}", file=sys.stderr)
        sys.exit(1)
