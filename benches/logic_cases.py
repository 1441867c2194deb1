import math
from dataclasses import dataclass

import numpy as np

from aborot.cosim import ACQUIRE, BAND_SEARCH, CONTROL, COARSE, DIR_WAIT, FINE, INTEGRATOR, LOCK_COUNT, NORM, \
    Job, lock_cycle, sequential_writes
from aborot.model import Plant

TARGET = 2.4e9
LOCK_LIMIT = 10e-6            # lock within 10 us of the release of reset
STATIC_LIMIT = 20e-12         # static phase error
BAND_WINDOW_MHZ = 7.0         # band search residual with a slow divider restart
PHASES = 8

# Each corner's plant: fine step, coarse step and TDC step. The fine and coarse steps are the dco bench's
# measurements with the low-Vt pairs (fine step of band 16, mean coarse step), the TDC steps the tdc
# bench's.
CORNER_PLANTS = {
    "tt": (73.9e3, 14.1e6, 9.23e-12),
    "ss": (73.4e3, 15.5e6, 11.85e-12),
    "ff": (71.9e3, 12.9e6, 6.31e-12),
}
CORNER_SEEDS = 16


@dataclass
class Case:
    name: str
    covers: str
    jobs: list
    judge: object             # judge(case, traces) -> (faults, summary); no faults is a pass
    flags_calibration: bool = False


# CHECKS ON ONE RUN

def rises(values):
    values = np.asarray(values).astype(bool)
    return np.nonzero(values[1:] & ~values[:-1])[0] + 1


def direction_starts(trace):
    """Ring starts before the first band search."""
    search = np.nonzero(trace.state == BAND_SEARCH)[0]
    end = search[0] if search.size else trace.state.size
    return int(np.sum(rises(trace.dco_en) < end))


def cold_start_faults(job, trace, label):
    faults = []
    params = job.plant.p
    cycle = lock_cycle(trace)
    if cycle is None:
        faults.append(f"{label}: no lock held to the end of {trace.locked.size} cycles")
    elif (cycle + 1) * trace.t_ref > LOCK_LIMIT:
        faults.append(f"{label}: lock after {(cycle + 1) * trace.t_ref * 1e6:.2f} us")
    if trace.cal_fail[-1] or trace.dir_fault[-1]:
        faults.append(f"{label}: cal_fail {trace.cal_fail[-1]}, dir_fault {trace.dir_fault[-1]}")
    residual = params.frequency(int(trace.coarse[-1]), 256) - TARGET
    if abs(residual) > params.coarse_step / 2 + 1e3:
        faults.append(f"{label}: band {trace.coarse[-1]} leaves {residual / 1e6:+.2f} MHz at mid fine")
    if cycle is not None:
        last = trace.error[-100:]
        static = np.nanmean(last) if np.isfinite(last).any() else math.nan
        if not abs(static) <= STATIC_LIMIT:
            faults.append(f"{label}: mean error over the last 100 cycles {static * 1e12:.1f} ps")
    return faults


def band_error(job, trace):
    """Frequency of the final band at mid fine less the target, Hz."""
    return job.plant.p.frequency(int(trace.coarse[-1]), 256) - TARGET


def worst_band_error(jobs, traces):
    """The band error of largest magnitude over the runs, Hz."""
    if not jobs or len(jobs) != len(traces):
        raise ValueError(f"{len(jobs)} runs against {len(traces)} traces")
    return max((band_error(job, trace) for job, trace in zip(jobs, traces)), key=abs)


def lock_summary(traces):
    cycles = [lock_cycle(trace) for trace in traces]
    held = [c for c in cycles if c is not None]
    if not held:
        return "no lock"
    return f"worst lock {(max(held) + 1) * traces[0].t_ref * 1e6:.2f} us"


# CASES

def cold_start(base, position, phases=PHASES, gain=1.0, name=None, covers=""):
    jobs = []
    for index in range(phases):
        params = base.shifted(position).with_changes(
            fine_step=gain * base.fine_step, start_shift=index / phases * base.t_ref,
            start_state=ACQUIRE, seed=base.seed + index)
        jobs.append(Job(Plant(params), 1500))

    def judge(case, traces):
        faults = []
        for index, (job, trace) in enumerate(zip(case.jobs, traces)):
            faults += cold_start_faults(job, trace, f"phase {index}/{phases}")
        worst = worst_band_error(case.jobs, traces)
        step = case.jobs[0].plant.p.coarse_step
        band = f"worst band error {worst / 1e6:+.2f} MHz ({worst / step:+.2f} step)"
        return faults, f"{band}, {lock_summary(traces)}"

    label = name or f"cold_start_band_{position:g}"
    return Case(label, covers or f"cold start to lock, target {position:g} coarse step above a band, "
                f"{phases} starting phases over the period", jobs, judge)


def corner_base(base, corner):
    """The base plant with a corner's fine, coarse and TDC steps, the dither the same share of a step."""
    fine_step, coarse_step, tdc_step = CORNER_PLANTS[corner]
    return base.with_changes(fine_step=fine_step, coarse_step=coarse_step, tdc_step=tdc_step,
                             dither_step=base.quarter / base.tdc_step * tdc_step)


def corner_plant(base, corner, position):
    fine_step, coarse_step, tdc_step = CORNER_PLANTS[corner]
    plant = corner_base(base, corner)
    covers = (f"{corner} plant ({fine_step / 1e3:g} kHz fine, {coarse_step / 1e6:g} MHz coarse, "
              f"{tdc_step * 1e12:g} ps TDC step), target {position:g} coarse step above a band, "
              f"{CORNER_SEEDS} starting phases (R37)")
    return cold_start(plant, position, phases=CORNER_SEEDS, name=f"corner_{corner}_band_{position:g}",
                      covers=covers)


def restart_latency(base):
    jobs = [Job(Plant(base.shifted(position).with_changes(restart_latency=1.2e-9, start_state=ACQUIRE,
                                                         start_shift=0.3 * base.t_ref)), 1500)
            for position in (0.25, 0.75)]

    def judge(case, traces):
        faults = []
        residuals = []
        for job, trace in zip(case.jobs, traces):
            residual = job.plant.p.frequency(int(trace.coarse[-1]), 256) - TARGET
            residuals.append(residual)
            if abs(residual) > BAND_WINDOW_MHZ * 1e6:
                faults.append(f"band {trace.coarse[-1]} leaves {residual / 1e6:+.2f} MHz")
            if lock_cycle(trace) is None:
                faults.append("no lock held")
        return faults, "residuals " + ", ".join(f"{r / 1e6:+.2f} MHz" for r in residuals)

    return Case("restart_latency_1p2ns", "divider restart latency 1.2 ns: band ends within +-7 MHz (R6)",
                jobs, judge)


def band_trials_near_target(base):
    # band 17 sits 1 MHz below, then 1 MHz above, the target; the search reaches it after other trials
    offsets = (-1e6, 1e6)
    jobs = [Job(Plant(base.shifted(1 - offset / base.coarse_step).with_changes(
                start_state=ACQUIRE, start_shift=0.6 * base.t_ref)), 1500) for offset in offsets]

    def judge(case, traces):
        faults = []
        for offset, job, trace in zip(offsets, case.jobs, traces):
            trials = [int(code) for code in trace.coarse[np.nonzero(np.diff(trace.coarse))[0] + 1]]
            if trace.coarse[-1] != 17:
                faults.append(f"band 17 at {offset / 1e6:+.0f} MHz: chose {trace.coarse[-1]} "
                              f"after trials {list(trials)}")
            faults += cold_start_faults(job, trace, f"band 17 at {offset / 1e6:+.0f} MHz")
        return faults, "final bands " + ", ".join(str(t.coarse[-1]) for t in traces)

    return Case("band_trials_near_target", "trials 1 MHz above and below 2.4 GHz after a previous trial (C2)",
                jobs, judge)


def direction_late(base):
    settles = (4, 10)
    jobs = [Job(Plant(base.shifted(0.25).with_changes(dir_settle_cycles=cycles, start_state=ACQUIRE)), 1500)
            for cycles in settles]

    def judge(case, traces):
        faults = []
        starts = []
        for cycles, job, trace in zip(settles, case.jobs, traces):
            faults += cold_start_faults(job, trace, f"settling after {cycles} cycles")
            starts.append(direction_starts(trace))
            if starts[-1] != 1:
                faults.append(f"settling after {cycles} cycles: the ring was started {starts[-1]} times")
        return faults, f"starts {starts}, {lock_summary(traces)}"

    return Case("direction_settles_late", "arbiter reads wrong for 40 ns and for 100 ns after switch-on, "
                "inside the default wait of 16 cycles: no restart (R14, R23)", jobs, judge)


def direction_wrong_then_right(base):
    job = Job(Plant(base.shifted(0.25).with_changes(dir_settle_cycles=1, dir_wrong_starts=3,
                                                   start_state=ACQUIRE)), 1500)

    def judge(case, traces):
        trace = traces[0]
        faults = cold_start_faults(case.jobs[0], trace, "three wrong starts")
        starts = direction_starts(trace)
        if starts != 4:
            faults.append(f"the ring was started {starts} times, not 4")
        return faults, f"{starts} starts, {lock_summary(traces)}"

    return Case("direction_wrong_three_times", "wrong direction on three starts, right on the fourth (R8)",
                [job], judge)


def direction_always_wrong(base):
    job = Job(Plant(base.with_changes(dir_wrong_starts=99)), 600)

    def judge(case, traces):
        trace = traces[0]
        faults = []
        starts = direction_starts(trace)
        if starts != 4:
            faults.append(f"the ring was started {starts} times, not 4")
        if not trace.dir_fault[-1] or trace.dco_en[-1] or trace.locked.any():
            faults.append(f"dir_fault {trace.dir_fault[-1]}, dco_en {trace.dco_en[-1]}, "
                          f"locked {int(trace.locked.any())} at the end")
        return faults, f"{starts} starts, dir_fault {trace.dir_fault[-1]}"

    return Case("direction_always_wrong", "wrong direction on every start ends in dir_fault, ring off (R8)",
                [job], judge)


def lock_flag_cycle(base):
    # Manual start at the band's exact codes. The ring starts half a cycle from an edge, so the first
    # divided edge comes 91.7 ps late, and the reference then moves late by 96.2 ps to put it in the
    # middle of code K.
    params = base.with_changes(switch_on_phase=0.5, start_shift=0.09617e-9)
    counts = (8, 9)
    jobs = []
    for count in counts:
        writes = sequential_writes([(DIR_WAIT, 6), (CONTROL, 0b011), (LOCK_COUNT, count), (COARSE, 16),
                                    (FINE, 256), (INTEGRATOR, 256), (NORM, 256)])
        jobs.append(Job(Plant(params), 120, writes))

    def judge(case, traces):
        faults = []
        seen = []
        for count, trace in zip(counts, traces):
            release = rises(trace.div_rst_n)
            flag = rises(trace.locked)
            if release.size != 1 or flag.size != 1:
                faults.append(f"lock_count {count}: {release.size} releases, {flag.size} flag rises")
                continue
            # two comparisons after the release are dropped, the error is registered one edge later,
            # and the flag is registered on the edge that takes the count-th error
            expected = release[0] + 3 + count
            seen.append(f"{count}: cycle {flag[0] - release[0]} after release")
            if flag[0] != expected:
                faults.append(f"lock_count {count}: flag on cycle {flag[0] - release[0]} after the release, "
                              f"expected {expected - release[0]}")
            if not trace.locked[flag[0]:].all():
                faults.append(f"lock_count {count}: flag dropped after rising")
        return faults, "; ".join(seen)

    return Case("lock_flag_cycle", "lock flag rises lock_count + 3 edges after the divider release, "
                "lock_count 8 and 9 (R3)", jobs, judge)


def loss_of_lock(base):
    step_cycle = 1200
    params = base.shifted(0.25).with_changes(ref_steps=((step_cycle, 1e-9),), start_state=ACQUIRE)
    job = Job(Plant(params), 3000)

    def judge(case, traces):
        trace = traces[0]
        faults = []
        if not trace.locked[step_cycle - 1]:
            faults.append("not locked before the step")
        lost = np.nonzero(trace.lol[step_cycle:])[0]
        search = np.nonzero(trace.state[step_cycle:] == BAND_SEARCH)[0]
        if lost.size == 0:
            faults.append("no lol after a 1 ns reference step")
        if search.size == 0:
            faults.append("no return to band search")
        cycle = lock_cycle(trace)
        if cycle is None or cycle <= step_cycle:
            faults.append("no lock held after the step")
        summary = (f"lol {lost[0] if lost.size else '-'} cycles after the step, "
                   f"relock {cycle - step_cycle if cycle and cycle > step_cycle else '-'} cycles after")
        return faults, summary

    return Case("loss_of_lock", "1 ns reference step beyond the TDC range: lol, band search, lock again",
                [job], judge)


def no_usable_band(base):
    # every band 300 MHz low, then every band 300 MHz high
    jobs = [Job(Plant(base.shifted(position)), 1500) for position in (20.0, -20.0)]

    def judge(case, traces):
        faults = []
        for label, trace in zip(("slow", "fast"), traces):
            restarts = rises(trace.dco_en)[1:]
            if not trace.cal_fail[-1]:
                faults.append(f"{label}: cal_fail not set")
            if trace.locked.any():
                faults.append(f"{label}: lock flag with no usable band")
            if restarts.size != 1 or trace.coarse[restarts[0]] != 0:
                faults.append(f"{label}: {restarts.size} ring restarts, "
                              f"coarse {trace.coarse[restarts[0]] if restarts.size else '-'} at the restart")
        return faults, ", ".join(f"cal_fail {t.cal_fail[-1]} after {t.first('cal_fail')} cycles" for t in traces)

    return Case("no_usable_band", "no band reaches 2.4 GHz: one ring restart at coarse 0, then cal_fail",
                jobs, judge, flags_calibration=True)


def lfsr_dither(cycles, enabled_on, seed=0xACE1):
    """tdc_dither 1 ns after each rising edge: the setting of the edge before, which leaves on the falling edge.

    The setting is 0 until the enable, registered on edge `enabled_on`, is seen on the next edge; the LFSR
    shifts once an edge from then on.
    """
    state = seed
    values = []
    for k in range(cycles):
        if k < enabled_on + 2:
            values.append(0)
            continue
        feedback = (state ^ state >> 2 ^ state >> 3 ^ state >> 5) & 1
        state = state >> 1 | feedback << 15
        values.append(state & 3)
    return np.array(values)


def lock_point(base):
    # manual start at the exact codes, as in lock_flag_cycle, then 2000 cycles of tracking
    params = base.with_changes(switch_on_phase=0.5, start_shift=0.09617e-9)
    writes = sequential_writes([(DIR_WAIT, 6), (CONTROL, 0b10011), (COARSE, 16), (FINE, 256),
                                (INTEGRATOR, 256), (NORM, 256)])
    job = Job(Plant(params), 2000, writes)

    def judge(case, traces):
        trace = traces[0]
        step = case.jobs[0].plant.p.tdc_step
        last = trace.error[-500:]
        mean = np.nanmean(last) if np.isfinite(last).any() else math.nan
        spread = np.nanstd(last) if np.isfinite(last).any() else math.nan
        faults = []
        if not trace.locked[-500:].all():
            faults.append("the flag did not hold over the last 500 cycles")
        # with the dither added back, the loop centres the divided edge in the bin of code K
        if not abs(mean + step / 2) <= step / 8:
            faults.append(f"mean error {mean * 1e12:.2f} ps, expected {-step / 2 * 1e12:.2f} "
                          f"+- {step / 8 * 1e12:.2f} ps")
        enabled_on = next(edge for edge, address, _ in case.jobs[0].writes if address == CONTROL)
        mismatch = np.nonzero(trace.dither != lfsr_dither(trace.dither.size, enabled_on))[0]
        if mismatch.size:
            faults.append(f"tdc_dither leaves the LFSR sequence on cycle {mismatch[0]}")
        return faults, f"mean error {mean * 1e12:.2f} ps, {spread * 1e12:.2f} ps rms"

    return Case("lock_point", "dithered TDC in tracking: the edge sits in the middle of code K within 1/8 step, "
                "and tdc_dither follows the LFSR from 16'hACE1", [job], judge)


def all_cases(base):
    cases = [cold_start(base, position) for position in (0.0, 0.25, 0.5, 0.75, 1.0)]
    cases += [cold_start(base, position, phases=4, gain=gain, name=f"cold_start_gain_{gain:g}",
                         covers=f"raw loop gain {gain:g} times nominal, 4 phases, band position {position:g} (R17)")
              for gain, position in ((0.6, 0.5), (1.6, 0.5))]
    cases += [corner_plant(base, corner, position) for corner in CORNER_PLANTS for position in (0.0, 0.5)]
    cases += [restart_latency(base), band_trials_near_target(base), direction_late(base),
              direction_wrong_then_right(base), direction_always_wrong(base), lock_flag_cycle(base),
              loss_of_lock(base), no_usable_band(base), lock_point(base)]
    return cases
