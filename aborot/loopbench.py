"""Closed-loop bench: presets and start error from one pre-run, then the loop from a phase error of 5 to 8 TDC steps."""

import argparse
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from aborot import measure

ROOT = Path(__file__).resolve().parent.parent

REF_PERIOD = 10e-9
REF_EDGE = 300e-12
F_TARGET = 2.4e9
TDC_K = 22
HOLD_CYCLES = 10
LOCK_COUNT = 8
PHASE_LIMIT = 20e-12

# The planned TDC step at tt; the ring's own figures are measured here.
TDC_STEP = 9.0e-12

# TIMELINE (reference cycles from t = 0, rising edges at k*T + T/2)
# With reset released on the first edge the ring is switched on at 35 ns. The sequencer judges the last
# four dir_sense samples of its wait, which it takes 50 to 20 ns before the wait ends. With a wait of 6
# the first of them comes 20 ns after switch-on, three times the arbiter settling of the pre-run at tt.
RESET_CYCLES = 0
DIR_WAIT = 6
SWITCH_ON = 35e-9
JUDGED_FROM = SWITCH_ON + (DIR_WAIT - 4) * REF_PERIOD
ARBITER_MARGIN = 5e-9
TRACK_CYCLES = 34

# PRE-RUN
# The ring runs at the first fine estimate, the divider is released as in the loop, and the fine code
# steps once after the first compared edge. The settled frequency comes from the window before the
# step, the fine gain from the two windows.
PRE_STOP = 150e-9
FINE_FIRST = 256
FINE_PROBE = 96          # 256 to 352 sets bit 6, whose edge times the step
SETTLED_FROM = 80e-9
PRESET_LIMIT = 0.2e6
START_STEPS = 6.0
START_RANGE = (5.0, 8.0)
RELEASE_MARGIN = 20e-12


class BenchError(RuntimeError):
    pass


# RUN FOLDER

class Run:
    def __init__(self, folder, header, netlist, vdd):
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.vdd = vdd
        self.cpu = 0.0
        if header is not None:
            for source, name in ((header, "header.spice"), (netlist, "cells.spice")):
                target = self.folder / name
                if not target.exists() or not target.samefile(source):
                    shutil.copy(source, target)
        levels = [ROOT / "circuits" / "aborot_ring.spice", ROOT / "circuits" / "aborot_analog.spice"]
        (self.folder / "levels.spice").write_text("".join(p.read_text() for p in levels))

    def compile_harness(self, presets, defines=()):
        (self.folder / "loop_presets.vh").write_text(presets)
        sources = [str(ROOT / "benches" / "loop_harness.sv")] + sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
        command = ["iverilog", "-g2012", "-o", "loop_harness.vvp", "-I", "."]
        command += [f"-D{name}" for name in defines] + sources
        result = subprocess.run(command, cwd=self.folder, capture_output=True, text=True)
        if result.returncode != 0:
            raise BenchError("iverilog failed:\n" + result.stdout + result.stderr)

    def ngspice(self, deck, include_name, include_text, log_name):
        shutil.copy(ROOT / "benches" / deck, self.folder / deck)
        (self.folder / include_name).write_text(include_text)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(self.folder / log_name, "w") as log:
            result = subprocess.run(["ngspice", "-b", deck], cwd=self.folder, stdout=log, stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        text = (self.folder / log_name).read_text(errors="replace")
        bad = [line for line in text.splitlines()
               if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line.lower()
               or "timestep too small" in line.lower() or "could not find a valid modelname" in line.lower()]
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


def control_block(stop, max_step, vectors, waves="waves.txt"):
    return "\n".join([
        ".option method=trap",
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
    lines = [f"localparam int RESET_CYCLES = {RESET_CYCLES};",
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


def register_writes(coarse, fine, norm):
    """Bench register writes in order: dir_wait first so that it shortens the wait already running."""
    return [
        (11, DIR_WAIT),       # dir_wait
        (0, 0b011),           # enable, manual, clockwise
        (8, LOCK_COUNT),      # lock_count = 8 for the transistor run
        (2, coarse),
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
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--behavioural", action="store_true", help="behavioural oscillator, divider and TDC")
    parser.add_argument("--swap-tdc", action="store_true",
                        help="with --behavioural: transistor reference buffer, TDC and PFD")
    parser.add_argument("--folder", default=None, help="run folder when signoff does not give one")
    parser.add_argument("--coarse", type=int, default=None, help="coarse preset (default 16)")
    parser.add_argument("--pre-only", action="store_true", help="stop after the pre-run and its checks")
    return parser.parse_args(argv)


def standalone_header(folder, vdd):
    """Header for runs outside signoff: the kit's .lib at tt."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    header = Path(folder) / "standalone_header.spice"
    header.write_text(f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n"
                      f".param vdd={vdd}\n.param line_q=11\n.param line_c=1.0\n")
    netlist = Path(folder) / "standalone_cells.spice"
    cells = sorted(p for p in (ROOT / "circuits").glob("*.spice") if not p.name.startswith("aborot_"))
    kit = f"{pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    netlist.write_text(f".include {kit}\n" + "".join(p.read_text() for p in cells))
    return header, netlist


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
        header, netlist = standalone_header(folder, vdd)
    run = Run(folder, header, netlist, vdd)
    if args.behavioural:
        return behavioural(run, args.swap_tdc)
    return transistor(run, args.coarse, args.pre_only)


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
    writes = register_writes(16, fine, norm)
    run.compile_harness(presets_vh(writes), defines)

    # first pass finds the error at the first comparison
    probe_cycles = RESET_CYCLES + len(writes) + DIR_WAIT + 12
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
    print(measure.figure("cpu_s", run.cpu))
    np.savetxt(run.folder / "phase_errors.txt", np.column_stack([times, errors]), header="t_ref error")
    return 0


PRE_VECTORS = ["v(ref_clk)", "v(div)", "v(div_rst_n)", "v(p000)", "v(p090)", "v(dir_sense)", "v(en)", "v(f6)"]


def pre_run(run, coarse, norm):
    """Pre-run at the first fine estimate: settled frequency, fine gain, arbiter settling and start error."""
    writes = register_writes(coarse, FINE_FIRST, norm)
    step_time = rising_edge_after(DIR_WAIT + 6) + 1.5e-9
    run.compile_harness(presets_vh(writes, fine_step_ps=step_time * 1e12, fine_step=FINE_PROBE), ("PRE_RUN",))
    text = f"Vref ref_source 0 PWL({reference_pwl(run.vdd, int(PRE_STOP / REF_PERIOD) + 1)})\n"
    text += control_block(PRE_STOP, 5e-12, PRE_VECTORS, "pre_waves.txt")
    run.ngspice("loop_pre.sp", "loop_run.inc", text, "loop_pre.log")
    data = measure.read_wrdata(run.folder / "pre_waves.txt", PRE_VECTORS)
    figures = pre_run_figures(data, run.vdd)
    figures["start_error"], figures["cycle"] = first_error(run, "loop_pre.sp", "pre_waves.txt")
    return figures


def pre_run_figures(data, vdd):
    """Ring, arbiter and release figures of the pre-run waves (everything but the start error)."""
    t = data["time"]
    level = vdd / 2
    switch_on = measure.crossings(t, data["v(en)"], level)
    if switch_on.size != 1:
        raise BenchError(f"pre-run: the ring was switched on {switch_on.size} times")
    steps = measure.crossings(t, data["v(f6)"], level)
    if steps.size != 1:
        raise BenchError(f"pre-run: the fine code stepped {steps.size} times")
    release = measure.crossings(t, data["v(div_rst_n)"], level)
    if release.size != 1:
        raise BenchError(f"pre-run: the divider was released {release.size} times")
    p000 = measure.crossings(t, data["v(p000)"], level)
    p090 = measure.crossings(t, data["v(p090)"], level)
    settled = (p000 > SETTLED_FROM) & (p000 < steps[0] - 0.3e-9)
    stepped = p000 > steps[0] + 0.5e-9
    f_settled = measure.fitted_frequency(p000[settled])
    f_stepped = measure.fitted_frequency(p000[stepped])
    direction = measure.wave_direction(p000[p000 > SETTLED_FROM], p090[p090 > SETTLED_FROM])
    sense = np.concatenate([measure.crossings(t, data["v(dir_sense)"], level, edge)
                            for edge in ("rise", "fall")])
    sense = sense[sense > switch_on[0]]
    return {
        "switch_on": float(switch_on[0]),
        "step_time": float(steps[0]),
        "release": float(release[0]),
        "f_settled": f_settled,
        "k_fine": (f_stepped - f_settled) / FINE_PROBE,
        "clockwise": int(direction == 1 and data["v(dir_sense)"][-1] < level),
        "arbiter_settle": float(sense.max() - switch_on[0]) if sense.size else 0.0,
        "release_margin": float(np.min(np.abs(p000 - release[0]))),
    }


def start_after_correction(error, delta_f, frequency, first_edge, load):
    """Start error once the fine code loaded at `load` runs delta_f faster up to the first divided edge."""
    return error - delta_f / frequency * (first_edge - load)


def transistor(run, coarse_choice, pre_only=False):
    coarse = 16 if coarse_choice is None else coarse_choice

    # PRE-RUN
    pre = pre_run(run, coarse, 256)
    k_fine = pre["k_fine"]
    if k_fine <= 0:
        raise BenchError(f"fine bank gives {k_fine:.3g} Hz a code: wrong sign or no effect")
    fine = FINE_FIRST + int(round((F_TARGET - pre["f_settled"]) / k_fine))
    if not 0 <= fine <= 511:
        raise BenchError(f"coarse {coarse} needs fine code {fine} for 2.4 GHz "
                         f"(f = {pre['f_settled'] / 1e9:.5f} GHz at {FINE_FIRST})")
    delta_f = (fine - FINE_FIRST) * k_fine
    preset_error = pre["f_settled"] + delta_f - F_TARGET
    gain = k_fine * REF_PERIOD / (F_TARGET * TDC_STEP)
    norm = int(round(256 * 0.035 / gain))
    first_edge = rising_edge_after(pre["cycle"]) + pre["start_error"]
    load = pre["release"] - REF_PERIOD
    start = start_after_correction(pre["start_error"], delta_f, F_TARGET, first_edge, load)
    print(measure.figure("ring_f_ghz", pre["f_settled"] / 1e9))
    print(measure.figure("fine_step_khz", k_fine / 1e3))
    print(measure.figure("fine_preset", fine))
    print(measure.figure("preset_error_mhz", preset_error / 1e6))
    print(measure.figure("arbiter_settle_ns", pre["arbiter_settle"] * 1e9))
    print(measure.figure("release_margin_ps", pre["release_margin"] * 1e12))
    print(measure.figure("pre_start_error_ps", pre["start_error"] * 1e12))

    # REFUSALS
    if not pre["clockwise"]:
        raise BenchError("pre-run: the ring did not run clockwise with dir = 0, or the arbiter read it wrong")
    if pre["switch_on"] + pre["arbiter_settle"] > JUDGED_FROM - ARBITER_MARGIN:
        raise BenchError(f"the arbiter settles {pre['arbiter_settle'] * 1e9:.1f} ns after switch-on, too late "
                         f"for a wait of {DIR_WAIT}")
    if abs(preset_error) > PRESET_LIMIT:
        raise BenchError(f"preset {preset_error / 1e6:.3f} MHz off 2.4 GHz")
    if pre["release_margin"] < RELEASE_MARGIN + abs(delta_f) / F_TARGET * REF_PERIOD:
        raise BenchError(f"a DCO edge lies {pre['release_margin'] * 1e12:.1f} ps from the divider release")
    if first_edge > pre["step_time"] - 0.5e-9:
        raise BenchError("pre-run: the fine code stepped before the first divided edge")
    if pre_only:
        print(measure.figure("cpu_s", run.cpu))
        return 0

    # LOOP
    writes = register_writes(coarse, fine, norm)
    run.compile_harness(presets_vh(writes), ())
    cycles = pre["cycle"] + TRACK_CYCLES
    shift = START_STEPS * TDC_STEP - start
    vectors = LOOP_VECTORS
    text = f"Vref ref_source 0 PWL({reference_pwl(run.vdd, cycles, pre['cycle'], shift)})\n"
    text += control_block(cycles * REF_PERIOD, 5e-12, vectors, "waves.txt")
    run.ngspice("loop.sp", "loop_run.inc", text, "loop.log")
    return loop_figures(run, vectors, pre["cycle"], PRE_STOP + cycles * REF_PERIOD)


LOOP_VECTORS = ["v(ref_clk)", "v(div)", "v(locked)", "v(p000)", "v(p090)", "i(vsupply)",
                "v(k5)", "v(k4)", "v(k3)", "v(k2)", "v(k1)", "v(k0)", "v(lol)", "v(en)", "v(div_rst_n)"]


def loop_figures(run, vectors, cycle, simulated):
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

    # The presets hold from the load, a cycle before the release, until the first update three cycles after it.
    release = measure.crossings(t, data["v(div_rst_n)"], run.vdd / 2)
    if release.size != 1:
        raise BenchError(f"loop: the divider was released {release.size} times")
    preset = (p000 > release[0] - REF_PERIOD + 1e-9) & (p000 < release[0] + 3 * REF_PERIOD - 1e-9)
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
    np.savetxt(run.folder / "phase_errors.txt", np.column_stack([times, errors]), header="t_ref error")

    # A run that did not start as planned is refused rather than judged.
    if shift != 0:
        raise BenchError(f"the loop released the divider {shift} cycles after the pre-run")
    if not START_RANGE[0] <= steps <= START_RANGE[1]:
        raise BenchError(f"the loop started {steps:.2f} steps off, outside 5 to 8")
    print(measure.figure("locked", locked))
    print(measure.figure("sim_ns", simulated * 1e9))
    print(measure.figure("cpu_s", run.cpu))
    return 0
