# Aborot

Aborot is an all-digital PLL IP in SKY130 (1.8 V ± 5 %, −40 to 100 °C) that delivers eight phases of 2.4 GHz
from a 100 MHz reference to the PHY of a 4.8 Gb/s DRAM interface. The oscillator is a four-segment rotary
travelling-wave ring whose eight taps are the eight phases, 52.1 ps apart. The direction of the wave is set by
the order in which the four cross-coupled pairs are switched on, checked by a symmetric arbiter on p000 and
p090, and retried by the sequencer when it is wrong. A vernier TDC compares the buffered reference with the
divided clock (TSPC ÷2 ÷2 ÷6), and SystemVerilog logic closes the loop with a PI filter at 100 MHz.

```
 ref_in ─► ref_buffer ─► ref_clk ─┬──────────────► tdc start ─┐
                                  ├─► pfd ref                  │ tdc_q[43:0], done = clk_retime
                                  │                            ▼   pfd up, dn, sign
 coarse[4:0], fine[8:0], dco_en, dco_dir ◄──────────── aborot_logic (ref_clk)
        │                                              retime, decode, PI filter,
        ▼                                              sequencer, lock and LOL, registers
 dco_core + 4 × rtwo_segment ── a0..a3, b0..b3 ──► 8 × phase_buffer ─► p000 … p315
                                                       │ p000, p090 ─► dir_sampler ─► dir_sense
                                                       ▼
                                  divider (÷2 ÷2 ÷6, TSPC) ─► div ─► tdc stop, pfd div
```

## Results

Every row of the specification, with its limit and the run that gave the figure. All figures come from
schematic runs (no block is drawn yet). Pending rows are listed with their reasons in `signoff/pending`.

| row | figure | limit | value | run | status |
|---|---|---|---|---|---|
| range_low | dco.f_low_ghz | ≤ 2.34 GHz | — | — | pending: dco bench not built (ring alone at coarse 0, fine 0: 2.180 GHz, schematic, tt, design run) |
| range_high | dco.f_high_ghz | ≥ 2.46 GHz | — | — | pending: dco bench not built (ring alone at coarse 31, fine 511: 2.678 GHz, schematic, tt, design run) |
| band_overlap | dco.band_overlap | ≥ 1/3 step | — | — | pending: dco bench not built |
| phase_spacing | phases.spacing_error_ps | ≤ 4 ps | — | — | pending: phases bench not built |
| phase_spacing_mismatch | phases.spacing_error_ps, 10 seeds | ≤ 4 ps | — | — | pending |
| direction | phases.clockwise | 1 | — | — | pending: phases bench not built |
| direction_mismatch | phases.clockwise, 10 seeds | 1 | — | — | pending |
| direction_sense | phases.sense_ok | 1 | — | — | pending: phases bench not built |
| direction_sense_mismatch | phases.sense_ok, 10 seeds | 1 | — | — | pending |
| duty_low / duty_high | phases.duty_min_pct / duty_max_pct | 48 to 52 % | — | — | pending: phases bench not built |
| duty_low_mismatch / duty_high_mismatch | the same, 10 seeds | 48 to 52 % | — | — | pending |
| tdc_step | tdc.step_ps | < 15 ps | — | — | pending: tdc bench not built (schematic tt design run: 8.64 ps) |
| tdc_range | tdc.range_ps | ≥ 250 ps | — | — | pending: tdc bench not built (schematic tt design run: −186 to +186 ps) |
| static_phase_error | tdc.static_phase_error_ps | ≤ 20 ps | — | — | pending: tdc bench not built |
| jitter | model.jitter_rms_ps | ≤ 2.5 ps rms | — | — | pending: model bench not built |
| bandwidth | model.bandwidth_mhz | 1.4 to 2.6 MHz | — | — | pending: model bench not built |
| peaking | model.peaking_db | ≤ 1 dB | — | — | pending: model bench not built |
| lock_time | model.lock_time_us | ≤ 10 us | — | — | pending: model bench, band search and acquisition not built |
| lock_typical | loop.locked | 1 | 1 (mean \|t(div) − t(ref)\| 3.6 ps over the last 10 cycles) | loop bench, schematic, tt, CI run | met |
| model_agreement_typical | loop.step_error_pct | ≤ 20 % | — | — | pending: model not built |
| analog_power | loop.power_mw | ≤ 50 mW | 19.05 mW | loop bench, schematic, tt, CI run | met |
| lock_settling | settle.locked | 1 | — | — | pending: settle bench not built |
| lock_count | cycles.count | 24 | — | — | pending: cycles bench not built |
| lock_correction | cycles.correction_ok | 1 | — | — | pending: cycles bench not built |
| model_agreement | cycles.step_error_pct | ≤ 20 % | — | — | pending |
| logic_failures / logic_cases | logic.failures / logic.cases | 0 / ≥ 5 | — | — | pending: cocotb logic bench not built (an Icarus smoke test runs in pytest) |
| calibration_failure | logic.cal_fail_flagged | 1 | — | — | pending: band search not built |
| reset_unknowns | logic.unknown_outputs | 0 | — | — | pending as a signoff row (the Icarus smoke test checks for unknown outputs after reset) |
| setup_slack / hold_slack | flow slack, 5 % derate | ≥ 0 ns | — | — | pending: flow bench not built |
| route_violations | flow.route_violations | 0 | — | — | pending: flow bench not built |
| logic_power | flow.power_mw | ≤ 50 mW | — | — | pending: flow bench not built |
| total power (goal) | analog_power + logic_power | ≤ 50 mW | — | — | pending: needs the flow bench |
| jitter_stretch | model.jitter_rms_ps | ≤ 1.8 ps rms (stretch) | — | — | not measured |
| reference_spur | model.ref_spur_rejection_db | ≥ 45 dB (stretch) | — | — | not measured |

Rows of the project's own configuration, from the review of the plan:

| row | figure | limit | value | run | status |
|---|---|---|---|---|---|
| pfd_sign_early | pfd_sign.sign_early_v | −0.18 to 0.18 V | ≈ 0 V | pfd_sign bench, schematic, tt ss ff | met at tt, ss and ff |
| pfd_sign_late | pfd_sign.sign_late_v | ≥ 1.53 V | 1.8 V | pfd_sign bench, schematic, tt ss ff | met at tt, ss and ff |
| pfd_restart_clears | pfd_sign.sign_cleared_v | −0.18 to 0.18 V | ≈ 0 V | pfd_sign bench, schematic, tt ss ff | met at tt, ss and ff |
| arbiter_clockwise_steady | arbiter.q_clockwise_max_v | −0.18 to 0.18 V | 0.9 mV at tt | arbiter bench, schematic, tt ss ff | met at tt, ss and ff |
| arbiter_counter_steady | arbiter.q_counter_min_v | ≥ 1.53 V | 1.80 V at tt | arbiter bench, schematic, tt ss ff | met at tt, ss and ff |

The whole transistor loop locks at tt. The loop bench first runs the ring, divider and reference buffer under
the logic for 150 ns (the pre-run), with the loop held and the TDC and PFD clock pins as loads. The ring
starts clockwise through the direction control, the arbiter settles, and the logic releases the divider on
the same cycle as in the loop. The pre-run gives the settled ring frequency at fine 256, the fine gain from
one step of the fine code, the arbiter settling time and the start error. The fine code is corrected once, and
the loop is refused when the preset is more than 0.2 MHz off, when the arbiter settles too late for the wait
of 6 cycles, or when a DCO edge lies too close to the divider release. The whole transistor deck then runs
460 ns: reset, switch-on at 35 ns, the direction check, the presets in manual mode with `lock_count` written
to 8 (the register default is 32), and a reference step that puts the first compared edge 6 TDC steps late.
`locked` is 1 only when the flag holds over the last 10 cycles, the wave runs clockwise, and the mean
|t(div) − t(ref)| at the TDC inputs over those cycles is under 20 ps. A run whose start lies outside 5 to 8
steps or whose divider release moved is refused.

| figure | value (loop bench, schematic, tt, CI run) |
|---|---|
| ring at coarse 16, fine 256 (pre-run) | 2.39888 GHz |
| fine step (pre-run) | 68.2 kHz |
| fine preset | 272 |
| preset error, pre-run / measured in the loop | −0.033 / −0.032 MHz |
| arbiter settling after switch-on | 6.2 ns |
| start error | 5.96 steps of 9 ps |
| mean \|t(div) − t(ref)\|, last 10 cycles | 3.6 ps |
| power | 19.05 mW |
| simulated time, CPU time | 150 + 460 ns, 3,836 s |

The pre-run and the loop share a 5 ps step limit, at which the trapezoidal rule runs the ring about 1 MHz
slower than at 2 ps, so ring figures from the two kinds of run differ by that much. The whole deck, with the
TDC switching, gives the pre-run's frequency within 10 kHz at fine 256 (one run of the whole deck held at its
presets, outside CI), so the preset carries over. The TDC reads about 1.5 steps high near zero (code 23 from
+7 to −4 ps in the first run of this bench, `doc/failures.rst`), which the tdc bench and the static phase
error row will measure.

The same loop with the behavioural oscillator and divider around the transistor reference buffer, TDC and
PFD locks with a mean error of 1.8 ps (`loop_bench.py --behavioural --swap-tdc`, schematic, tt, outside
CI). `make loop-beh` closes the all-behavioural loop (model blocks, mean error 4.2 ps) in seconds.
`doc/failures.rst` records the earlier attempts.

![Loop run at tt](doc/lock_transient.png)

The plot is generated by `scripts/plot_lock.py` from the loop bench's run folder (here the CI run above);
`make lock` makes it again.

## Blocks

| block | file | MOSFETs |
|---|---|---|
| rtwo_segment | circuits/rtwo_segment.spice | 0 (ideal RLGC, outside the drawn cells) |
| dco_core | circuits/dco_core.spice | 208 |
| phase_buffer (×8) | circuits/phase_buffer.spice | 10 |
| dir_sampler, dir_load (×6) | circuits/dir_sampler.spice, circuits/dir_load.spice | 30, 4 |
| divider, divider_load (×7) | circuits/divider.spice, circuits/divider_load.spice | 59, 2 |
| ref_buffer | circuits/ref_buffer.spice | 4 |
| tdc | circuits/tdc.spice | 744 (two kit flip-flops in the front end) |
| pfd | circuits/pfd.spice | 106 (kit flip-flops and gates) |
| ring and analog levels | circuits/aborot_ring.spice, circuits/aborot_analog.spice | |
| logic | rtl/aborot_logic.sv and its parts | |

The loop deck holds 1,269 MOSFETs (`tests/test_deck_size.py`, limit 1,400). The retiming flops run inside
the logic there, and each data-path load is a capacitor equal to the measured clkbuf_4 input (1.71 fF) plus
20 fF of wire.

## Registers

| address | name | bits | reset |
|---|---|---|---|
| 0 | control | [0] enable, [1] manual, [2] dir (0 = clockwise), [3] restart | 1 |
| 1 | status (read) | [0] locked, [1] lol, [2] cal_fail, [3] dir_fault, [4] dir_sense, [6:5] restarts, [11:8] state | |
| 2 | coarse | [4:0] | 16 |
| 3 | fine | [8:0], reads the live code | 256 |
| 4 | integrator | [8:0] integer part, reads the live value | 256 |
| 5 | alpha | [7:0], 1/16 fine code per TDC step | 46 |
| 6 | rho | [7:0], 1/4096 fine code per step per cycle | 70 |
| 7 | norm | [9:0], 256 = 1.0 | 256 |
| 8 | lock_count | [7:0] | 32 |
| 9 | thresholds | [3:0] lock, [7:4] loss of lock, in TDC steps | 2, 8 |
| 10 | tdc code (read) | [5:0] | |
| 11 | dir_wait | [7:0] cycles | 16 |
| 12 | gear cycles | [7:0], for the acquisition gear | 150 |
| 13 | band window | [6:0], for band search | 64 |

Sequencer states in status[11:8]: 0 idle, 1 direction start, 2 direction wait, 3 direction restart,
4 direction fault, 5 load, 6 track. Band search, the acquisition gear, gain normalisation and the return to band
search on loss of lock are not built yet. In automatic mode the sequencer loads the coarse register and the
integrator at mid-scale after the direction check and starts tracking.

## Use

The machine needs ngspice 45 with d_cosim and Icarus support, Icarus Verilog, Verilator, Yosys with read_slang,
the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`.

- `make lock` sets up the Python environment and runs the typical lock on transistors through
  `signoff sim signoff/aborot.toml loop --corner tt`, then writes `doc/lock_transient.png`.
- `make test` sets up the environment, builds the logic (Icarus, Yosys) and runs the tests. `.ci/run` calls it,
  then runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`.
- `make loop-beh` closes the loop on the behavioural oscillator, divider and TDC in a few seconds.

The Python environment is a virtual environment with numpy, scipy, control, pytest, cocotb and matplotlib.

CI took 65 minutes on 8 cores in its last run (clean clone, empty HOME), nearly all of it the loop bench:
610 simulated ns (150 of pre-run and 460 of whole transistor loop) and 3,836 s of CPU. The other benches run
beside it. The loop bench's limit is 100 minutes.

## Documents

- `doc/design_review.rst`: the review findings, their fixes and what covers them.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
