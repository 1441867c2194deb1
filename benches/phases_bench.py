import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from aborot import measure, ringrun  # noqa: E402
from aborot.measure import MeasureError  # noqa: E402
from aborot.ringrun import RunError  # noqa: E402

PHASES = ["p000", "p045", "p090", "p135", "p180", "p225", "p270", "p315"]
FINE = 256

# STARTS (coarse code, dir); dir = 0 runs clockwise
STARTS = [(0, 0), (0, 1), (16, 0), (16, 1), (31, 0), (31, 1)]

# TIMELINE
# ON_TIME covers the slowest start and the window after it: in the CI runs the latest start-up was 10.1 ns
# (ss, coarse 0) and the latest arbiter settling 8.2 ns (ss -40 C), so the window of 14 to 20 ns opens
# 3.9 ns after it. The divider is released RELEASE_AFTER switch-on, as the sequencer does after its
# direction wait, and reset again with the switch-off.
FIRST_ON = 1e-9
ON_TIME = 20e-9
OFF_TIME = 11e-9
RELEASE_AFTER = 12e-9
WINDOW = 6e-9                   # the last 6 ns of each start, 12 to 16 periods

# A largest step of exactly 8 ps stalled ngspice one step short of a breakpoint (timestep too small at a
# switch-off and at the stop time), so the ring benches hold the step just under it.
MAX_STEP = 7.9937e-12
METHOD = "trap"

# A wave counts as a 45-degree wave in one direction when every phase sits within T/16 of its place, and as
# settled when its period is within PERIOD_TOLERANCE of the window's.
PLACE_TOLERANCE = 1 / 16
PERIOD_TOLERANCE = 0.01


def start_times(starts=STARTS, first_on=FIRST_ON, on_time=ON_TIME, off_time=OFF_TIME):
    """Switch-on time of each start."""
    return [first_on + index * (on_time + off_time) for index in range(len(starts))]


def run_stop(starts=STARTS):
    return start_times(starts)[-1] + ON_TIME


def start_name(coarse, direction):
    return f"c{coarse}_{'ccw' if direction else 'cw'}"


# STIMULUS

def run_include(vdd, vectors, waves, starts=STARTS, max_step=MAX_STEP):
    """Sources of the six starts, the arbiter's first state and the control block."""
    ons = start_times(starts)
    en = [(0.0, 0.0)]
    release = [(0.0, 0.0)]
    direction = [(0.0, vdd * starts[0][1])]
    coarse = [(0.0, starts[0][0])]
    for index, ((code, sense), on) in enumerate(zip(starts, ons)):
        en += [(on, vdd), (on + ON_TIME, 0.0)]
        release += [(on + RELEASE_AFTER, vdd), (on + ON_TIME, 0.0)]
        if index:
            change = on - OFF_TIME / 2
            direction.append((change, vdd * sense))
            coarse.append((change, code))
    lines = [f"Ven en_source 0 {ringrun.pwl(en)}",
             f"Vdir dir_source 0 {ringrun.pwl(direction)}",
             f"Vrelease release_source 0 {ringrun.pwl(release)}"]
    lines += ringrun.code_sources("c_source", coarse, 5, vdd)
    lines += ringrun.code_sources("f_source", [(0.0, FINE)], 9, vdd)
    # The holding latch and the grant nodes start on the reading of the other direction; with the phases
    # resting high the arbiter would otherwise grant one side before switch-on and the latch would follow.
    low = 0.0 if 1 - starts[0][1] else vdd
    nodes = {"g000": vdd - low, "g090": low, "cw_held": low, "ccw_held": vdd - low}
    lines.append(".ic " + " ".join(f"v(xring.xarbiter.{node})={level:g}" for node, level in nodes.items()))
    lines += ringrun.control_block(run_stop(starts), max_step, vectors, waves, METHOD)
    return "\n".join(lines)


# MEASUREMENTS

def edges_in(edges, window):
    edges = np.asarray(edges, dtype=float)
    return edges[(edges >= window[0]) & (edges <= window[1])]


def period_lags(rises, reference, names=PHASES):
    """For each whole period of the reference edges, the lag of every phase's one rising edge in it as a
    share of that period; None where a phase has no single edge in the period."""
    rows = []
    for start, stop in zip(reference[:-1], reference[1:]):
        period = stop - start
        row = {}
        for name in names:
            edges = np.asarray(rises[name], dtype=float)
            inside = edges[(edges >= start) & (edges < stop)]
            row[name] = (inside[0] - start) / period if inside.size == 1 else None
        rows.append(row)
    return rows


def phase_lags(rises, window, names=PHASES):
    """Mean delay of each phase's rising edge after p000's, as a share of the period, and the mean period.

    Every p000 period in the window must hold exactly one rising edge of every other phase.
    """
    for name in names:
        if name not in rises:
            raise MeasureError(f"{name} has no edges")
    reference = edges_in(rises[names[0]], window)
    if reference.size < 4:
        raise MeasureError(f"{names[0]}: {reference.size} rising edges in the window, at least 4 needed")
    periods = np.diff(reference)
    if periods.min() < 0.7 * np.median(periods) or periods.max() > 1.3 * np.median(periods):
        raise MeasureError(f"{names[0]}: irregular periods in the window")
    lags = {}
    for row in period_lags(rises, reference, names):
        for name, lag in row.items():
            if lag is None:
                raise MeasureError(f"{name}: not one rising edge in a {names[0]} period")
            lags.setdefault(name, []).append(lag)
    return {name: float(np.mean(values)) for name, values in lags.items()}, float(np.mean(periods))


def expected_lags(direction, names=PHASES):
    """Places of the phases as shares of the period, for a wave of 45 degrees a tap (1 clockwise, -1 counter)."""
    count = len(names)
    if direction == 1:
        return {name: index / count for index, name in enumerate(names)}
    if direction == -1:
        return {name: ((count - index) % count) / count for index, name in enumerate(names)}
    raise ValueError("direction is 1 or -1")


def circular_distance(a, b):
    d = abs(a - b) % 1.0
    return min(d, 1.0 - d)


def in_place(lags, direction, names=PHASES):
    places = expected_lags(direction, names)
    return all(lags[name] is not None and circular_distance(lags[name], places[name]) < PLACE_TOLERANCE
               for name in names)


def wave_direction(lags, names=PHASES):
    """1 for a clockwise 45-degree wave, -1 for counter-clockwise, 0 for anything else."""
    for direction in (1, -1):
        if in_place(lags, direction, names):
            return direction
    return 0


def running_order(direction, names=PHASES):
    if direction == 1:
        return list(names)
    if direction == -1:
        return [names[0]] + list(reversed(names[1:]))
    raise ValueError("direction is 1 or -1")


def spacing_errors(lags, period, direction, names=PHASES):
    """Each spacing from one phase to the next in running order, less T/8, in seconds."""
    order = running_order(direction, names)
    shares = [lags[name] for name in order] + [1.0]
    return np.diff(shares) * period - period / len(names)


def duty_cycles(rises, falls, window, names=PHASES):
    """Mean high time over the period of each phase, every period in the window whole."""
    duties = {}
    for name in names:
        if name not in rises or name not in falls:
            raise MeasureError(f"{name} has no edges")
        up = edges_in(rises[name], window)
        down = np.asarray(falls[name], dtype=float)
        if up.size < 3:
            raise MeasureError(f"{name}: {up.size} rising edges in the window, at least 3 needed")
        shares = []
        for start, stop in zip(up[:-1], up[1:]):
            inside = down[(down > start) & (down < stop)]
            if inside.size != 1:
                raise MeasureError(f"{name}: {inside.size} falling edges in one period")
            shares.append((inside[0] - start) / (stop - start))
        duties[name] = float(np.mean(shares))
    return duties


def sense_reading(time, sense, window, level):
    """0 or 1 when dir_sense stays on one side of level over the window, None when it does not."""
    inside = (time >= window[0]) & (time <= window[1])
    if not np.any(inside):
        raise MeasureError("no dir_sense samples in the window")
    values = sense[inside]
    if values.max() < level:
        return 0
    if values.min() > level:
        return 1
    return None


def settle_time(time, sense, span, level):
    """Time from the start of `span` until dir_sense last crosses level inside it; zero when it never does."""
    changes = np.concatenate([measure.crossings(time, sense, level, edge) for edge in ("rise", "fall")])
    changes = changes[(changes > span[0]) & (changes < span[1])]
    return float(changes.max() - span[0]) if changes.size else 0.0


def startup_time(rises, span, direction, period, names=PHASES):
    """Time from the start of `span` to the first p000 edge from which every later period of the span is
    in the 45-degree mode of `direction` and within PERIOD_TOLERANCE of `period`."""
    reference = edges_in(rises[names[0]], span)
    if reference.size < 2:
        raise MeasureError(f"{names[0]}: fewer than two rising edges in the start")
    good = [abs((stop - start) - period) < PERIOD_TOLERANCE * period and in_place(row, direction, names)
            for row, start, stop in zip(period_lags(rises, reference, names), reference[:-1], reference[1:])]
    if not good[-1]:
        raise MeasureError("the start does not end in the 45-degree mode of its direction")
    first = len(good) - 1
    while first > 0 and good[first - 1]:
        first -= 1
    return float(reference[first] - span[0])


def start_figures(data, vdd, on, direction_bit):
    """Figures of one start from the run's waves; `on` is its switch-on time."""
    t = data["time"]
    level = vdd / 2
    span = (on, on + ON_TIME)
    window = (span[1] - WINDOW, span[1])
    if t[-1] < span[1] - 1e-12:
        raise MeasureError(f"the waves end at {t[-1] * 1e9:.2f} ns, before the start at {on * 1e9:.2f} ns ends")
    rises = {name: edges_in(measure.crossings(t, data[f"v({name})"], level, "rise"), span) for name in PHASES}
    falls = {name: edges_in(measure.crossings(t, data[f"v({name})"], level, "fall"), span) for name in PHASES}
    lags, period = phase_lags(rises, window)
    direction = wave_direction(lags)
    commanded = -1 if direction_bit else 1
    order = direction if direction else commanded
    errors = spacing_errors(lags, period, order)
    sense = data["v(dir_sense)"]
    figures = {
        "direction": direction,
        "right_way": int(direction == commanded),
        "spacing_error": float(np.max(np.abs(errors))),
        "period": period,
        "duties": duty_cycles(rises, falls, window),
        "sense": sense_reading(t, sense, window, level),
        "settle": settle_time(t, sense, span, level),
    }
    figures["startup"] = startup_time(rises, span, commanded, period) if figures["right_way"] else None
    return figures


def bench_figures(results, starts=STARTS):
    """The bench's figures from the figures of each start, the worst over the starts."""
    figures = {
        "spacing_error_ps": max(r["spacing_error"] for r in results) * 1e12,
        "clockwise": int(all(r["right_way"] for r in results)),
        "duty_min_pct": min(min(r["duties"].values()) for r in results) * 100,
        "duty_max_pct": max(max(r["duties"].values()) for r in results) * 100,
        "sense_ok": int(all(r["direction"] != 0 and r["sense"] == (r["direction"] == -1) for r in results)),
        "fundamental": int(all(r["direction"] != 0 for r in results)),
        "arbiter_settle_ns": max(r["settle"] for r in results) * 1e9,
    }
    startups = [r["startup"] for r in results]
    figures["startup_ns"] = max(startups) * 1e9 if all(s is not None for s in startups) else ON_TIME * 1e9
    for result, (code, bit) in zip(results, starts):
        key = start_name(code, bit)
        figures[f"f_{key}_ghz"] = 1e-9 / result["period"]
        figures[f"mode_{key}"] = int(result["direction"] != 0)
        figures[f"spacing_{key}_ps"] = result["spacing_error"] * 1e12
        figures[f"settle_{key}_ns"] = result["settle"] * 1e9
        if result["startup"] is not None:
            figures[f"startup_{key}_ns"] = result["startup"] * 1e9
    return figures


# MAIN

VECTORS = [f"v({name})" for name in PHASES] + ["v(dir_sense)"]


def parse(argv):
    parser = argparse.ArgumentParser(description="phases bench: six starts from rest, spacing, duty, direction")
    parser.add_argument("--folder", default=None, help="run folder when signoff does not give one")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse(argv if argv is not None else sys.argv[1:])
    run = ringrun.open_run(args.folder)
    waves = run.run("phases", run_include(run.vdd, VECTORS, "phases_waves.txt"), run_stop())
    data = measure.read_wrdata(waves, VECTORS)
    results = [start_figures(data, run.vdd, on, bit) for on, (_, bit) in zip(start_times(), STARTS)]
    figures = bench_figures(results)
    figures["sim_ns"] = run.simulated * 1e9
    figures["cpu_s"] = run.cpu + ringrun.cpu_self()
    for name, value in figures.items():
        print(measure.figure(name, value))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, MeasureError) as error:
        print(f"phases bench: {error}", file=sys.stderr)
        sys.exit(1)
