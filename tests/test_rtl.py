import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))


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


@pytest.mark.parametrize("bench", sorted((ROOT / "tests" / "rtl").glob("test_*.sv")), ids=lambda p: p.stem)
def test_logic_smoke(tmp_path, bench):
    build = run(["iverilog", "-g2012", "-o", "smoke.vvp", str(bench)] + RTL, tmp_path)
    assert build.returncode == 0, build.stderr
    result = run(["vvp", "-n", "smoke.vvp"], tmp_path)
    verdicts = [line.strip() for line in result.stdout.splitlines() if line.strip() in ("PASS", "FAIL")]
    assert result.returncode == 0, result.stdout
    assert not any(line.startswith("FAIL") for line in result.stdout.splitlines()), result.stdout[-2000:]
    assert verdicts == ["PASS"], result.stdout[-2000:]
