import math
from pathlib import Path

import pytest

import startup_bench
from aborot.ringrun import RunError
from startup_bench import StartupError

CASE = Path(__file__).parent / "cases" / "startup_results.txt"
OMEGA = 2 * math.pi * 2.4e9

# The case holds 6.4 pF of bare line (0.4 pF differential a tap), 0.6 pF differential on every tap with the
# pairs on, Re(Y_off) = 0.4 mS and Re(Y_on) = -4 mS, but -3 mS on pair 2, at line Q 10. So C_tap = 1 pF,
# the line loss is 2 pi 2.4 GHz 1 pF / 10 = 1.50796 mS, the tank 1.90796 mS, and the margins 4.4 / 1.90796
# and, on pair 2, 3.4 / 1.90796.
LINE_LOSS = OMEGA * 1e-12 / 10
TANK = 0.4e-3 + LINE_LOSS
MARGIN = 4.4e-3 / TANK
WORST = 3.4e-3 / TANK


def case_lines():
    return CASE.read_text().splitlines()


def write(tmp_path, lines):
    path = tmp_path / "startup_results.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def replace_row(lines, name, new_row):
    """The case with the number row under the names line holding `name` replaced."""
    index = next(i for i, line in enumerate(lines) if name in line.split())
    return lines[:index + 1] + [new_row] + lines[index + 2:]


# KNOWN ANSWERS

def test_case_gives_known_margin_and_parts():
    figures = startup_bench.bench_figures(startup_bench.read_results(CASE), expected_q=10)
    assert figures["margin"] == pytest.approx(WORST, rel=1e-6)
    assert figures["worst_pair"] == 2
    assert figures["g_pair_ms"] == pytest.approx(3.4, rel=1e-6)
    assert figures["g_tank_ms"] == pytest.approx(TANK * 1e3, rel=1e-6)
    assert figures["g_core_ms"] == pytest.approx(0.4, rel=1e-6)
    assert figures["g_line_ms"] == pytest.approx(1.507964, rel=1e-6)
    assert figures["c_tap_pf"] == pytest.approx(1.0, rel=1e-6)
    assert figures["c_line_pf"] == pytest.approx(0.4, rel=1e-6)
    assert figures["v_cm"] == pytest.approx(0.85)
    for k in (0, 1, 3):
        assert figures[f"margin_pair{k}"] == pytest.approx(MARGIN, rel=1e-6)
        assert figures[f"g_pair{k}_ms"] == pytest.approx(4.4, rel=1e-6)


def test_line_capacitance_is_differential_and_per_tap():
    # 8 pF over the whole bare ring is 1 pF a tap node, 0.5 pF differential
    y_line = complex(0.0, 2 * math.pi * 1e6 * 8e-12)
    assert startup_bench.line_capacitance(y_line) == pytest.approx(0.5e-12, rel=1e-9)


def test_pair_margin_known_answer():
    # C_tap 0.3 + 0.7 = 1 pF; line 1.50796 mS; tank 2.00796 mS; pair 0.5 + 5.5 = 6 mS
    result = startup_bench.pair_margin(complex(-5.5e-3, OMEGA * 0.7e-12), complex(0.5e-3, OMEGA * 0.65e-12),
                                       0.3e-12, 10)
    assert result["g_pair"] == pytest.approx(6e-3, rel=1e-9)
    assert result["c_tap"] == pytest.approx(1e-12, rel=1e-9)
    assert result["g_line"] == pytest.approx(LINE_LOSS, rel=1e-9)
    assert result["margin"] == pytest.approx(6e-3 / (0.5e-3 + LINE_LOSS), rel=1e-9)


def test_line_loss_follows_q_and_not_the_probe_frequency():
    y_on, y_off = complex(-4e-3, OMEGA * 0.6e-12), complex(0.4e-3, OMEGA * 0.5e-12)
    at_q10 = startup_bench.pair_margin(y_on, y_off, 0.4e-12, 10)
    at_q20 = startup_bench.pair_margin(y_on, y_off, 0.4e-12, 20)
    assert at_q20["g_line"] == pytest.approx(at_q10["g_line"] / 2, rel=1e-9)
    # the same tap read at 2.08 GHz: same capacitance, same R C / L of the line
    omega = 2 * math.pi * 2.08e9
    low = startup_bench.pair_margin(complex(-4e-3, omega * 0.6e-12), complex(0.4e-3, omega * 0.5e-12),
                                    0.4e-12, 10, probe_hz=2.08e9)
    assert low["g_line"] == pytest.approx(at_q10["g_line"], rel=1e-9)


def test_sign_of_the_pair_conductance():
    y_off = complex(0.4e-3, OMEGA * 0.6e-12)
    gaining = startup_bench.pair_margin(complex(-4e-3, OMEGA * 0.6e-12), y_off, 0.4e-12, 10)
    lossy = startup_bench.pair_margin(complex(0.6e-3, OMEGA * 0.6e-12), y_off, 0.4e-12, 10)
    assert gaining["margin"] == pytest.approx(4.4e-3 / TANK, rel=1e-9)
    assert lossy["margin"] == pytest.approx(-0.2e-3 / TANK, rel=1e-9)


def test_on_and_off_swapped_fails():
    # the off state would then read a negative loss
    with pytest.raises(StartupError, match="tank"):
        startup_bench.pair_margin(complex(0.4e-3, OMEGA * 0.6e-12), complex(-4e-3, OMEGA * 0.6e-12), 0.4e-12, 10)


# WORST PAIR

@pytest.mark.parametrize("weak", [0, 3])
def test_worst_pair_is_found_in_either_place(tmp_path, weak):
    lines = case_lines()
    lines = replace_row(lines, "on2_re", " 2.4000000000e+09  -4.0000000000e-03  9.0477868423e-03")
    lines = replace_row(lines, f"on{weak}_re", " 2.4000000000e+09  -2.0000000000e-03  9.0477868423e-03")
    figures = startup_bench.bench_figures(startup_bench.read_results(write(tmp_path, lines)))
    assert figures["worst_pair"] == weak
    assert figures["margin"] == pytest.approx(2.4e-3 / TANK, rel=1e-6)
    assert figures[f"margin_pair{3 - weak}"] == pytest.approx(MARGIN, rel=1e-6)


# REFUSALS

def test_missing_file_fails(tmp_path):
    with pytest.raises(StartupError):
        startup_bench.read_results(tmp_path / "none.txt")


@pytest.mark.parametrize("row", [
    " 2.4000000000e+09  -4.0000000000e-03  garbled",
    " 2.4000000000e+09  -4.0000000000e-03",
    " 2.4000000000e+09  nan  9.0477868423e-03",
])
def test_garbled_row_fails(tmp_path, row):
    with pytest.raises(StartupError):
        startup_bench.read_results(write(tmp_path, replace_row(case_lines(), "on1_re", row)))


def test_cut_file_fails(tmp_path):
    with pytest.raises(StartupError):
        startup_bench.read_results(write(tmp_path, case_lines()[:-1]))


def test_missing_pair_fails(tmp_path):
    values = startup_bench.read_results(write(tmp_path, case_lines()[:-2]))
    with pytest.raises(StartupError, match="off3_re"):
        startup_bench.bench_figures(values)


def test_repeated_vector_fails(tmp_path):
    lines = case_lines()
    with pytest.raises(StartupError):
        startup_bench.read_results(write(tmp_path, lines + lines[-2:]))


def test_probe_at_another_frequency_fails(tmp_path):
    lines = replace_row(case_lines(), "off1_re", " 2.0000000000e+09  4.0000000000e-04  8.0000000000e-03")
    with pytest.raises(StartupError, match="off1_re"):
        startup_bench.bench_figures(startup_bench.read_results(write(tmp_path, lines)))


def test_off_state_at_another_bias_fails(tmp_path):
    lines = replace_row(case_lines(), "off_v_cm", " 1.8000000000e+00  8.6000000000e-01")
    with pytest.raises(StartupError, match="off state"):
        startup_bench.bench_figures(startup_bench.read_results(write(tmp_path, lines)))


def test_line_q_other_than_the_corner_fails():
    with pytest.raises(StartupError, match="line Q"):
        startup_bench.bench_figures(startup_bench.read_results(CASE), expected_q=11)


def test_bare_line_without_capacitance_fails(tmp_path):
    lines = replace_row(case_lines(), "line_y_re", " 1.0000000000e+06  1.0000000000e-08  0.0000000000e+00")
    with pytest.raises(StartupError, match="bare line"):
        startup_bench.bench_figures(startup_bench.read_results(write(tmp_path, lines)))


def test_garbled_corner_q_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_LINE_Q", "ten")
    with pytest.raises(StartupError):
        startup_bench.corner_q()


def test_missing_kit_header_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "nokit_header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(RunError):
        startup_bench.run_deck(tmp_path / "run")
