import os
import resource
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECK = "ring.sp"
INCLUDE = "ring_run.inc"
CONTROL_EDGE = 100e-12         # edge of the logic's output cells
TRTOL_MAX = 100


class RunError(RuntimeError):
    """A ring run could not be set up or did not complete."""


def cpu_self():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def standalone_files(folder, vdd=1.8):
    """Kit header at tt and the project's cells, for runs outside signoff."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RunError("PDK_ROOT is not set")
    header = Path(folder) / "standalone_header.spice"
    header.write_text(f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 27\n"
                      f".param vdd={vdd}\n.param line_q=11\n.param line_c=1.0\n")
    netlist = Path(folder) / "standalone_cells.spice"
    cells = sorted(p for p in (ROOT / "circuits").glob("*.spice") if not p.name.startswith("aborot_"))
    kit = f"{pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    netlist.write_text(f".include {kit}\n" + "".join(p.read_text() for p in cells))
    return header, netlist


def ngspice_errors(log):
    """Lines of an ngspice log that void its run."""
    return [line for line in log.splitlines()
            if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line.lower()
            or "timestep too small" in line.lower() or "could not find a valid modelname" in line.lower()]


def bench_folder(folder, header, netlist, vdd):
    """`folder` with the kit header and the project's cells in it as header.spice and cells.spice."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not header or not netlist:
        header, netlist = standalone_files(folder, vdd)
    for source, name in ((header, "header.spice"), (netlist, "cells.spice")):
        if not Path(source).is_file():
            raise RunError(f"{source} is missing")
        target = folder / name
        if not target.exists() or not target.samefile(source):
            shutil.copy(source, target)
    return folder


class RingRun:
    """One bench's folder: header, cells, the ring level and the deck; counts ngspice's CPU time."""

    def __init__(self, folder, header, netlist, vdd):
        self.folder = bench_folder(folder, header, netlist, vdd)
        self.vdd = vdd
        self.cpu = 0.0
        self.simulated = 0.0
        (self.folder / "levels.spice").write_text((ROOT / "circuits" / "aborot_ring.spice").read_text())
        shutil.copy(ROOT / "benches" / DECK, self.folder / DECK)

    def run(self, name, include_text, stop):
        """Run the deck with `include_text` as its include; the include writes `name`_waves.txt."""
        (self.folder / INCLUDE).write_text(include_text)
        (self.folder / f"{name}.inc").write_text(include_text)
        waves = self.folder / f"{name}_waves.txt"
        if waves.exists():
            waves.unlink()
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(self.folder / f"{name}.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", DECK], cwd=self.folder, stdout=log, stderr=subprocess.STDOUT)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        bad = ngspice_errors((self.folder / f"{name}.log").read_text(errors="replace"))
        if result.returncode != 0 or bad or not waves.exists():
            raise RunError(f"ngspice run {name} failed (exit {result.returncode}): " + "; ".join(bad[:5]))
        self.simulated += stop
        return waves


def open_run(folder=None):
    """The bench's RingRun from signoff's environment, or in `folder` outside signoff."""
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    folder = os.environ.get("SIGNOFF_DIR") or folder
    if not folder:
        raise RunError("no run folder: SIGNOFF_DIR is not set and no folder was given")
    return RingRun(folder, os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST"), vdd)


# STIMULUS

def pwl(levels, edge=CONTROL_EDGE):
    """PWL text for a control that holds levels[i][1] from time levels[i][0]; the first entry starts at 0."""
    if not levels or levels[0][0] != 0.0:
        raise RunError("a control's levels must start at t = 0")
    points = [(0.0, levels[0][1])]
    for (start, level), (_, before) in zip(levels[1:], levels[:-1]):
        if start <= points[-1][0]:
            raise RunError("a control's changes must come in order, an edge apart")
        if level != before:
            points += [(start, before), (start + edge, level)]
    return "PWL(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def bit_levels(changes, bit, vdd):
    """Levels of one code bit from [(time, code), ...]."""
    return [(time, vdd * ((code >> bit) & 1)) for time, code in changes]


def code_sources(prefix, changes, bits, vdd):
    """One PWL source a bit for a code that changes at the given times."""
    for _, code in changes:
        if not 0 <= code < 2 ** bits:
            raise RunError(f"code {code} does not fit {bits} bits")
    return [f"V{prefix}{bit} {prefix}{bit} 0 {pwl(bit_levels(changes, bit, vdd))}" for bit in range(bits)]


def control_block(stop, max_step, vectors, waves, method="trap", trtol=None, first_step=1e-12):
    """Transient of `stop` s at steps of at most `max_step`, KLU, one thread; writes the vectors to `waves`.
    `trtol` sets ngspice's truncation-error tolerance (default 7); a smaller value tightens it."""
    if method not in ("trap", "gear"):
        raise RunError(f"unknown integration method {method}")
    if trtol is not None and not 0 < trtol <= TRTOL_MAX:
        raise RunError(f"trtol {trtol} outside 0 to {TRTOL_MAX:g}")
    return [
        f".option method={method}" + (f" trtol={trtol:g}" if trtol is not None else ""),
        ".options klu",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(vectors),
        f"tran {first_step * 1e12:g}p {stop:.6e} 0 {max_step:.3e}",
        f"wrdata {waves} " + " ".join(vectors),
        ".endc",
        "",
    ]
