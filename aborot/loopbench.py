"""Closed-loop bench: presets from short ring runs, then the loop from a phase error of 5 to 8 TDC steps."""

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

# Nominal block figures at tt (schematic runs of the block benches); the ring's own are measured here.
TDC_STEP = 9.0e-12
ALPHA_G = 0.10
RHO_G = 0.0006

# TIMELINE (reference cycles from t = 0)
RESET_CYCLES = 2
DIR_WAIT = 4
TRACK_CYCLES = 36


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


def presets_vh(writes, retime_delay_ps=3000.0):
    lines = [f"localparam int RESET_CYCLES = {RESET_CYCLES};",
             f"localparam int NUM_WRITES = {len(writes)};",
             f"localparam real RETIME_DELAY_PS = {retime_delay_ps};",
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


def code_bits(prefix, value, width):
    return {f"{prefix}{i}": (value >> i) & 1 for i in range(width)}


# PRE-RUNS

def ring_frequency(run, coarse, fine_low, fine_high):
    """Frequency of the transistor ring at two fine codes, from one run that steps the code."""
    t_step, t_stop = 25e-9, 50e-9
    lines = [f"Ven en_source 0 PWL(0 0 1n 0 1.05n {run.vdd})", "Vdir dir_source 0 0", "Vrestart rst_source 0 0"]
    for name, bit in code_bits("c", coarse, 5).items():
        lines.append(f"V{name} {name} 0 {bit * run.vdd}")
    for i in range(9):
        low, high = (fine_low >> i) & 1, (fine_high >> i) & 1
        lines.append(f"Vf{i} f{i} 0 PWL(0 {low * run.vdd} {t_step:.4e} {low * run.vdd} "
                     f"{t_step + 50e-12:.4e} {high * run.vdd})")
    text = "\n".join(lines) + "\n" + control_block(t_stop, 2e-12, ["v(p000)", "v(p090)"], "ring_waves.txt")
    run.ngspice("ring_freq.sp", "ring_run.inc", text, "ring_freq.log")
    data = measure.read_wrdata(run.folder / "ring_waves.txt", ["v(p000)", "v(p090)"])
    edges = measure.crossings(data["time"], data["v(p000)"], run.vdd / 2)
    p090 = measure.crossings(data["time"], data["v(p090)"], run.vdd / 2)
    low = edges[(edges > 12e-9) & (edges < t_step)]
    high = edges[edges > t_step + 8e-9]
    direction = measure.wave_direction(edges[edges > 12e-9], p090[p090 > 12e-9])
    return 1 / measure.mean_period(low), 1 / measure.mean_period(high), direction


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
    parser.add_argument("--coarse", type=int, default=None, help="coarse preset (default: nearest to 2.4 GHz)")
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
    return transistor(run, args.coarse)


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
    shift = 6.5 * TDC_STEP - e0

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


def transistor(run, coarse_choice):
    # ring frequency and fine gain at the preset band
    coarse = 16 if coarse_choice is None else coarse_choice
    f_low, f_high, direction = ring_frequency(run, coarse, 128, 384)
    if direction != 1:
        raise BenchError("the ring started counter-clockwise with dir = 0")
    k_fine = (f_high - f_low) / 256
    if k_fine <= 0:
        raise BenchError(f"fine bank gives {k_fine:.3g} Hz a code: wrong sign or no effect")
    fine = int(round(128 + (F_TARGET - f_low) / k_fine))
    if not 0 <= fine <= 511:
        raise BenchError(f"coarse {coarse} needs fine code {fine} for 2.4 GHz (f = {f_low / 1e9:.4f} GHz at 128)")
    gain = k_fine * REF_PERIOD / (F_TARGET * TDC_STEP)
    norm = int(round(256 * 0.035 / gain))
    print(measure.figure("ring_f_ghz", f_low / 1e9 + (fine - 128) * k_fine / 1e9))
    print(measure.figure("fine_step_khz", k_fine / 1e3))
    print(measure.figure("fine_preset", fine))

    writes = register_writes(coarse, fine, norm)
    run.compile_harness(presets_vh(writes), ("BEH_TDC",))
    probe_cycles = RESET_CYCLES + len(writes) + DIR_WAIT + 12
    vectors = ["v(ref_clk)", "v(div)", "v(div_rst_n)", "v(p000)", "v(p090)"]
    text = f"Vref ref_source 0 PWL({reference_pwl(run.vdd, probe_cycles)})\n"
    text += control_block(probe_cycles * REF_PERIOD, 5e-12, vectors, "probe_waves.txt")
    run.ngspice("ring_phase.sp", "ring_run.inc", text, "ring_phase.log")
    e0, cycle = first_error(run, "ring_phase.sp", "probe_waves.txt")
    shift = 6.5 * TDC_STEP - e0

    run.compile_harness(presets_vh(writes), ())
    cycles = cycle + TRACK_CYCLES
    vectors = LOOP_VECTORS
    text = f"Vref ref_source 0 PWL({reference_pwl(run.vdd, cycles, cycle, shift)})\n"
    text += control_block(cycles * REF_PERIOD, 5e-12, vectors, "waves.txt")
    run.ngspice("loop.sp", "loop_run.inc", text, "loop.log")
    return loop_figures(run, vectors, cycle)


LOOP_VECTORS = ["v(ref_clk)", "v(div)", "v(locked)", "v(p000)", "v(p090)", "i(vsupply)",
                "v(k5)", "v(k4)", "v(k3)", "v(k2)", "v(k1)", "v(k0)", "v(lol)", "v(en)", "v(div_rst_n)"]


def loop_figures(run, vectors, cycle):
    """Figures of a transistor loop run from its waves.txt; `cycle` is the planned first compared cycle."""
    data, ref, div, phase_error, held, times, errors = settle_figures(run, "waves.txt", vectors)
    t = data["time"]
    last = ref[-HOLD_CYCLES - 1:]
    power = measure.average_power(t, data["i(vsupply)"], run.vdd, last[0], last[-1])
    p000 = measure.crossings(t, data["v(p000)"], run.vdd / 2)
    p090 = measure.crossings(t, data["v(p090)"], run.vdd / 2)
    window = (p000 > last[0]) & (p000 < last[-1])
    clockwise = int(measure.wave_direction(p000[window], p090[(p090 > last[0]) & (p090 < last[-1])]) == 1)
    locked = int(held and clockwise and phase_error < PHASE_LIMIT)
    # A direction restart in the loop run moves the release; the start error is then not the one planned.
    release = measure.crossings(t, data["v(div_rst_n)"], run.vdd / 2)
    start_error, start_time = first_compared_error(times, errors, release[-1])
    print(measure.figure("release_cycle_shift", round((start_time - rising_edge_after(cycle)) / REF_PERIOD)))
    print(measure.figure("start_error_steps", start_error / TDC_STEP))
    print(measure.figure("phase_error_ps", phase_error * 1e12))
    print(measure.figure("lock_held", int(held)))
    print(measure.figure("clockwise", clockwise))
    print(measure.figure("power_mw", power * 1e3))
    print(measure.figure("locked", locked))
    print(measure.figure("cpu_s", run.cpu))
    np.savetxt(run.folder / "phase_errors.txt", np.column_stack([times, errors]), header="t_ref error")
    return 0

