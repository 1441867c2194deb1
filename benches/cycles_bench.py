import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT, ROOT / "benches"):
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))

import loop_bench  # noqa: E402
from aborot import measure, model, ringrun  # noqa: E402
from loop_bench import BenchError  # noqa: E402

REF_PERIOD = loop_bench.REF_PERIOD
F_TARGET = loop_bench.F_TARGET
TDC_STEP = loop_bench.TDC_STEP

# TIMELINE
# The quick start of the loop bench: the divider's first edge is compared on edge 10, in lock; the reference
# steps on edge 11 and the run ends just after edge 20, the tenth compared edge after the step.
STEP_EDGE = 11
LAST_EDGE = 20

# The phase step moves the fine code away from 256, so that the loop tracks on the side of the carry where
# the ring run measured its gain: a preset under 256 gets a reference 10 steps late, which slows the DCO.
PHASE_STEP = 10 * TDC_STEP
START_TOLERANCE = TDC_STEP       # the first compared edge lies within this of zero: started in lock
STEP_TOLERANCE = 2e-12           # measured reference step at ref_clk against the planned one
PRESET_LIMIT = loop_bench.PRESET_LIMIT
COUNT = 24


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
    release, ref = loop_bench.release_and_reference(t, data, vdd, "loop")
    div = measure.crossings(t, data["v(div)"], vdd / 2)
    p000 = measure.crossings(t, data["v(p000)"], vdd / 2)
    p090 = measure.crossings(t, data["v(p090)"], vdd / 2)
    clockwise = int(measure.wave_direction(p000[p000 > release], p090[p090 > release]) == 1)
    counts = divided_counts(p000, div[div > release])
    steps = {1: float(ref[2] - ref[1] - REF_PERIOD)} if ref.size > 2 else {}
    start = loop_bench.measured_start(data, vdd, loop_bench.RELEASE_EDGE, k_fine, fine, norm, tuple(steps.items()),
                                      release - loop_bench.logic_edge(loop_bench.LOAD_EDGE) - loop_bench.OUTPUT_PATH,
                                      loop_bench.COMPARED_TAIL)
    times = ref[1:1 + start.errors.size]
    fines = loop_bench.code_values(t, [data[f"v(f{bit})"] for bit in range(8, -1, -1)], times + 2e-9, vdd)
    sign = loop_bench.step_sign(fine)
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
        print(measure.figure("cpu_s", ring.cpu + (run.cpu if run else 0.0) + ringrun.cpu_self()))
    return 0


def cycles(ring, corner, args):
    # RING RUN
    figures, coarse = loop_bench.corner_ring(ring, corner, args.coarse)
    k_fine = figures["k_fine"]
    fine, _, preset_error = loop_bench.fine_preset(figures)
    norm = loop_bench.loop_norm(k_fine)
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
    pre = loop_bench.pre_run(run, coarse, fine, norm)
    print(measure.figure("switch_on_ns", pre["switch_on"] * 1e9))
    print(measure.figure("pre_preset_error_mhz", (pre["frequency"] - F_TARGET) / 1e6))
    print(measure.figure("arbiter_settle_ns", pre["arbiter_settle"] * 1e9))
    print(measure.figure("release_margin_ps", pre["release_margin"] * 1e12))
    print(measure.figure("pre_start_error_ps", pre["start_error"] * 1e12))
    loop_bench.pre_refusals(pre)
    if args.pre_only:
        return None

    # LOOP
    shifts = {loop_bench.START_EDGE: -pre["start_error"],
              STEP_EDGE: -pre["start_error"] + loop_bench.step_sign(fine) * PHASE_STEP}
    data = loop_bench.whole_loop(run, coarse, fine, norm, shifts, LAST_EDGE, corner)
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
