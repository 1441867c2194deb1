import argparse
import math
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from aborot import ringrun  # noqa: E402
from aborot.ringrun import RunError  # noqa: E402

DECK = "startup.sp"
RESULTS = "startup_results.txt"
PAIRS = 4
TAPS = 8
PROBE_HZ = 2.4e9               # the .ac frequency of the pair probes
LINE_HZ = 1e6                  # the bare line's probe, where the ring is one node
Q_HZ = 2.4e9                   # line_q is the segment Q at this frequency
BIAS_TOLERANCE = 1e-3          # the off state must sit within 1 mV of the pairs' own bias


class StartupError(RuntimeError):
    """The deck's results cannot give the start-up margin."""


# RESULTS FILE

def read_results(path):
    """Values of the deck's wrdata blocks, {name: (value, scale name, scale value)}.

    Each block is a line of names and one line of numbers; the first column is the block's scale.
    """
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise StartupError(f"cannot read {path}: {error}") from error
    if not lines or len(lines) % 2:
        raise StartupError(f"{path}: {len(lines)} lines, not pairs of names and values")
    values = {}
    for names, row in zip(lines[0::2], lines[1::2]):
        if len(names) != len(row) or len(names) < 2:
            raise StartupError(f"{path}: names {names} do not match their row")
        try:
            numbers = [float(word) for word in row]
        except ValueError as error:
            raise StartupError(f"{path}: unparsed row {' '.join(row)!r}") from error
        if not all(math.isfinite(number) for number in numbers):
            raise StartupError(f"{path}: non-finite value in {' '.join(row)!r}")
        for name, number in zip(names[1:], numbers[1:]):
            key = name.lower()
            if key in values:
                raise StartupError(f"{path}: {name} written twice")
            values[key] = (number, names[0].lower(), numbers[0])
    return values


def value(values, name, frequency=None):
    if name not in values:
        raise StartupError(f"{name} missing from the results")
    number, scale, at = values[name]
    if frequency is not None and (scale != "frequency" or not math.isclose(at, frequency, rel_tol=1e-6)):
        raise StartupError(f"{name} was taken at {scale} {at:g}, not at {frequency:g} Hz")
    return number


def admittance(values, name, frequency):
    return complex(value(values, f"{name}_re", frequency), value(values, f"{name}_im", frequency))


# MARGIN

def line_capacitance(y_line, line_hz=LINE_HZ, taps=TAPS):
    """Differential line capacitance of one tap from the whole bare ring's admittance at line_hz."""
    total = y_line.imag / (2 * math.pi * line_hz)
    if total <= 0:
        raise StartupError(f"the bare line reads {total:g} F")
    return total / taps / 2


def pair_margin(y_on, y_off, c_line, line_q, probe_hz=PROBE_HZ, q_hz=Q_HZ):
    """Start-up figures of one tap pair from its differential admittances with the pairs on and off.

    The margin is the pair's negative conductance over the loss of the tank at its tap, both differential:
    the ring grows from rest only while it is above 1. The pair's conductance is what switching it on takes
    off Re(Y). The loss is the core's and the buffers' own, Re(Y_off), plus the line's series R seen as a
    conductance at the tap. In the travelling wave every tap and every inductor carry the same amplitude
    and the stored energy is C_tap V^2/2 a tap, so that conductance is w C_tap / Q_line, which is
    R C_tap / L at any running frequency. C_tap is the line's capacitance plus the core's and buffers' with
    the pairs on. At coarse 0 the ring runs below 2.4 GHz, where the switched bank loses less, so there the
    figure errs low.
    """
    if line_q <= 0 or c_line <= 0:
        raise StartupError(f"line Q {line_q:g} and line capacitance {c_line:g} F must be positive")
    c_tap = y_on.imag / (2 * math.pi * probe_hz) + c_line
    if c_tap <= 0:
        raise StartupError(f"the tap reads {c_tap:g} F")
    g_line = 2 * math.pi * q_hz * c_tap / line_q
    g_core = y_off.real
    g_tank = g_core + g_line
    if g_tank <= 0:
        raise StartupError(f"the tank reads a loss of {g_tank:g} S")
    g_pair = y_off.real - y_on.real
    return {"margin": g_pair / g_tank, "g_pair": g_pair, "g_tank": g_tank, "g_core": g_core,
            "g_line": g_line, "c_tap": c_tap}


def bench_figures(values, expected_q=None, pairs=PAIRS):
    """The bench's figures: the worst pair's margin and parts, and each pair's."""
    v_cm = value(values, "v_cm")
    off_v_cm = value(values, "off_v_cm")
    if abs(off_v_cm - v_cm) > BIAS_TOLERANCE:
        raise StartupError(f"the off state sits at {off_v_cm:.4f} V, not at the pairs' {v_cm:.4f} V")
    line_q = value(values, "line_q")
    if expected_q is not None and not math.isclose(line_q, expected_q, rel_tol=1e-9):
        raise StartupError(f"the deck ran at line Q {line_q:g}, the corner asks for {expected_q:g}")
    c_line = line_capacitance(admittance(values, "line_y", LINE_HZ))
    results = [pair_margin(admittance(values, f"on{k}", PROBE_HZ), admittance(values, f"off{k}", PROBE_HZ),
                           c_line, line_q) for k in range(pairs)]
    worst = min(range(pairs), key=lambda k: results[k]["margin"])
    parts = results[worst]
    figures = {
        "margin": parts["margin"],
        "worst_pair": worst,
        "g_pair_ms": parts["g_pair"] * 1e3,
        "g_tank_ms": parts["g_tank"] * 1e3,
        "g_core_ms": parts["g_core"] * 1e3,
        "g_line_ms": parts["g_line"] * 1e3,
        "c_tap_pf": parts["c_tap"] * 1e12,
        "c_line_pf": c_line * 1e12,
        "v_cm": v_cm,
        "line_q": line_q,
    }
    for k, result in enumerate(results):
        figures[f"margin_pair{k}"] = result["margin"]
        figures[f"g_pair{k}_ms"] = result["g_pair"] * 1e3
        figures[f"g_tank{k}_ms"] = result["g_tank"] * 1e3
    return figures


# RUN

def corner_q():
    text = os.environ.get("SIGNOFF_LINE_Q")
    if text is None:
        return None
    try:
        return float(text)
    except ValueError as error:
        raise StartupError(f"SIGNOFF_LINE_Q reads {text!r}") from error


def run_deck(folder):
    """Run the deck in `folder` with the kit header and cells from signoff, or at tt outside it."""
    folder = ringrun.bench_folder(folder, os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST"),
                                  float(os.environ.get("SIGNOFF_VDD", "1.8")))
    shutil.copy(ROOT / "benches" / DECK, folder / DECK)
    results = folder / RESULTS
    if results.exists():
        results.unlink()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "startup.log", "w") as log:
        finished = subprocess.run(["ngspice", "-b", DECK], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    text = (folder / "startup.log").read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "aborted" in line.lower()
           or "could not find a valid modelname" in line.lower() or "singular matrix" in line.lower()]
    if finished.returncode != 0 or bad or not results.exists():
        raise RunError(f"ngspice run failed (exit {finished.returncode}): " + "; ".join(bad[:5]))
    return results, cpu


def main(argv=None):
    parser = argparse.ArgumentParser(description="startup bench: start-up margin of the ring's pairs")
    parser.add_argument("--folder", default=None, help="run folder when signoff does not give one")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR") or args.folder
    if not folder:
        raise RunError("no run folder: SIGNOFF_DIR is not set and no folder was given")
    results, cpu = run_deck(folder)
    figures = bench_figures(read_results(results), corner_q())
    figures["sim_ns"] = 0
    figures["cpu_s"] = cpu + ringrun.cpu_self()
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RunError, StartupError) as error:
        print(f"startup bench: {error}", file=sys.stderr)
        sys.exit(1)
