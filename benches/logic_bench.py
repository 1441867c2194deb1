import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from aborot import cosim  # noqa: E402
from aborot.netlist import NetlistError, logical_lines  # noqa: E402
from aborot.model import nominal  # noqa: E402

import logic_cases  # noqa: E402

DITHER_BITS = 2
RESET_BENCH = ROOT / "benches" / "logic_reset.sv"
RESET_LINE = re.compile(r"^unknown_outputs\s*=\s*(\S+)\s*$")


class BenchError(RuntimeError):
    pass


# TDC FROM THE NETLIST

def tdc_width(text):
    """Output word width of the tdc subcircuit."""
    try:
        lines = logical_lines(text)
    except NetlistError as error:
        raise BenchError(f"netlist: {error}") from error
    ports = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if ports is None and keyword == ".subckt" and len(words) > 1 and words[1].lower() == "tdc":
            ports = [word.lower() for word in words[2:] if "=" not in word]
        elif ports is not None and keyword in (".subckt", ".ends"):
            if keyword == ".subckt":
                raise BenchError("the tdc subcircuit has no .ends")
            break
    else:
        raise BenchError("the netlist has no whole tdc subcircuit")

    outputs = sorted(int(port[1:]) for port in ports if re.fullmatch(r"q\d+", port))
    if not outputs or outputs != list(range(len(outputs))):
        raise BenchError(f"tdc outputs are not q0 to qN-1: {outputs}")
    return len(outputs)


# RESET TEST

def unknown_outputs(text):
    """The count from the reset testbench's one 'unknown_outputs = N' line."""
    found = [RESET_LINE.match(line.strip()) for line in text.splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise BenchError(f"the reset test printed {len(found)} unknown_outputs lines")
    value = found[0].group(1)
    if not value.isdigit():
        raise BenchError(f"the reset test printed unknown_outputs = {value}")
    return int(value)


def reset_test(folder):
    if not RESET_BENCH.exists():
        raise BenchError(f"no reset testbench {RESET_BENCH.relative_to(ROOT)}")
    sources = [str(RESET_BENCH)] + sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    build = subprocess.run(["iverilog", "-g2012", "-o", "logic_reset.vvp"] + sources, cwd=folder,
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError("iverilog failed on the reset test:\n" + build.stderr)
    result = subprocess.run(["vvp", "-n", "logic_reset.vvp"], cwd=folder, capture_output=True, text=True,
                            timeout=600)
    (Path(folder) / "logic_reset.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the reset test exited with {result.returncode}")
    return unknown_outputs(result.stdout)


# MAIN

def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic_bench")).resolve()
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise BenchError("SIGNOFF_NETLIST is not set")
    folder.mkdir(parents=True, exist_ok=True)
    n = tdc_width(Path(netlist).read_text())
    bits = DITHER_BITS

    # the plan's nominal plant at typical: 2.4 GHz at coarse 16 and fine 256, 15 MHz a coarse step,
    # 75 kHz a fine step, a 9 ps TDC step with code N/2 at zero, a dither step of step / 4
    base = nominal(tdc_n=n, tdc_k=n // 2)
    base = base.with_changes(dither_step=base.tdc_step / 2 ** bits)
    print(f"plant: N {n}, K {n // 2}, dither {bits} bits, loop gain {base.loop_gain():.4f} steps a cycle "
          "a fine step")

    cases = logic_cases.all_cases(base)
    jobs = [job for case in cases for job in case.jobs]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.time()
    traces = cosim.run(jobs, folder / "cosim")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    cycles = sum(job.cycles + job.reset_cycles for job in jobs)
    print(f"cosim: {len(jobs)} runs, {cycles} cycles, {time.time() - start:.1f} s, "
          f"{cpu:.1f} s of CPU with the build, {cycles / cpu:.0f} cycles a CPU second")

    failures = 0
    flagged = 1
    index = 0
    for case in cases:
        mine = traces[index:index + len(case.jobs)]
        index += len(case.jobs)
        faults, summary = case.judge(case, mine)
        if faults:
            failures += 1
        if case.flags_calibration and faults:
            flagged = 0
        print(f"case {case.name}: {'FAIL' if faults else 'pass'} ({summary})")
        for fault in faults:
            print(f"    {fault}")
    if not any(case.flags_calibration for case in cases):
        raise BenchError("no case of a calibration that cannot succeed")

    print(f"failures = {failures}")
    print(f"cases = {len(cases)}")
    print(f"cal_fail_flagged = {flagged}")
    print(f"unknown_outputs = {reset_test(folder)}")
    print(f"sim_ns = {cycles * base.t_ref * 1e9:.0f}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(u.ru_utime + u.ru_stime for u in usage):.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, cosim.CosimError, OSError, ValueError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
