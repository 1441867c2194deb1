import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
RESET_BENCH = ROOT / "benches" / "logic_reset.sv"


def run(command, cwd):
    tool = shutil.which(command[0])
    assert tool, f"{command[0]} is not installed"
    env = dict(os.environ, TMPDIR="/tmp")
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True, env=env, timeout=600)


def test_icarus_reads_logic(tmp_path):
    result = run(["iverilog", "-g2012", "-o", "logic.vvp"] + RTL, tmp_path)
    assert result.returncode == 0, result.stderr


def test_verilator_lint(tmp_path):
    result = run(["verilator", "--lint-only", "-Wall", "--top-module", "aborot_logic"] + RTL, tmp_path)
    assert result.returncode == 0, result.stderr


def test_yosys_slang_synthesis(tmp_path):
    script = f"read_slang {' '.join(RTL)}; synth -top aborot_logic; stat"
    result = run(["yosys", "-q", "-p", script], tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr


def smoke(tmp_path, bench, rtl):
    build = run(["iverilog", "-g2012", "-I", str(ROOT / "tests" / "rtl"), "-o", "smoke.vvp", str(bench)]
                + [str(p) for p in rtl], tmp_path)
    assert build.returncode == 0, build.stderr
    result = run(["vvp", "-n", "smoke.vvp"], tmp_path)
    assert result.returncode == 0, result.stdout
    return result.stdout


@pytest.mark.parametrize("bench", sorted((ROOT / "tests" / "rtl").glob("test_*.sv")), ids=lambda p: p.stem)
def test_logic_smoke(tmp_path, bench):
    output = smoke(tmp_path, bench, RTL)
    verdicts = [line.strip() for line in output.splitlines() if line.strip() in ("PASS", "FAIL")]
    assert not any(line.startswith("FAIL") for line in output.splitlines()), output[-2000:]
    assert verdicts == ["PASS"], output[-2000:]


def test_smoke_catches_dither_sign(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    patch = ROOT / "tests" / "faults" / "logic_dither_sign.patch"
    applied = run(["patch", "-p1", "-i", str(patch)], tmp_path)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    output = smoke(tmp_path, ROOT / "tests" / "rtl" / "test_logic_smoke.sv", sorted((tmp_path / "rtl").glob("*.sv")))
    verdicts = [line.strip() for line in output.splitlines() if line.startswith(("PASS", "FAIL:"))]
    failed = [line for line in output.splitlines() if line.startswith("FAIL at")]
    assert verdicts and verdicts[-1].startswith("FAIL:"), output[-2000:]
    assert any("first step fine" in line or "locked at edge" in line for line in failed), output[-2000:]


# RESET BENCH

def reset_bench(tmp_path, rtl):
    build = run(["iverilog", "-g2012", "-o", "reset.vvp", str(RESET_BENCH)] + [str(p) for p in rtl], tmp_path)
    assert build.returncode == 0, build.stderr
    result = run(["vvp", "-n", "reset.vvp"], tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    lines = [line for line in result.stdout.splitlines() if line.strip()]
    assert len(lines) == 1, result.stdout
    match = re.fullmatch(r"unknown_outputs = (\d+)", lines[0])
    assert match, lines[0]
    return int(match.group(1))


def patched_rtl(tmp_path, name, old, new):
    folder = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", folder)
    text = (folder / name).read_text()
    assert text.count(old) == 1, f"{old!r} not found once in {name}"
    (folder / name).write_text(text.replace(old, new))
    return sorted(folder.glob("*.sv"))


def test_reset_bench_clean(tmp_path):
    assert reset_bench(tmp_path, RTL) == 0


def test_reset_bench_counts_flop_without_reset(tmp_path):
    # fine stays unknown until the loop runs: nine bits on the port and at address 3, twice
    rtl = patched_rtl(tmp_path, "aborot_filter.sv", "      fine       <= MidScale;\n", "")
    assert reset_bench(tmp_path, rtl) == 36


def test_reset_bench_counts_undriven_output(tmp_path):
    # cal_fail floats, on its port and in status bit 2, in reset and after it
    rtl = patched_rtl(tmp_path, "aborot_logic.sv", ".cal_fail       (cal_fail)", ".cal_fail       ()")
    assert reset_bench(tmp_path, rtl) == 4


def test_reset_bench_reads_every_address(tmp_path):
    # twelve bits at address 15, the last one read, in reset and after it
    rtl = patched_rtl(tmp_path, "aborot_regs.sv", "      AddrGain:       reg_rdata[11:0] = gain;\n",
                      "      AddrGain:       reg_rdata = {4'bxxxx, gain[11:8], 8'hxx};\n")
    assert reset_bench(tmp_path, rtl) == 24


def test_reset_bench_fails_without_logic(tmp_path):
    build = run(["iverilog", "-g2012", "-o", "reset.vvp", str(RESET_BENCH)], tmp_path)
    assert build.returncode != 0
