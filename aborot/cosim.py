import math
import os
import pickle
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import RisingEdge, Timer

from aborot.model import Controls, Plant, thermometer

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "benches" / "logic_top.sv"
JOBS_VARIABLE = "ABOROT_COSIM_FOLDER"

# REGISTER MAP
STATUS = 1
CONTROL = 0
COARSE = 2
FINE = 3
INTEGRATOR = 4
NORM = 7
LOCK_COUNT = 8
DIR_WAIT = 11

# SEQUENCER STATES (status[11:8])
TRACK = 6
BAND_SEARCH = 7
ACQUIRE = 8
CAL_FAIL = 12

# First edge after the release of rst_n on which a write lands. The reset synchroniser holds the
# logic in reset over edges 0 and 1.
FIRST_WRITE = 2


class CosimError(RuntimeError):
    pass


@dataclass
class Job:
    """One closed-loop run from the release of reset.

    `writes` holds (edge, address, data): the logic registers each write on that clk_ref edge,
    counted from 0 at the first edge after rst_n rises. `reads` holds (edge, address): the bus
    addresses that register over that edge in place of status, and the trace's rdata holds it after
    the edge.
    """

    plant: Plant
    cycles: int
    writes: list = field(default_factory=list)
    reset_cycles: int = 4
    reads: list = field(default_factory=list)


@dataclass
class Trace:
    """Per-cycle record of a run, one entry per clk_ref edge after the release of reset."""

    error: np.ndarray          # t(div) - t(ref) at the TDC, seconds, nan without a STOP edge
    code: np.ndarray           # TDC code captured on clk_retime
    coarse: np.ndarray
    fine: np.ndarray
    frequency: np.ndarray      # DCO frequency after the edge, Hz
    dco_en: np.ndarray
    dco_dir: np.ndarray
    div_rst_n: np.ndarray
    dither: np.ndarray
    pfd_sign: np.ndarray
    dir_sense: np.ndarray
    locked: np.ndarray
    lol: np.ndarray
    cal_fail: np.ndarray
    status: np.ndarray         # status register, -1 on a cycle that read another register
    state: np.ndarray          # status[11:8], carried over cycles with no status read
    dir_fault: np.ndarray
    restarts: np.ndarray
    t_ref: float
    rdata: np.ndarray | None = None   # bus read data after each edge, whichever register it addressed

    def first(self, flag):
        """First cycle on which an array of this trace is nonzero, or None."""
        hits = np.nonzero(getattr(self, flag))[0]
        return int(hits[0]) if hits.size else None


def sequential_writes(pairs, first=FIRST_WRITE):
    """(address, data) pairs written on consecutive edges from `first` on."""
    return [(first + index, address, data) for index, (address, data) in enumerate(pairs)]


# HOST SIDE

def build(folder, params, rtl=None):
    """Compile the logic and the cosim top into `folder`/sim with Icarus."""
    from cocotb_tools.runner import get_runner

    sources = sorted((ROOT / "rtl").glob("*.sv")) if rtl is None else list(rtl)
    if not sources:
        raise CosimError("no RTL sources")
    runner = get_runner("icarus")
    try:
        runner.build(
            sources=[*sources, TOP],
            hdl_toplevel="logic_top",
            build_dir=Path(folder) / "sim",
            parameters=top_parameters(params),
            timescale=("1ps", "1ps"),
            always=True,
            log_file=Path(folder) / "build.log",
        )
    except (SystemExit, RuntimeError) as error:
        raise CosimError(f"iverilog failed ({error}); see {Path(folder) / 'build.log'}") from error
    return runner


def top_parameters(params):
    return {
        "N": params.tdc_n,
        "K": params.tdc_k,
        "HALF_PERIOD": round(params.t_ref / 2 * 1e12),
        "RETIME_DELAY": round(params.retime_delay * 1e12),
    }


def run(jobs, folder, rtl=None):
    """Run each job in turn in one Icarus process built in `folder`; returns one Trace a job."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not jobs:
        raise CosimError("no jobs")
    shared = top_parameters(jobs[0].plant.p)
    if any(top_parameters(job.plant.p) != shared for job in jobs):
        raise CosimError("jobs in one run must share the reference period, TDC size and retiming delay")

    for job in jobs:
        edges = [edge for edge, _, _ in job.writes]
        if len(set(edges)) != len(edges) or any(not 0 <= edge < job.cycles for edge in edges):
            raise CosimError(f"writes on edges {edges} in a run of {job.cycles} cycles")
        reads = [edge for edge, _ in job.reads]
        if len(set(reads)) != len(reads) or set(reads) & set(edges) or \
                any(not 0 <= edge < job.cycles for edge in reads):
            raise CosimError(f"reads on edges {reads} beside writes on {edges} in a run of {job.cycles} cycles")

    runner = build(folder, jobs[0].plant.p, rtl)
    for stale in folder.glob("trace_*.npz"):
        stale.unlink()
    with open(folder / "jobs.pkl", "wb") as handle:
        pickle.dump(jobs, handle)

    # under pytest the cocotb runner exits on a failed test, so both ways end here
    try:
        results = runner.test(
            test_module="aborot.cosim",
            hdl_toplevel="logic_top",
            build_dir=folder / "sim",
            test_dir=folder,
            extra_env={JOBS_VARIABLE: str(folder)},
            log_file=folder / "cosim.log",
            results_xml=str(folder / "results.xml"),
        )
    except (SystemExit, RuntimeError) as error:
        raise CosimError(f"the cosim failed ({error}); see {folder / 'cosim.log'}") from error
    failures = failed_tests(results)
    if failures:
        raise CosimError(f"the cosim failed ({failures}); see {folder / 'cosim.log'}")

    traces = []
    for index in range(len(jobs)):
        path = folder / f"trace_{index}.npz"
        if not path.exists():
            raise CosimError(f"job {index} left no trace")
        with np.load(path) as data:
            arrays = {name: data[name] for name in data.files if name != "t_ref"}
            traces.append(Trace(t_ref=float(data["t_ref"]), **arrays))
    return traces


def failed_tests(results):
    try:
        tree = ElementTree.parse(results)
    except (OSError, ElementTree.ParseError) as error:
        raise CosimError(f"no readable cocotb results: {error}") from error
    cases = list(tree.getroot().iter("testcase"))
    if not cases:
        raise CosimError("the cocotb results hold no test")
    return [case.get("name") for case in cases
            if case.find("failure") is not None or case.find("error") is not None]


def run_one(plant, cycles, folder, writes=(), rtl=None):
    return run([Job(plant, cycles, list(writes))], folder, rtl)[0]


# LOCK TIME

def lock_cycle(trace):
    """Cycle from the release of reset after which `locked` stays high to the end, or None."""
    locked = trace.locked.astype(bool)
    if not locked[-1] or trace.lol[-1]:
        return None
    low = np.nonzero(~locked)[0]
    return int(low[-1] + 1) if low.size else 0


def cold_start_lock_times(params, folder, phases=8, positions=(0.0, 0.25, 0.5, 0.75, 1.0),
                          cycles=1500, writes=(), start_state=ACQUIRE, rtl=None):
    """Lock times from the release of reset, seconds, shape (len(positions), phases); nan where no lock.

    Each run moves the DCO bands down by `position` coarse steps, so the target lies that far
    above the band it started in, and moves the reference late by index / phases of a period after
    the divider release in `start_state`, which sets the starting phase of acquisition. A lock
    time counts the edges up to the one after which the flag holds to the end of the run.
    """
    jobs = []
    for position in positions:
        for index in range(phases):
            shift = index / phases * params.t_ref
            changed = params.shifted(position).with_changes(start_shift=shift, start_state=start_state,
                                                            seed=params.seed + index)
            jobs.append(Job(Plant(changed), cycles, list(writes)))
    traces = run(jobs, folder, rtl)
    times = np.full(len(jobs), math.nan)
    for index, trace in enumerate(traces):
        cycle = lock_cycle(trace)
        if cycle is not None:
            times[index] = (cycle + 1) * trace.t_ref
    return times.reshape(len(positions), phases)


# SIMULATOR SIDE

COLUMNS = ("code", "coarse", "fine", "dco_en", "dco_dir", "div_rst_n", "dither", "pfd_sign", "dir_sense",
           "locked", "lol", "cal_fail", "status", "state", "dir_fault", "restarts", "rdata")


def unpack(value):
    coarse = value & 0x1F
    fine = (value >> 5) & 0x1FF
    dco_en = (value >> 14) & 1
    dco_dir = (value >> 15) & 1
    div_rst_n = (value >> 16) & 1
    dither = (value >> 17) & 3
    clear_seen = (value >> 19) & 1
    locked = (value >> 20) & 1
    lol = (value >> 21) & 1
    cal_fail = (value >> 22) & 1
    rdata = (value >> 23) & 0xFFFF
    return coarse, fine, dco_en, dco_dir, div_rst_n, dither, clear_seen, locked, lol, cal_fail, rdata


def pack(n, code, up, dn, sign, dir_sense, rst_n, we=0, address=STATUS, data=0):
    word = thermometer(code)
    word |= up << n | dn << (n + 1) | sign << (n + 2) | dir_sense << (n + 3) | rst_n << (n + 4)
    word |= we << (n + 5) | address << (n + 6) | data << (n + 10)
    return word


async def run_job(dut, job, period_ps):
    plant = job.plant
    n = plant.p.tdc_n
    writes = {edge: (address, data) for edge, address, data in job.writes}
    reads = dict(job.reads)

    # reset, with the bus parked on status
    dut.drive.value = pack(n, 0, 0, 0, 0, 0, 0)
    for _ in range(job.reset_cycles):
        await Timer(period_ps, "ps")
    we, address, data = (1, *writes[0]) if 0 in writes else (0, reads.get(0, STATUS), 0)
    dut.drive.value = pack(n, 0, 0, 0, 0, 0, 1, we, address, data)

    rows = []
    errors = []
    frequencies = []
    state = dir_fault = restarts = 0
    status = -1
    status_valid = address == STATUS
    tick = Timer(period_ps, "ps")
    observe = dut.observe
    drive = dut.drive

    for k in range(job.cycles):
        await tick
        try:
            value = observe.value.to_unsigned()
        except ValueError as failure:
            raise CosimError(f"unknown logic output after edge {k}: {observe.value}") from failure
        (coarse, fine, dco_en, dco_dir, div_rst_n, dither, clear_seen, locked, lol, cal_fail,
         rdata) = unpack(value)

        # the bus reads status on this edge unless a write is on it; the flags then carry over
        if status_valid:
            status = rdata
            state = (rdata >> 8) & 0xF
            dir_fault = (rdata >> 3) & 1
            restarts = (rdata >> 5) & 3
        else:
            status = -1

        result = plant.cycle(Controls(coarse, fine, dco_en, dco_dir, div_rst_n, dither, clear_seen, state))

        if k + 1 in writes:
            we, address, data = 1, *writes[k + 1]
        else:
            we, address, data = 0, reads.get(k + 1, STATUS), 0
        drive.value = pack(n, result.code, result.pfd_up, result.pfd_dn, result.pfd_sign,
                           result.dir_sense, 1, we, address, data)
        status_valid = address == STATUS

        errors.append(result.error)
        frequencies.append(result.frequency)
        rows.append((result.code, coarse, fine, dco_en, dco_dir, div_rst_n, dither, result.pfd_sign,
                     result.dir_sense, locked, lol, cal_fail, status, state, dir_fault, restarts, rdata))

    table = np.array(rows, dtype=np.int64).reshape(job.cycles, len(COLUMNS))
    columns = {name: table[:, index].copy() for index, name in enumerate(COLUMNS)}
    return dict(columns, error=np.array(errors, dtype=float), frequency=np.array(frequencies, dtype=float),
                t_ref=plant.p.t_ref)


@cocotb.test()
async def closed_loop(dut):
    """Every job of the run folder in turn, each from a fresh reset."""
    folder = Path(os.environ[JOBS_VARIABLE])
    with open(folder / "jobs.pkl", "rb") as handle:
        jobs = pickle.load(handle)
    period_ps = 2 * top_parameters(jobs[0].plant.p)["HALF_PERIOD"]

    # wake 1 ns after each rising clk_ref edge
    await RisingEdge(dut.clk_ref)
    await Timer(1000, "ps")
    for index, job in enumerate(jobs):
        trace = await run_job(dut, job, period_ps)
        np.savez(folder / f"trace_{index}.npz", **trace)
