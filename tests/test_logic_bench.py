import math

import numpy as np
import pytest

import logic_bench
import logic_cases
from aborot import cosim
from aborot.cosim import CONTROL, COARSE, DIR_WAIT, FINE, INTEGRATOR, NORM, CosimError, Job, Trace
from aborot.model import Plant, nominal

TDC_HEADER = (".subckt tdc start stop clear done " + " ".join(f"q{i}" for i in range(30))
              + "\n+ " + " ".join(f"q{i}" for i in range(30, 44)) + " vdd vss\n.ends\n")


def trace(**columns):
    length = len(next(iter(columns.values())))
    names = [name for name in Trace.__dataclass_fields__ if name != "t_ref"]
    arrays = {name: np.zeros(length, dtype=np.int64) for name in names}
    arrays["error"] = np.full(length, math.nan)
    arrays.update({name: np.asarray(value) for name, value in columns.items()})
    return Trace(t_ref=10e-9, **arrays)


# TDC PORTS FROM THE NETLIST

def test_tdc_width_from_the_outputs():
    assert logic_bench.tdc_width("* cells\n" + TDC_HEADER) == 44
    narrow = TDC_HEADER.replace("\n+ " + " ".join(f"q{i}" for i in range(30, 44)), "")
    assert logic_bench.tdc_width(narrow) == 30


@pytest.mark.parametrize("text", [
    ".subckt pfd ref div rst_n up dn sign vdd vss\n.ends\n",
    TDC_HEADER.replace(" q7 ", " "),
    TDC_HEADER.replace(".ends\n", ""),
])
def test_tdc_width_refuses_a_missing_or_garbled_subcircuit(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.tdc_width(text)


# RESET TEST LINE

def test_unknown_outputs_line():
    assert logic_bench.unknown_outputs("reset released\nunknown_outputs = 0\n") == 0
    assert logic_bench.unknown_outputs("unknown_outputs = 3") == 3


@pytest.mark.parametrize("text", ["", "unknown_outputs = x", "unknown_outputs = -1", "unknown_outputs =",
                                  "unknown_outputs = 0\nunknown_outputs = 0", "unknown_outputs: 0"])
def test_unknown_outputs_refuse_missing_or_garbled(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.unknown_outputs(text)


# TRACE MEASUREMENTS

@pytest.mark.parametrize("locked, cycle", [
    ([0, 0, 1, 0, 1, 1], 4),
    ([0, 1, 1, 1], 1),
    ([1, 1], 0),
    ([1, 0], None),
    ([0, 0], None),
])
def test_lock_cycle_is_the_start_of_the_last_held_run(locked, cycle):
    assert cosim.lock_cycle(trace(locked=locked)) == cycle


def test_lock_cycle_refuses_a_run_ending_in_loss_of_lock():
    assert cosim.lock_cycle(trace(locked=[0, 1, 1], lol=[0, 0, 1])) is None


def test_direction_starts_count_only_before_band_search():
    starts = trace(dco_en=[0, 1, 0, 1, 1, 0, 1, 1], state=[0, 1, 3, 1, 7, 11, 1, 7])
    assert logic_cases.direction_starts(starts) == 2
    assert list(logic_cases.rises([0, 1, 0, 1, 1, 0, 1, 1])) == [1, 3, 6]
    assert logic_cases.direction_starts(trace(dco_en=[1, 1, 0, 1], state=[1, 2, 3, 1])) == 1


def test_cold_start_faults_see_a_wrong_band_and_a_late_lock():
    base = nominal()
    job = Job(Plant(base), 4)
    good = trace(locked=[0, 1, 1, 1], coarse=[16, 16, 16, 16], error=[0.0, -4e-12, -5e-12, -4e-12])
    assert logic_cases.cold_start_faults(job, good, "good") == []
    wrong_band = trace(locked=[0, 1, 1, 1], coarse=[16, 17, 17, 17], error=[0.0] * 4)
    assert any("band 17" in fault for fault in logic_cases.cold_start_faults(job, wrong_band, "band"))
    offset = trace(locked=[0, 1, 1, 1], coarse=[16] * 4, error=[25e-12] * 4)
    assert any("mean error" in fault for fault in logic_cases.cold_start_faults(job, offset, "offset"))
    late = trace(locked=[0] * 1000 + [1], coarse=[16] * 1001)
    assert any("lock after" in fault for fault in logic_cases.cold_start_faults(job, late, "late"))



def test_worst_band_error_takes_the_largest_magnitude_in_either_order():
    base = nominal(coarse_step=12.6e6)
    jobs = [Job(Plant(base), 4), Job(Plant(base), 4)]
    low = trace(coarse=[16, 15])
    high = trace(coarse=[16, 16])
    assert logic_cases.band_error(jobs[0], low) == pytest.approx(-12.6e6)
    assert logic_cases.band_error(jobs[0], high) == pytest.approx(0.0, abs=1.0)
    assert logic_cases.worst_band_error(jobs, [low, high]) == pytest.approx(-12.6e6)
    assert logic_cases.worst_band_error(jobs, [high, low]) == pytest.approx(-12.6e6)
    above = trace(coarse=[16, 17])
    assert logic_cases.worst_band_error(jobs, [above, high]) == pytest.approx(12.6e6)


@pytest.mark.parametrize("runs, traces", [(0, 0), (2, 1), (1, 2)])
def test_worst_band_error_refuses_missing_runs(runs, traces):
    jobs = [Job(Plant(nominal()), 4)] * runs
    with pytest.raises(ValueError):
        logic_cases.worst_band_error(jobs, [trace(coarse=[16])] * traces)


def test_corner_plants_keep_the_dither_a_quarter_step():
    base = nominal(tdc_n=44, tdc_k=22, dither_step=9e-12 / 4)
    case = logic_cases.corner_plant(base, "ff", 0.5)
    params = case.jobs[0].plant.p
    assert (params.fine_step, params.coarse_step, params.tdc_step) == (71.9e3, 12.9e6, 6.31e-12)
    assert params.quarter == pytest.approx(6.31e-12 / 4)
    assert len(case.jobs) == 16
    assert params.band(16) + 256 * params.fine_step == pytest.approx(2.4e9 - 0.5 * 12.9e6)


# RUNNER

def manual_writes(fine):
    return cosim.sequential_writes([(DIR_WAIT, 6), (CONTROL, 0b10011), (COARSE, 16), (FINE, fine),
                                    (INTEGRATOR, fine), (NORM, 256)])


def test_runner_tracks_a_frequency_offset_to_its_code(tmp_path):
    # the band is 20 fine steps slow at mid code, so the integrator must settle 20 codes up
    params = nominal(f_centre=2.4e9 - 20 * 75e3, switch_on_phase=0.5)
    result = cosim.run_one(Plant(params), 1500, tmp_path, manual_writes(256))
    assert result.fine.size == 1500
    assert np.mean(result.fine[-100:]) == pytest.approx(276, abs=1.0)
    assert np.nanmean(result.error[-100:]) == pytest.approx(-4.5e-12, abs=1.2e-12)
    assert set(np.unique(result.dither[20:])) == {0, 1, 2, 3}
    assert result.state[-1] == 6 and result.locked[-1] == 1


def test_manual_start_runs_in_its_coarse_band_through_the_direction_check(tmp_path):
    # the coarse preset is written before the control write, as the loop bench writes it
    writes = cosim.sequential_writes([(COARSE, 17), (CONTROL, 0b011), (DIR_WAIT, 6), (FINE, 240),
                                      (INTEGRATOR, 240), (NORM, 256)])
    params = nominal(f_centre=2.4e9 - 15e6 + 16 * 75e3, switch_on_phase=0.5)
    result = cosim.run_one(Plant(params), 60, tmp_path, writes)
    switched_on = result.first("dco_en")
    released = result.first("div_rst_n")
    assert switched_on is not None and released is not None and released > switched_on + 6
    # the reset code runs only until the control write makes the start manual, then the preset
    assert result.coarse[switched_on] == 16
    assert np.all(result.coarse[switched_on + 3:released + 1] == 17)
    # the fine preset is loaded one cycle before the release, not before
    assert np.all(result.fine[switched_on:released - 1] == 256) and result.fine[released] == 240


def test_runner_runs_jobs_in_turn_from_reset(tmp_path):
    slow = nominal(f_centre=2.4e9 - 10 * 75e3, switch_on_phase=0.5)
    fast = nominal(f_centre=2.4e9 + 10 * 75e3, switch_on_phase=0.5)
    first, second = cosim.run([Job(Plant(slow), 600, manual_writes(256)),
                               Job(Plant(fast), 600, manual_writes(256))], tmp_path)
    assert np.mean(first.fine[-100:]) == pytest.approx(266, abs=1.0)
    assert np.mean(second.fine[-100:]) == pytest.approx(246, abs=1.0)
    assert first.dco_en[0] == 0 and second.dco_en[0] == 0


@pytest.mark.parametrize("writes", [[(700, NORM, 256)], [(3, NORM, 256), (3, FINE, 256)], [(-1, NORM, 0)]])
def test_runner_refuses_bad_writes(tmp_path, writes):
    with pytest.raises(CosimError):
        cosim.run_one(Plant(nominal()), 100, tmp_path, writes)


def test_runner_refuses_missing_rtl_and_mixed_jobs(tmp_path):
    with pytest.raises(CosimError):
        cosim.run_one(Plant(nominal()), 10, tmp_path, rtl=[])
    with pytest.raises(CosimError):
        cosim.run([Job(Plant(nominal()), 10), Job(Plant(nominal(f_ref=50e6)), 10)], tmp_path)
    with pytest.raises(CosimError):
        cosim.run([], tmp_path)


def test_tdc_width_beside_other_cells():
    kit = ".subckt sky130_fd_sc_hd__dfstp_1 CLK D SET_B VGND VNB VPB VPWR Q\n.ends\n"
    assert logic_bench.tdc_width(kit + TDC_HEADER + kit) == 44
    with pytest.raises(logic_bench.BenchError):
        logic_bench.tdc_width(TDC_HEADER.replace(".ends\n", "") + kit)


def test_lfsr_dither_sequence():
    # zero until the enable is seen, then the LFSR from 16'hACE1: 0, 0, 0, 2, 3
    assert list(logic_cases.lfsr_dither(8, 1)) == [0, 0, 0, 0, 0, 0, 2, 3]
    assert list(logic_cases.lfsr_dither(10, 3)) == [0, 0, 0, 0, 0, 0, 0, 0, 2, 3]


def test_band_search_steers_a_phase_on_target_into_the_range(tmp_path):
    # fast corner plant with band 16 on target: this start restarts the divider 215 ps late at every
    # trial of band 16, beyond the 154 ps range, and the search pulls it back with the fine code at 511
    base = nominal(tdc_n=44, tdc_k=22, dither_step=9e-12 / 4)
    job = logic_cases.corner_plant(base, "ff", 0.0).jobs[3]
    result = cosim.run([job], tmp_path)[0]
    search = result.state == cosim.BAND_SEARCH
    steered = np.nonzero(search & (result.fine == 511))[0]
    assert steered.size and np.all(result.coarse[steered] == 16)
    assert not np.any(search & (result.fine == 0))
    assert result.coarse[-1] == 16
    assert cosim.lock_cycle(result) is not None


def test_band_search_resolves_a_target_near_the_middle_of_two_bands(tmp_path):
    # slow corner plant, target 0.45 step above band 16: a drift over two cycles resolves one 15 ps step
    # against 126 ps a coarse step and picks band 17 from these starts, four cycles pick band 16
    base = nominal(tdc_n=44, tdc_k=22, dither_step=9e-12 / 4)
    case = logic_cases.cold_start(logic_cases.corner_base(base, "ss"), 0.45, phases=32)
    jobs = [case.jobs[index] for index in (4, 6, 9, 10)]
    results = cosim.run(jobs, tmp_path)
    assert [int(result.coarse[-1]) for result in results] == [16] * 4


def test_cold_start_lock_times_mark_no_lock(tmp_path):
    times = cosim.cold_start_lock_times(nominal().shifted(20.0), tmp_path, phases=2, positions=(0.0,),
                                        cycles=300)
    assert times.shape == (1, 2)
    assert np.isnan(times).all()


def test_cocotb_results_are_read(tmp_path):
    results = tmp_path / "results.xml"
    results.write_text('<testsuites><testsuite><testcase name="closed_loop"/></testsuite></testsuites>')
    assert cosim.failed_tests(results) == []
    results.write_text('<testsuites><testsuite><testcase name="closed_loop"><failure/></testcase>'
                       '</testsuite></testsuites>')
    assert cosim.failed_tests(results) == ["closed_loop"]
    for text in ("<testsuites><testsuite/></testsuites>", "<testsuites><testsuite>"):
        results.write_text(text)
        with pytest.raises(CosimError):
            cosim.failed_tests(results)
    with pytest.raises(CosimError):
        cosim.failed_tests(tmp_path / "missing.xml")


def test_runner_refuses_rtl_that_does_not_build(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module aborot_logic (input logic clk_ref\nendmodule\n")
    with pytest.raises(CosimError):
        cosim.run_one(Plant(nominal()), 10, tmp_path / "run", rtl=[broken])
