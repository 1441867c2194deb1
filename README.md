# Aborot

Aborot is an all-digital PLL IP in SKY130 (1.8 V ± 5 %, −40 to 100 °C) that delivers eight phases of 2.4 GHz
from a 100 MHz reference to the PHY of a 4.8 Gb/s DRAM interface. The oscillator is a four-segment rotary
travelling-wave ring whose eight taps are the eight phases, 52.1 ps apart. The direction of the wave is set by
small steering inverters that drive each tap from its upstream tap, checked by a symmetric arbiter on p000 and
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
schematic runs (no block is drawn yet); the model rows come from the model run on the blocks' schematic figures. Pending rows are listed with their reasons in `signoff/pending`.

| row | figure | limit | value | run | status |
|---|---|---|---|---|---|
| range_low | dco.f_low_ghz | ≤ 2.34 GHz | 2.153 tt, 2.107 ss, 2.183 ff | dco bench, schematic, CI run | met |
| range_high | dco.f_high_ghz | ≥ 2.46 GHz | 2.640 tt, 2.640 ss, 2.629 ff | dco bench, schematic, CI run | met |
| band_overlap | dco.band_overlap | ≥ 1/3 step | 1.65 tt, 1.34 ss, 1.77 ff | dco bench, schematic, CI run | met |
| phase_spacing | phases.spacing_error_ps | ≤ 4 ps | 0.20 tt, 0.28 ss, 0.16 ff | phases bench, schematic, CI run | met |
| phase_spacing_mismatch | phases.spacing_error_ps, 10 seeds | ≤ 4 ps | 0.58 to 2.03 | phases bench, seeds 1 to 10 at tt, CI run | met |
| phase_spacing_cold | phases.spacing_error_ps | ≤ 4 ps | 0.19 at ss −40 °C | phases bench, schematic, CI run | met |
| direction | phases.clockwise | 1 | 1 at tt, ss and ff | phases bench, CI run | met |
| direction_mismatch | phases.clockwise, 10 seeds | 1 | 1 in every seed | phases bench, CI run | met |
| direction_cold | phases.clockwise | 1 | 1 at ss −40 °C | phases bench, CI run | met |
| direction_sense | phases.sense_ok | 1 | 1 at tt, ss and ff | phases bench, CI run | met |
| direction_sense_mismatch | phases.sense_ok, 10 seeds | 1 | 1 in every seed | phases bench, CI run | met |
| direction_sense_cold | phases.sense_ok | 1 | 1 at ss −40 °C | phases bench, CI run | met |
| modes_fundamental_cold | phases.fundamental | 1 | 1 at ss −40 °C | phases bench, CI run | met |
| duty_low / duty_high | phases.duty_min_pct / duty_max_pct | 48 to 52 % | 50.08 to 50.33 tt, 49.98 to 50.30 ss, 49.89 to 50.12 ff | phases bench, CI run | met |
| duty_low_mismatch / duty_high_mismatch | the same, 10 seeds | 48 to 52 % | 49.78 to 50.68 | phases bench, seeds 1 to 10 at tt, CI run | met |
| duty_low_cold / duty_high_cold | the same | 48 to 52 % | 50.46 to 50.83 at ss −40 °C | phases bench, CI run | met |
| startup_margin_cold | startup.margin | ≥ 3 | 3.46 at ss −40 °C | startup bench, schematic, CI run | met |
| tdc_step | tdc.step_ps | < 15 ps | 8.96 tt, 11.46 ss, 7.80 ff | tdc bench, schematic, CI run of 73537b7 | met |
| tdc_range | tdc.range_ps | ≥ 250 ps | 389 tt, 493 ss, 335 ff | tdc bench, schematic, CI run of 73537b7 | met |
| tdc_step_cold / tdc_range_cold | tdc.step_ps / range_ps at ss −40 °C | < 15 ps / ≥ 250 ps | 10.24 ps / 449 ps | tdc bench, schematic, CI run of 73537b7 | met |
| static_phase_error | tdc.static_phase_error_ps | ≤ 20 ps | 1.36 tt, 3.44 ss, 0.04 ff | tdc bench's short loop, schematic, CI run of 73537b7 | met |
| jitter | model.jitter_rms_ps | ≤ 2.5 ps rms | 0.48 tt, 0.64 ss, 0.44 ff (almost all quantisation, random under 0.1) | model bench, schematic blocks and the model, CI run of 73537b7 | met |
| bandwidth | model.bandwidth_mhz | 1.4 to 2.6 MHz | 1.962 tt, 1.951 ss, 1.954 ff | model bench, as above | met |
| peaking | model.peaking_db | ≤ 1 dB | 0.42 at tt, ss and ff | model bench, as above | met |
| lock_time | model.lock_time_us | ≤ 10 us | 7.25 tt, 6.58 ss, 6.92 ff (worst of 80 starts) | model bench: the logic in Icarus against the model with the corner's measured blocks, CI run of 73537b7 | met |
| lock_typical | loop.locked | 1 | 1 (start 4.47 steps off, flag 20 cycles after the first comparison with 6 of margin, mean \|t(div) − t(ref)\| 1.93 ps over the last 10 cycles, TDC dither on) | loop bench, schematic, tt, CI run of 73537b7 | met |
| model_agreement_typical | loop.step_error_pct | ≤ 20 % | 6.24 % | loop bench, schematic, tt, CI run of 73537b7 | met |
| analog_power | loop.power_mw | ≤ 50 mW | 43.67 mW | loop bench, schematic, tt, CI run of 73537b7 | met |
| lock_settling | settle.locked | 1 | 1 at tt, ss and ff (flag 20 cycles after the first comparison, mean \|e\| 1.63, 2.44 and 1.40 ps over the last 10) | settle bench, schematic, CI run of 73537b7 | met |
| lock_count | cycles.count | 24 | 24 at tt, ss and ff | cycles bench, schematic, CI run of 73537b7 | met |
| lock_correction | cycles.correction_ok | 1 | 1 at tt, ss and ff | cycles bench, as above | met |
| model_agreement | cycles.step_error_pct | ≤ 20 % | 0.79 tt, 1.14 ss, 0.83 ff | cycles bench, as above | met |
| logic_failures | logic.failures | 0 | 0 | logic bench, Icarus around the cycle model, CI run | met |
| logic_cases | logic.cases | ≥ 5 | 22 | logic bench, CI run | met |
| calibration_failure | logic.cal_fail_flagged | 1 | 1 | logic bench, CI run | met |
| reset_unknowns | logic.unknown_outputs | 0 | 0 | logic bench's reset test, Icarus, CI run | met |
| setup_slack / hold_slack | flow slack, 5 % derate | ≥ 0 ns | — | — | pending: flow bench not built |
| route_violations | flow.route_violations | 0 | — | — | pending: flow bench not built |
| logic_power | flow.power_mw | ≤ 50 mW | — | — | pending: flow bench not built |
| total power (goal) | analog_power + logic_power | ≤ 50 mW | — | — | pending: needs the flow bench |
| jitter_stretch | model.jitter_rms_ps | ≤ 1.8 ps rms (stretch) | as jitter | model bench | met |
| reference_spur | model.ref_spur_rejection_db | ≥ 45 dB (stretch) | the model's own periodic part only, about 190 to 300 dB; no transistor estimate yet | model bench | printed, says nothing of the circuit |

Rows of the project's own configuration:

| row | figure | limit | value | run | status |
|---|---|---|---|---|---|
| pfd_sign_early | pfd_sign.sign_early_v | −0.18 to 0.18 V | under 0.1 mV | pfd_sign bench, schematic, tt ss ff, CI run | met at tt, ss and ff |
| pfd_sign_late | pfd_sign.sign_late_v | ≥ 1.53 V | 1.80, 1.71, 1.89 V | pfd_sign bench, schematic, tt ss ff, CI run | met at tt, ss and ff |
| pfd_restart_clears | pfd_sign.sign_cleared_v | −0.18 to 0.18 V | under 0.1 mV | pfd_sign bench, schematic, tt ss ff, CI run | met at tt, ss and ff |
| arbiter_clockwise_steady | arbiter.q_clockwise_max_v | −0.18 to 0.18 V | under 1 mV | arbiter bench, schematic, tt ss ff, CI run | met at tt, ss and ff |
| arbiter_counter_steady | arbiter.q_counter_min_v | ≥ 1.53 V | 1.80, 1.71, 1.89 V | arbiter bench, schematic, tt ss ff, CI run | met at tt, ss and ff |
| ring_startup_margin | startup.margin | ≥ 3 | 10.27 tt, 5.60 ss, 18.15 ff | startup bench, schematic, CI run | met at tt, ss and ff |
| dco_drift | dco.drift_fine_steps | ≤ 0.25 fine steps | 0.005 tt, 0.019 ss, 0.011 ff | dco bench, schematic, CI run | met at tt, ss and ff |
| dco_carry_ratio_min / dco_carry_ratio_max | dco.carry_ratio_min / carry_ratio_max | 0.5 to 1.5 | 1.11 to 1.27 tt, 1.00 to 1.22 ss, 1.12 to 1.19 ff | dco bench, schematic, CI run | met at tt, ss and ff |
| dco_carry_kick | dco.carry_kick_fine_steps | ≤ 2 fine steps | 1.61 tt, 0.88 ss, 0.35 ff | dco bench, schematic, CI run | met at tt, ss and ff |
| modes_fundamental | phases.fundamental | 1 | 1 at tt, ss and ff | phases bench, CI run | met |
| modes_fundamental_mismatch | phases.fundamental, 10 seeds | 1 | 1 in every seed | phases bench, seeds 1 to 10 at tt, CI run | met |
| settle_early_locked / settle_late_locked | settle_early.locked / settle_late.locked | 1 | 0 at tt, ss and ff: settled through the held sign, flag 33 to 34 cycles after the first comparison, too late to hold 10 within 40 comparisons | settle benches, schematic, CI run of 73537b7 | missed, pending |
| tdc_zero / tdc_zero_cold | tdc.zero_steps | −0.5 to 0.5 steps | −0.16 tt, −0.26 ss, −0.02 ff, +0.19 ss −40 °C | tdc bench, schematic, CI run of 73537b7 | met |
| tdc_zero_mismatch | tdc.zero_ps, 10 seeds | −20 to 20 ps | −4.89 to +5.97 ps (σ 3.1 ps) | tdc bench, seeds 1 to 10 at tt, CI run of 73537b7 | met |
| tdc_zero_wire | tdc.zero_shift_worst_steps | −0.5 to 0.5 steps | +0.001 tt, +0.001 ss, −0.001 ff, −0.001 ss −40 °C | tdc bench, schematic, CI run of 73537b7 | met |
| tdc_recovery / tdc_recovery_cold | tdc.recovery_ns | ≤ 7 ns | 4.24 tt, 5.83 ss, 3.20 ff, 5.89 ss −40 °C | tdc bench, schematic, CI run of 73537b7 | met |
| tdc_dither_ratio | tdc.dither_ratio | 0.5 to 1.5 | 0.77 tt, 0.77 ss, 0.69 ff, 0.84 ss −40 °C (START front end's delay) | tdc bench, schematic, CI run of 73537b7 | met |
| tdc_monotonic | tdc.monotonic | 1 | 1 at tt, ss, ff and ss −40 °C | tdc bench, schematic, CI run of 73537b7 | met |

Four planted faults run in CI, each a patch that signoff applies to a copy of the tree. The logic fault
(`tests/faults/logic_dither_sign.patch`) subtracts the dither instead of adding it back, the first circuit fault
(`tests/faults/pfd_sign_pins_swapped.patch`) swaps the clock and data pins of the PFD's held-sign flop, and the
second (`tests/faults/arbiter_grants_crossed.patch`) crosses the grant gates at the foot of the direction
arbiter's update stacks, so that the arbiter latches the wrong direction (row arbiter_clockwise_steady). In the CI
run all three turned their rows red in 69 s: logic_failures read 1 with the logic fault, pfd_sign_early 1.71 to
1.89 V at the three corners with the PFD fault, and arbiter_clockwise_steady 1.71 to 1.89 V with the arbiter fault.

The fourth fault (`tests/faults/fine_units_double.patch`) draws every varactor unit of the fine bank at twice its
width, which moves a model row. The model bench then measures a fine step of 137 kHz at tt and 133 kHz at ff.
The normalisation brings the tracking gains back, but the acquisition gear runs on the raw gain, about 2.5
times nominal at ff, where starts from the release of reset no longer lock: lock_time reads the 15 us bound of
its runs at ff and the row turns red. At tt and ss the starts still lock (7.71 and 7.34 us). These figures come
from the fault's run in the CI run of 9d7c776, where all four faults turned their rows red in 449 s. With the
model bench's fixed 5 ps step at ff, a `signoff sim` run of the patched tree at ff measured 132.6 kHz, and
lock_time read the 15 us bound again.

## Ring

The ring is four line segments closed with a crossover, so that a wave runs twice round it in a period and
the eight taps are the eight phases. Each tap pair carries a cross-coupled pair at 0.15 um, a low-Vt n of
80 um and a standard-Vt p of 150 um, switched by a foot (64 um) and a head (256 um) device, and the switch-on
chain turns the pairs on one after another. At ss, -40 °C and 1.71 V the standard p runs only about 0.1 V over
its threshold at the tap bias and sets the pair current, which the low-Vt n turns into gm. The line carries
0.40 pF a tap, because the pairs load the taps more in full swing than in the small-signal reading. The pairs
alone grow a standing wave, which holds both directions equally, so each tap is also driven from its upstream
tap through two small inverters. Their delay of about 45 degrees, added to the 45 degrees between taps, puts
that drive in phase with the tap for the commanded direction and in quadrature for the other. The first of
the two has a low-Vt n, so that its threshold stays under the tap bias in the cold. `dir` selects the upstream
side by switching the two steering sets. The coarse bank removes switched MIM units (a set bit raises the
frequency), and the fine bank is a p-varactor bank of 511 units. Every fine bit from 3 up has an eighth of its
units on each of the eight lines, so no carry can step backwards, and each bit has one driver unit for every 8
varactor units. Every fine pin carries the gate load of bit 8's 32 driver units, made up with dummy driver
units that each drive a small MIM, so that the logic's output cells switch every bit with the same edge and
the ring does not run off for a moment when the code crosses a carry.

Each phase buffer senses its tap pair with two inverters tied by a weak latch, so that its edge follows the
crossing of the two taps, then drives the phase load through a middle and an output inverter. Every stage is
four times its first size for matching. The direction arbiter on p000 and p090 has update stacks of twice
minimum width, so that it updates with the buffers' real edges at ss.

### Ring benches

| bench | what it runs | figures |
|---|---|---|
| phases (`benches/phases_bench.py`, deck `ring.sp`) | the ring with all its loads, started from rest six times in one run: coarse 0, 16 and 31, each clockwise then counter-clockwise, fine 256, on for 20 ns and off for 11 ns between starts | spacing_error_ps, clockwise, duty_min_pct, duty_max_pct, sense_ok, fundamental, arbiter_settle_ns, startup_ns, and each start's frequency, mode, spacing, settling and start-up time |
| startup (`benches/startup_bench.py`, deck `startup.sp`) | dco_core and the buffers with their loads at the pairs' own DC bias, coarse 0 (bank fully on), small-signal admittance of each tap pair at 2.4 GHz with the pairs on and off | margin, g_pair_ms, g_tank_ms, c_tap_pf, v_cm |
| dco (`benches/dco_bench.py`, deck `ring.sp`) | the ring with all its loads, switched on once at coarse 15 and fine 256; the coarse step to 16 and two 20 ns windows 50 and 130 ns after it; then band 16 across the fine carries 255/256, 383/384 and 127/128, both ways; then every band from 31 down to 0 at fine 0 and again at fine 511, each code held for a settle time set by the highest bit it changes and a 2.5 ns window | f_low_ghz, f_high_ghz, band_overlap, fine_step_khz (band 16, with its smallest and largest over the bands), coarse_step_mhz (mean, smallest, largest), drift_fine_steps, carry_ratio_min, carry_ratio_max, carry_kick_fine_steps, and each carry's step and ratio and each change's kick |
| arbiter (`benches/arbiter.sp`) | four arbiters driven through phase buffers from sine tap pairs at both ends of the corner's band, both directions, each latch starting on the wrong reading | q_clockwise_max_v, q_counter_min_v |

The phases bench reads each start over its last 6 ns. `clockwise` is 1 when every dir = 0 start runs clockwise
and every dir = 1 start counter-clockwise, `sense_ok` is 1 when `dir_sense` holds the direction in which each
start actually runs, and `fundamental` is 1 when every start runs in the 45-degree mode (every phase within T/16
of its place). The start-up time runs from switch-on to the first p000 edge from which the start stays in its
mode and direction with its final period within 1 %. Each start begins with the arbiter's latch on the other
reading, so the arbiter has to flip for every start but one that it already read during the off time.
The dco bench takes each frequency from the differential zero crossings of the p000 tap pair (a cubic through
four samples), which move far less with ngspice's time grid than the buffered edge, and fails a window whose
groups of four periods still move by more than 100 kHz. `band_overlap` is the worst over adjacent bands of the
overlap of band c's fine range with band c + 1's, as a share of the coarse step at fine 0. `drift_fine_steps` is
the change between the two drift windows in fine steps of band 16. The sweep runs downwards in coarse code,
because after a step up the ring creeps on upwards for several ns. Between the drift and the sweep, band 16
steps 256, 255, 256, 383, 384, 383, 128, 127, 128, each code held 2.5 ns (5 ns after a move between carries)
and then read over 2.5 ns. The step of a carry is taken between the mean frequencies of the readings on its two
sides, and `carry_ratio_min` and `carry_ratio_max` are the smallest and largest step over band 16's mean fine
step. The kick of a change across a carry is the mean frequency over the 2 ns after it, from the tap's phase at
both ends, less the settled frequency of the new code, in fine steps. `carry_kick_fine_steps` is the largest
size over the six changes.
The start-up margin is the pairs' negative conductance, the real part of the tap pair's admittance with the
pairs off less that with them on, over the tank loss, which is the core's own loss plus the line's loss
ω·C_tap/Q at the corner's line Q. The worst of the four pairs is printed.

| figure (schematic) | tt | ss | ff | ss −40 °C | limit |
|---|---|---|---|---|---|
| phases: spacing_error_ps | 0.208 | 0.258 | 0.165 | 0.198 | ≤ 4 ps |
| phases: clockwise, sense_ok, fundamental | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | 1, 1, 1 | 1 |
| phases: duty_min_pct to duty_max_pct | 50.08 to 50.33 | 49.98 to 50.31 | 49.89 to 50.13 | 50.46 to 50.83 | 48 to 52 % |
| phases: startup_ns (worst start), arbiter_settle_ns | 7.3, 3.6 | 10.1, 5.2 | 5.1, 2.5 | 9.6, 8.2 | |
| phases: ring at coarse 0 / 31, fine 256 | 2.167 / 2.615 GHz | 2.121 / 2.614 GHz | 2.195 / 2.603 GHz | 2.146 / 2.680 GHz | |
| dco: f_low_ghz to f_high_ghz | 2.153 to 2.640 | 2.107 to 2.640 | 2.183 to 2.629 | not run | ≤ 2.34, ≥ 2.46 GHz |
| dco: band_overlap | 1.65 | 1.34 | 1.77 | not run | ≥ 0.3334 |
| dco: fine step of band 16, coarse step (mean) | 73.9 kHz, 14.1 MHz | 73.4 kHz, 15.5 MHz | 71.6 kHz, 12.9 MHz | not run | |
| dco: drift_fine_steps | 0.005 | 0.019 | 0.011 | not run | ≤ 0.25 |
| dco: steps across 127/128, 255/256, 383/384 in band 16 | 89.2, 93.5, 82.2 kHz | 89.9, 85.2, 73.4 kHz | 80.9, 80.5, 85.2 kHz | not run | |
| dco: carry_ratio_min to carry_ratio_max | 1.11 to 1.27 | 1.00 to 1.22 | 1.12 to 1.19 | not run | 0.5 to 1.5 |
| dco: carry_kick_fine_steps | 1.61 | 0.88 | 0.35 | not run | ≤ 2 |
| startup: margin | 10.27 | 5.60 | 18.15 | 3.46 | ≥ 3 |
| startup: g_pair / g_tank, C_tap | 17.03 / 1.66 mS, 0.905 pF | 12.58 / 2.24 mS, 0.991 pF | 22.95 / 1.27 mS, 0.820 pF | 6.87 / 1.99 mS, 0.985 pF | |
| arbiter: q_clockwise_max_v, q_counter_min_v | 0.0008, 1.80 V | 0.0008, 1.71 V | 0.0008, 1.89 V | not run | ≤ 0.18, ≥ 1.53 V |

These figures come from the CI run named in the CI time table, on the schematic.

At ff the low-Vt pairs give the taps edges of about 80 V/ns, and with ngspice's default truncation control
the step wanders between 6.7 and 8 ps on them, which moves the ring's period with the grid and failed the dco
bench's settling check in windows that had settled. `trtol=1` removes that error for about 2.6 times the CPU.
The dco bench now holds a fixed 4.8 ps step at ff instead (`trtol=50`, so that the truncation control never
shortens it). A fixed grid pulls the simulated ring itself: in scratch ring runs at coarse 30 and fine 511
(ff, schematic) groups of four periods spread by 1.9 MHz at 8 ps, 315 kHz at 6 ps, 91 kHz at 5.3 ps and
5.5 kHz at 4.8 ps, and the 8 ps ring ran 5.7 MHz below a 2 ps one, which no crossing estimate can remove.
tt and ss keep the 8 ps limit at the default truncation control, where the step holds at the limit. The
reference below is the whole bench at a fixed 2 ps step outside signoff, whose carry part agreed with a 1 ps
run within about 0.6 kHz and 0.1 fine step:

| dco bench at ff (schematic) | `trtol=1` (CI run of 32f7732) | fixed 4.8 ps (`signoff sim` of a4b564e) | fixed 2 ps (reference) |
|---|---|---|---|
| f_low_ghz to f_high_ghz | 2.18284 to 2.63088 | 2.18253 to 2.62913 | 2.18343 to 2.63097 |
| band_overlap | 1.771 | 1.770 | 1.761 |
| fine step of band 16 | 71.77 kHz | 71.64 kHz | 71.62 kHz |
| steps across 127/128, 255/256, 383/384 in band 16 | 81.7, 79.4, 73.9 kHz | 80.9, 80.5, 85.2 kHz | 80.0, 79.9, 81.0 kHz |
| carry_ratio_min to carry_ratio_max | 1.030 to 1.138 | 1.124 to 1.190 | 1.116 to 1.131 |
| carry_kick_fine_steps, farthest kick from the reference | 0.60, 0.21 | 0.35, 0.51 | 0.48, 0 |
| simulated ns, CPU s | 486, 1,297 | 486, 558 | 486, 1,127 |

The carry steps at 4.8 ps lie closer to the reference than at `trtol=1`, and the kicks are read to about half
a fine step. The 4.8 ps run still costs about 1.8 times the tt run (309 CPU s on the same host), so the dco
bench at ff stays over the run-time plan, which asks for no more than tt; `signoff/pending` lists it.

The startup bench swept over temperature at ss and 1.71 V (`signoff sim signoff/aborot.toml startup --corner ss
--at temp=-40,0,27,60,100`, schematic) shows the cold end as the worst:

| temperature | −40 °C | 0 °C | 27 °C | 60 °C | 100 °C |
|---|---|---|---|---|---|
| margin | 3.45 | 4.65 | 5.13 | 5.46 | 5.60 |
| g_pair / g_tank (mS) | 6.87 / 1.99 | 9.57 / 2.06 | 10.82 / 2.11 | 11.84 / 2.17 | 12.58 / 2.25 |
| tap bias v_cm (V) | 0.714 | 0.735 | 0.750 | 0.769 | 0.794 |

![DCO tuning curves](doc/tuning_curves.png)

## Closed loop on transistors

The loop bench runs the whole analog deck as transistors at tt (`benches/loop_bench.py`, decks `loop_pre.sp`
and `loop.sp`) with the logic in Icarus through d_cosim. The fine code, `tdc_clear` and the two dither bits
leave the logic through a kit buf_2 each, the cell that the flow places on those pins, with 20 fF of wire, as
they change every cycle. The static pins keep their XSPICE bridges. Every run of the bench (the ring run, the
pre-run and the loop) uses KLU, one step limit of 7.9937 ps and ngspice's default truncation tolerance
(trtol = 7). ngspice lowers trtol to 1 for a whole deck that holds any XSPICE device, and the loop decks set it
back with `set xtrtol=7`. With the same deck and stimulus the ten-cycle run of the cycles bench took 16,189 time
points at 7 against 29,931 at 1, the TDC's codes followed the tdc bench's transfer to within one code either way,
and the ring ran 2.1 MHz slower at 7, so the ring run that sets the presets shares the setting.
The harness passes `tdc_clear` through the delays of the logic's toggle flop and xor from the kit's Liberty
tables at the run's corner (0.54 ns after `done` rises and 0.58 ns after it falls at tt), ahead of the pin's kit
buffer. The whole decks start from zero with the supply on (`uic`) rather than from an operating point, which
the widened TDC made the solver search for at length at ff.

The bench starts the ring at once, as the cycles bench does. A 30 ns ring-alone run at the corner's first coarse
code gives the frequency and the fine gain, and moves the code or the fine side until the preset for 2.4 GHz lies
inside the fine range on the side of 256 that the run measured. The harness then gives the logic its first
nine edges itself (`QUICK_START`). The ring switches on at 2.8 ns, the bench writes the coarse preset, the
control word (enable, manual, clockwise, the TDC dither on), `dir_wait` = 5, `lock_count` = 8, the fine and
integrator presets and `norm`, and the divider is released on the deck's first reference edge at 16 ns. A
27.5 ns pre-run of the ring, divider and reference buffer gives the first divided edge's error, and the loop's
reference is placed so that the first compared edge lies 4.5 planned TDC steps (40.5 ps) off, on the side that
moves the fine code away from 256. The loop is refused when the ring does not run clockwise, the arbiter
settles too late, a DCO edge lies within 20 ps of the release, the preset is more than 0.2 MHz off, or the start
lies outside 4 to 5 steps.

The run ends 36 compared cycles after the first comparison: the latest flag seen in runs of this bench (21
cycles after the first comparison at tt), the 10 cycles of the hold, and 5 cycles of margin for a host whose
arithmetic moves the trajectory (another host's run of the earlier bench raised the flag 4 cycles later than
ours). The bench prints the flag's cycle and that margin. `locked` is 1 when the flag holds over the last 10
cycles, the wave runs clockwise and the mean |t(div) − t(ref)| at the TDC inputs over those cycles is under 20 ps.

| figure (loop bench, schematic, tt) | CI run of 73537b7 |
|---|---|
| coarse code, fine side, ring there | 18, 256, 2.39819 GHz |
| fine gain (ring run) | 76.81 kHz a code |
| fine preset, preset error (ring run, pre-run) | 280, +0.036 / +0.026 MHz |
| dir_sense after switch-on | low throughout (clockwise), no change |
| release margin (nearest DCO edge to the release) | 32.7 ps |
| start error | 40.2 ps, 4.47 steps of 9 ps, 4.43 of the fitted 9.08 ps |
| flag | rose 20 cycles after the first comparison, 6 cycles of margin, held over the last 10 |
| mean \|t(div) − t(ref)\|, last 10 cycles | 1.93 ps |
| power | 43.67 mW |
| model on the same start: step error, fitted TDC step and zero | 6.24 %, 9.08 ps, +5.13 ps |
| filter replayed over the run's codes against its fine lines | 0 mismatches |
| ring against the ring run's line above fine 256 | +0.0001 MHz |
| simulated time, CPU time | 437 ns (30 of ring run, 27.5 of pre-run, 379 of loop), 1,257 s |

![Loop run at tt](doc/lock_transient.png)

The error falls from the 4.5-step start through zero about 25 cycles after the first comparison and is still
moving at the end, as the integrator takes up the proportional path with its time constant of about α/ρ ≈ 190
cycles. The run is judged on the flag and the mean over the last 10 cycles, not on a settled value.

After the loop the bench runs the cycle model on the same start (R20): the preset frequency from the run's own
window, the ring run's fine gain, the first compared error, the dither sequence that the logic's LFSR gives from
its own release, and the TDC's step and zero fitted to the run's own codes, which the harness's code lines carry
as the logic decodes them. `step_error_pct` is the RMS of the model's phase errors less the run's over the RMS of
the run's. The bench also replays the logic's filter over the run's codes against the fine lines it saved, and
measures the ring against the ring run's line on both sides of fine 256, so that a code paired with the wrong
comparison or a ring off its line shows.

`scripts/plot_lock.py` draws the plot from a run folder of the loop bench, here the run above, and
`make lock` runs the bench and draws it again. `make loop-beh` closes the same loop on the behavioural
oscillator, divider and TDC in a few seconds (locked, mean error 5.1 ps), and `benches/loop_bench.py --behavioural
--swap-tdc` puts the transistor reference buffer, TDC and PFD in it.

## Settling and ten transistor cycles

Two benches hold the loop at tt, ss and ff, where the whole transistor loop would take too long.

The settle bench (`benches/settle_bench.py`) closes the short loop of the tdc bench: the transistor reference
buffer, divider output stage, TDC and PFD around the logic, with a behavioural DCO and divider that give the
divided edges alone, so that the solver takes a free step between edges. The DCO's gain and the path from the
divider's last stage to the `div` pin come from the bench's own 24 ns ring run at the corner, and the TDC step
that sets `norm` and the start from four comparisons. Each start runs 40 comparisons in all: the four, the
calibration edge and 35 compared cycles in manual mode with the dither on and a lock count of 8. `locked` reads
as in the loop bench. The same script with `--start early` and `--start late` is the benches settle_early and
settle_late, which start 33 TDC steps either side of zero, 1.5 times the range's half-width, so that the loop
starts on the PFD's held sign.

| settle bench, schematic, CI run of 73537b7 | tt | ss | ff |
|---|---|---|---|
| in range: start, flag, mean \|e\| over the last 10, locked | 5.95 steps, 20, 1.63 ps, 1 | 6.02 steps, 20, 2.44 ps, 1 | 6.01 steps, 20, 1.40 ps, 1 |
| 33 steps early: flag, mean \|e\|, locked | 34, 5.67 ps, 0 | 34, 7.65 ps, 0 | 34, 5.61 ps, 0 |
| 33 steps late: flag, mean \|e\|, locked | 34, 5.92 ps, 0 | 34, 7.80 ps, 0 | 33, 4.30 ps, 0 |

The flag cycles count from the first comparison. The starts beyond the range settle through the held sign,
right on every saturated comparison, but the flag rises too late to hold 10 cycles within 40 comparisons, so
their own rows are missed and listed in `signoff/pending`.

The cycles bench (`benches/cycles_bench.py`) runs the whole loop deck on transistors for ten reference cycles
at each corner, on the loop bench's ring run, pre-run and quick start with the same decks and settings. The
loop deck releases the divider on its first reference edge in lock, steps the reference by 10 planned TDC steps
(90 ps) on the next edge and runs ten compared cycles, 127 ns. `count` is the number of DCO cycles in each divided
period, `correction_ok` is 1 when the fine code moves against the step and the error shrinks, and
`step_error_pct` compares the model on the same start.

| cycles bench, schematic, CI run of 73537b7 | tt | ss | ff |
|---|---|---|---|
| coarse, fine preset | 18, 280 | 19, 376 | 17, 358 |
| error after the step, at the end | +89.6, +44.6 ps | +89.9, +53.7 ps | +89.9, +37.3 ps |
| count, correction_ok | 24, 1 | 24, 1 | 24, 1 |
| step_error_pct | 0.79 % | 1.14 % | 0.83 % |
| simulated ns, CPU s | 184.4, 438 | 184.3, 425 | 184.2, 498 |

The model takes the TDC's step and zero from a line fitted to the codes that the run visits, about three codes
after the step, so the fitted line describes that stretch only.

## TDC

The TDC (`circuits/tdc.spice`) measures e = t(div) − t(ref_clk) as a 44-bit thermometer code, with code 22 at
zero time. Each input passes two inverters, the first of which drives one gate, so that the edge rate at the pin
moves its delay little, and then an edge-to-level stage that sets a level on the squared rising edge and holds
it until `tdc_clear`. A level is armed only while its input is low, so an input still high when clear falls
cannot set it again. START runs through 22 fast cells and STOP through 22 slow cells of the offset section,
then each through 44 stages of slow (START) and fast (STOP) cells with an arbiter at every tap: NAND latches on
the rising taps and NOR latches on the falling ones. Each latch side drives an equal inverter, and the bit is taken
from the one on the side opposite the grant (`grant_n`), so the bus wire and the retiming flop never load the
latch. The slow cell is 0.175 um long, which sets the step. `done` rises six slow cells after the last stage.

The zero rests on matching alone, so the path that sets it is sized for mismatch: the front ends, the offset
section and the first 28 stages with their arbiters, dummy arbiter inputs and resets are five times as wide as
the narrow cells of stages 28 to 43, whose change of width lies six codes above k. The ref_buffer's and the
divider output stage's last inverters are n 4.5 um, p 9 um for the wider front ends.

The dither stage is a pair of PMOS varactors on the START front end's squared edge, of one and two units, which
delay START by about a quarter and a half of a step when their bits are high. The STOP front end carries the
same varactors held at setting 0. While clear is high, one resting-low node in every eight cells is pulled low,
at the same places in the offset section and in the first 22 stages, and the arbiters reset through devices as
wide as their latches', so `done` falls about 1 ns after clear rises at every corner. The NAND latches six cells
after a reset point finish their reset last: in a 60 ns copy of the cycles bench's loop deck at tt (schematic,
before the zero path was widened) their qn passed 1.5 V about 150 ps after `done` fell, so clear must stay high
at least that long after `done` falls. By the kit's Liberty tables the logic's falling-edge toggle flop and xor
hold it 0.39 ns at ff, before the pin's buffer.

The loop settles where the code, with the dither added back, crosses 22, which is the middle of code 22. The
tdc bench (`benches/tdc_bench.py`, deck `benches/tdc.sp`) drives START through the transistor ref_buffer from a
300 ps source through 50 Ω and STOP through the divider's own output stage (`divider_output`), with the loop
deck's loads on both pins. Each bit carries the dfxtp_1 D pin's measured 1.09 fF and a 20 fF wire. `tdc_clear`
follows `done` through the logic's cell delays from the kit's Liberty tables and then the buf_2 that the flow
places on the pin, and both dither pins are driven through buf_2 cells too, each pin with a 20 fF wire. It runs
at most 60 comparisons a corner with a free step between edges at `trtol=1`, the short loop's among them. A
survey of seven inputs takes three inside the range and two far outside it in each sign, up to ±4 ns. A second
pass puts three inputs around each end of the range, predicted from the two survey inputs nearest it, and a
third takes four inputs a quarter step apart near zero at each dither setting, saving the START front end's
level too. Two wire passes repeat the third pass's two middle inputs at each setting with every bit's wire at 5
and then 40 fF, and the bench prints the zero of those inputs at each wire with its shift from the third
pass's at 20 fF. That is 45 comparisons. The dither step is the slope of the START front end's delay over the
setting. The shift of each setting's crossing of k gives it only to within about 0.3 on four inputs a
setting, and the bench prints that beside it as `dither_ratio_codes`. An end of the range interpolated over more than three mean
steps a code fails the run. A mismatch sample runs 12 comparisons, four inputs inside the range and the two
middle inputs at each setting. Then a short loop (`benches/tdc_loop.py`) closes the transistor ref_buffer,
divider output stage, TDC and PFD around the logic and a DCO model fitted from a 24 ns ring run, which gives the
divided edges alone, and takes the mean error over its last 10 of 24 cycles as the static phase error. Its
calibration edge and 14 compared cycles make the corner's other 15 comparisons.

| figure (tdc bench, schematic, CI run of 73537b7) | tt | ss | ff | ss −40 °C |
|---|---|---|---|---|
| step | 8.96 ps | 11.46 ps | 7.80 ps | 10.24 ps |
| range | 389 ps | 493 ps | 335 ps | 449 ps |
| zero with the dither running | −1.48 ps | −2.93 ps | −0.13 ps | +1.98 ps |
| zero at 5, 20 and 40 fF on every q wire (two middle inputs) | −1.44, −1.45, −1.45 ps | −2.91, −2.92, −2.91 ps | +0.37, +0.38, +0.37 ps | +1.97, +1.98, +1.97 ps |
| dither step over a quarter step (START front end's delay) | 0.77 | 0.77 | 0.69 | 0.84 |
| the same from each setting's crossing of k | 0.99 | 0.60 | 0.70 | 0.60 |
| START to the fall of done | 4.24 ns | 5.83 ns | 3.20 ns | 5.89 ns |
| static phase error (signed mean, short loop) | −1.36 ps | −3.44 ps | +0.04 ps | +0.22 ps |
| simulated time, CPU time | 735 ns, 594 s | 735 ns, 591 s | 735 ns, 786 s | 735 ns, 690 s |

The CPU times are those of the CI run, with every core busy, on a host that runs the phases bench at tt in
142 CPU s beside the other benches, so the bench is over its 8 minutes (`signoff/pending`). The range at ff reads 335 ps against 369 ps before, when its low end was interpolated from a survey input 68 ps
below the first unsaturated comparison. The wire's zeros differ from the dither pass's zero by up to 0.5 ps,
because they sample the step at fewer inputs. Each wire is therefore compared with the same inputs at 20 fF. A kit dfxtp_1 on every bit
in place of the capacitors read the same codes in scratch runs at tt and ss −40 °C but cost 2.6 times as much a
time point, so the bench keeps the capacitors and `signoff/pending` lists the flops. In
the ten mismatch seeds at tt (CI run of 73537b7) the zero read −2.10, +5.97, −4.89, +2.60, −0.52, −3.93, −2.00,
−0.10, −1.28 and −1.48 ps (seeds 1 to 10, σ 3.1 ps), at 122 to 163 CPU s a seed in that run. The TDC draws 1.65 mA at tt (2.97 mW) over 16 comparisons near zero at the 100 MHz
reference, in a scratch run of the tdc deck with the TDC on its own supply.

## Logic

The logic runs on the buffered reference at 100 MHz. The TDC word and the PFD's held sign are captured on
`clk_retime`, the TDC's own done edge. The thermometer code is decoded and the phase error is registered on the
next `clk_ref` edge in quarter TDC steps, e = 4 (code − 22) + d, where d is the dither that delayed START for that
comparison. At code 0 or 44 the error is ∓88 quarter steps with the sign of the PFD (high when the divided clock
is late). The filter uses the registered error on the following edge, so the loop latency is two reference
cycles. With α and ρ the gains in fine codes per TDC step and I the integrator (9 integer and 16 fraction bits):

- I ← clamp(I + ρ·e) between 0 and 511;
- fine ← clamp(⌊I + (α + ρ)·e + r⌋) between 0 and 511, where r is the fraction left from the previous cycle
  (a first-order sigma-delta on I + α·e).

α and ρ are the register values scaled by norm/256, and by 3 and 9 during the acquisition gear. The two
comparisons after a divider release are dropped, and so is a comparison still in the pipeline when the divider
restarts. The dither is a 16-bit Fibonacci LFSR (x¹⁶ + x¹⁴ + x¹³ + x¹¹ + 1) loaded with 16'hACE1 in reset. It is
off at reset: control bit 4 turns it on, the LFSR then shifts on every
`clk_ref` edge, and its two low bits leave on the falling edge as `tdc_dither`, so each setting delays the START
edge that follows.

| state (status[11:8]) | what it does |
|---|---|
| 0 idle | switches the ring on in the commanded direction |
| 1, 2 direction | waits `dir_wait` cycles and judges the last four `dir_sense` samples; up to three restarts (3), then a direction fault (4) with the ring off |
| 7 band search | binary search of the coarse code with fine at 256, each trial a divider restart and the PFD sign `band_window` cycles later; then the two codes of the bracket are compared by their phase drift over up to four cycles, and a comparison trial whose phase is beyond the TDC range is first pulled back inside half the range with the fine code at a rail |
| 8 acquisition | divider restart at the chosen band, gear (α × 3, ρ × 9) for `gear_cycles`; after 16 saturated errors the divider is restarted (at most three times) |
| 9 settle | normal gains until 8 errors in a row within `lock_threshold` |
| 10 normalisation | fine steps of +32, −32, +32 over 8, 16 and 8 cycles with the integrator held; S = φ(0) − 2φ(8) + 2φ(24) − φ(32) = 4096 G; norm = round(36700 / S) |
| 5 load, 6 tracking | lock after `lock_count` errors in a row within `lock_threshold` |
| 11 ring restart | after a band search that found no band: ring off, coarse 0, direction check again |
| 12 calibration failure | `cal_fail` high, codes frozen, loop open |

Manual mode (control bit 1) leaves out band search, acquisition and normalisation. The coarse code follows the
coarse preset from the control write on and through the direction check, so the ring settles in its band before
the divider starts. After the check the logic loads the fine and integrator presets, releases the divider on the
next edge and tracks. Loss of lock is 4 of the last 8 errors at or beyond the loss threshold, or the integrator at
a rail, and an automatic start then returns to band search. A band found at one temperature need not hold
2.4 GHz at another. At ss a band chosen at −40 °C no longer covers 2.4 GHz at 100 °C, nor one chosen at 100 °C
at −40 °C, so such a temperature change after calibration ends in loss of lock and a new band search, during
which the phases are not locked. A band search that finds no band restarts the ring
once at coarse 0, and a second failure, or a settled integrator at a rail, sets `cal_fail`. The default
`dir_wait` of 16 cycles judges samples from 120 ns after switch-on, far beyond the slowest start-up of the
phases bench (10.1 ns at ss, and 9.6 ns with the arbiter's reading 8.2 ns after switch-on at ss −40 °C).

## Registers

| address | field | bits | reset | meaning |
|---|---|---|---|---|
| 0 | enable, manual, dir, restart, dither | [0], [1], [2], [3], [4] | 1, 0, 0, 0, 0 | control; dir 0 = clockwise; restart reads 1 for one cycle; dither 1 turns the TDC dither on |
| 1 | status (read) | [0] locked, [1] lol, [2] cal_fail, [3] dir_fault, [4] dir_sense, [6:5] restarts, [11:8] state | | |
| 2 | coarse | [4:0] | 16 | manual coarse preset |
| 3 | fine | [8:0] | 256 | manual fine preset; reads the live code |
| 4 | integrator | [8:0] | 256 | manual integrator preset (integer part); reads the live value |
| 5 | alpha | [7:0] | 40 | 1/16 fine code per TDC step (α·G = 0.0875 at G = 0.035) |
| 6 | rho | [7:0] | 54 | 1/4096 fine code per TDC step per cycle (ρ·G = 0.00046) |
| 7 | norm | [9:0] | 256 | gain scale, 256 = 1.0, written by normalisation |
| 8 | lock_count | [7:0] | 32 | errors in a row within the lock threshold |
| 9 | thresholds | [3:0] lock, [7:4] loss of lock | 2, 8 | TDC steps |
| 10 | tdc code (read) | [5:0] | | last retimed code |
| 11 | dir_wait | [7:0] | 16 | cycles of the direction wait |
| 12 | gear_cycles | [7:0] | 150 | acquisition gear length |
| 13 | band_window | [6:0] | 64 | cycles from the divider release to the sign read (8 at least) |
| 14 | band (read) | [4:0] band, [5] not the last code of the binary search, [6] no band found, [7] ring restarted | | band search result |
| 15 | gain (read) | [11:0] signed | 0 | measured G in 1/4096 TDC step a cycle per fine step |

`tests/test_rtl.py` runs Icarus, `verilator --lint-only -Wall` and Yosys `read_slang` with synthesis on the RTL,
the smoke and start testbenches in `tests/rtl/` (a cycle-level phase model of their own), and the reset
testbench `benches/logic_reset.sv` on the RTL and on patched copies with known counts. Icarus takes the else
branch of an `if` on an unknown condition, so a flop without reset behind an enable reads 0 in reset and the reset
test cannot see that omission. Timing of the logic is for the flow bench, which is not built yet.

## Cycle model

`aborot/model.py` steps the loop once per reference cycle. The DCO runs at its band (a table, or the mid-code
frequency plus 15 MHz a coarse step) plus the fine code times the fine step, with its phase advanced exactly over
each interval of constant frequency, and a new code reaches it 0.3 ns after the `clk_ref` edge. The divider
restarts with its output high and gives its first rising edge 24 DCO edges after the release plus a restart
latency. The TDC reads clamp(⌈K + (e − d·Δ/4 − offset)/Δ⌉, 0, N) with e = t(div) − t(ref) and loses a divided edge
under `tdc_clear`. The PFD has the held sign of the transistor PFD, and the direction arbiter can read wrong for
given cycles or starts. Its `Filter` is the logic after a manual start: the error register with the dither added
back, the two-cycle latency, the gear, the sigma-delta and the clamps, in the register units. Every parameter
defaults to the plan's nominal value at tt (coarse step 15 MHz, fine step 75 kHz, Δ = 9 ps, N = 44, K = 22,
restart latency 0.3 ns) and can be set.

`tests/test_model.py` checks the model against known answers: the first correction equals the gains two edges
after its comparison in both signs, a fine step moves the divided edge by 0.3125 ps a cycle a code, the gear
triples the proportional step, the sigma-delta settles on a band 20.5 fine steps off at a mean code of 276.5, the
codes clamp at the rails, and the filter's fine code and phase error match the logic in Icarus edge for edge over
120 cycles, with and without the dither.

The same file carries the loop's linear transfer and noise. `closed_loop` builds the tracking loop with
python-control at the reference rate: the TDC's 1/Δ, the filter's register gains with the `norm` that the
logic's own normalisation reaches at that plant (`logic_norm`, which a cosim test compares with the logic's
register), the two cycles of latency, the DCO as an integrator of the fine step and the divider. Bandwidth is
the −3 dB frequency of the reference-to-output transfer and peaking its maximum; the plan's gains give 1.958 MHz
and 0.420 dB. `loop_figures` runs the cycle model in tracking from a start in lock for 2^16 reference cycles
after 4,096 of settling, with each source as a seeded white sequence of its measured size (reference buffer and
divider edges, TDC input, and the DCO's white-FM jitter accumulating each cycle), so that the dither, the TDC's
quantiser and the fine code's sigma-delta are in the result. The output phase is the divided edge's time error,
sampled once a reference cycle; its Welch spectrum integrated from 10 kHz to 50 MHz is the jitter. The run is
repeated with each source alone and with none, which gives the share of each source and of quantisation. These
are estimates from simulated sensitivities and device noise, not a measurement. The reference spur is the
component at 100 MHz of the DCO's phase within each cycle, from the code changes 0.3 ns after each edge and a
periodic disturbance that a transistor run gives (`ref_disturbance`); the model's own part is negligible and no
transistor estimate is built yet. `lock_time_us` runs the logic in Icarus against the model from the release of
reset, over 16 starting phases across the period and band positions 0, ¼, ½, ¾ and 1 coarse step, and gives the
worst, or infinity when any start does not lock. `agreement_pct` is the RMS difference of two phase-error
sequences over the RMS of the transistor sequence. `tests/test_model_noise.py` checks these against known answers.

## Model bench

The model bench (`benches/model_bench.py`) measures the blocks at its corner through the configuration's
netlist and runs the model on them, within 190 simulated ns. Nothing is read from another bench.

| measurement | how |
|---|---|
| mid-code frequency, fine step, coarse step | one 30 ns ring run: band 16 at fine 256, then fine 384, then band 17, each window checked for settling |
| TDC step, zero, dither step | ten comparisons from −50 to +50 ps in the tdc deck with the dither settings in turn; the step from a least-squares fit, the zero where code + d/4 crosses k, the dither step from the START front end's delay at each setting |
| DCO impulse sensitivity | 20 charge kicks of 40 fC into a0 over the period, four periods apart, each one's phase shift from the ring's edges, and two kicks of twice the charge for linearity |
| DCO device noise | `.noise` of the ring with its taps held at 12 phases of the cycle (benches/ring_noise.sp), the noise current into each tap; Hajimiri and Lee's formula gives the white-FM constant; flicker is left out |
| reference, TDC and divider edges | each stage held at its threshold (benches/edge_noise.sp), its white noise referred to its input and counted over its own bandwidth, over the input slope, stages added in squares; the TSPC stages ahead of the divider's output stage, the arbiters and flicker are left out |

| model bench, schematic, CI run of 9d7c776 | tt | ss | ff |
|---|---|---|---|
| mid-code frequency, fine step, coarse step | 2.3691 GHz, 74.27 kHz, 14.61 MHz | 2.3419 GHz, 73.70 kHz, 16.12 MHz | 2.3826 GHz, 71.87 kHz, 13.32 MHz |
| TDC step, zero, dither step over a quarter step | 10.06 ps, +4.49 ps, 0.79 | 12.14 ps, +4.20 ps, 0.79 | 6.27 ps, +1.11 ps, 1.14 |
| DCO phase noise at 1 MHz (white FM, from the ISF) | −124.2 dBc/Hz | −123.7 dBc/Hz | −125.3 dBc/Hz |
| jitter a reference, TDC and divider edge | 0.110, 0.051, 0.042 ps | 0.137, 0.081, 0.055 ps | 0.090, 0.033, 0.034 ps |
| jitter, 10 kHz to 50 MHz | 0.54 ps | 0.64 ps | 0.36 ps |
| of which quantisation (TDC with dither, fine-code sigma-delta) | 0.537 ps | 0.634 ps | 0.349 ps |
| of which random: DCO, reference, TDC, divider | 0.067, 0.026, 0.013, 0.011 ps | 0.072, 0.033, 0.020, 0.014 ps | 0.062, 0.021, 0.008, 0.008 ps |
| bandwidth, peaking | 1.957 MHz, 0.42 dB | 1.949 MHz, 0.42 dB | 1.949 MHz, 0.42 dB |
| lock time, worst of 80 starts | 6.66 us | 6.58 us | 7.46 us |
| simulated ns, CPU s | 190, 145 | 190, 132 | 190, 310 |

The jitter figures are estimates from simulated sensitivities and device noise, run through the cycle model.
Almost all of the total is the pattern noise of the two quantisers, which the cycle model carries edge for edge;
the random part is under 0.1 ps at every corner. The DCO's flicker noise and the divider's TSPC stages are not in
it. The ten comparisons give the TDC step to a few per cent (the tdc bench's 36 give 9.23, 11.85 and 6.31 ps).
The reference spur row prints the model's own periodic part only (`spur_from_model_only = 1`), the code changes
inside each cycle, which is negligible; no transistor run gives the DCO's periodic disturbance at 100 MHz yet, so
that row says nothing about the circuit. `make phase-noise` runs the bench at ss, the worst corner, and draws the
plot below with `scripts/plot_phase_noise.py`.

![Phase noise by source at ss](doc/phase_noise.png)

At ff both ring runs now hold the step at 5 ps (`trtol=50`, so that the truncation control never shortens it)
in place of `trtol=1`, and the dco bench holds 4.8 ps there. tt and ss keep the 8 ps limit at the
default tolerance, and their decks are unchanged. The ff column above comes from the CI run at `trtol=1`. Two
`signoff sim` runs of the schematic at ff, side by side on one loaded host, compare the two:

| model bench at ff | `trtol=1`, 8 ps limit | fixed 5 ps step |
|---|---|---|
| mid-code frequency, fine step, coarse step | 2.3826 GHz, 71.87 kHz, 13.319 MHz | 2.3816 GHz, 71.96 kHz, 13.315 MHz |
| TDC step, zero, dither step over a quarter step | 6.27 ps, +1.11 ps, 1.14 | 6.27 ps, +1.11 ps, 1.14 |
| DCO phase noise at 1 MHz (white FM, from the ISF) | −125.26 dBc/Hz | −125.05 dBc/Hz |
| jitter, 10 kHz to 50 MHz, of which DCO | 0.359 ps, 0.062 ps | 0.359 ps, 0.063 ps |
| bandwidth, peaking | 1.949 MHz, 0.42 dB | 1.953 MHz, 0.42 dB |
| lock time, worst of 80 starts | 7.46 us | 7.07 us |
| simulated ns, CPU s | 190, 285 | 190, 197 |

Only the ring runs change. The fine and coarse steps come from 128 codes and a whole band, so the fixed grid's
error of a few femtoseconds at a window's ends stays under 0.2 % of them, and the white-FM constant moves by 5 %.
Outside signoff at ff, the DCO run took 41 CPU s, the ISF run 74, the ring's `.noise` 19, the edge noise 16, the
ten TDC comparisons 67 and the model with its 80 lock starts 28 (6 ps step, loaded host); at `trtol=1` the DCO
and ISF runs took 107 and 194.

## Logic bench

The logic bench (`benches/logic_bench.py`, `benches/logic_cases.py`) closes aborot_logic around the cycle model
with cocotb and Icarus (`aborot/cosim.py`, top `benches/logic_top.sv`). N and K are read from the tdc subcircuit
of the netlist that signoff hands the bench, and the rest of the model takes its nominal values.

| case | what it checks |
|---|---|
| cold_start_band_0 to cold_start_band_1 | cold start from reset with the target 0, ¼, ½, ¾ and 1 coarse step above a band, eight phases across the reference period each: lock within 10 µs held to the end, band within half a step, mean error within 20 ps |
| cold_start_gain_0.6, cold_start_gain_1.6 | the same at 0.6 and 1.6 times the nominal raw loop gain |
| corner_tt_band_0 to corner_ff_band_0.5 | cold start with each corner's plant, the target 0 and ½ coarse step above a band, 16 phases each: lock within 10 µs, band within half a step, mean error within 20 ps |
| restart_latency_1p2ns | a divider restart latency of 1.2 ns: the band ends within ±7 MHz |
| band_trials_near_target | band 17 at 1 MHz below and above 2.4 GHz, reached after other trials, is chosen |
| direction_settles_late | a reading wrong for 40 ns and for 100 ns after switch-on: no restart |
| direction_wrong_three_times, direction_always_wrong | four starts, and a direction fault with the ring off |
| lock_flag_cycle | the flag rises lock_count + 3 edges after the divider release for lock_count 8 and 9 |
| loss_of_lock | a 1 ns reference step after lock: lol, band search and lock again |
| no_usable_band | every band far below, then above, the target: one ring restart at coarse 0, then cal_fail |
| lock_point | manual start with the dither on, 2000 cycles: mean error in the middle of code K, and `tdc_dither` follows the LFSR |

The corner plants take the fine step of band 16 and the mean coarse step that the dco bench measured in the CI
run named below, and the TDC step that the tdc bench measured (table above).

| plant | fine step | coarse step | TDC step (range) |
|---|---|---|---|
| tt | 73.9 kHz | 14.1 MHz | 9.23 ps (±203 ps) |
| ss | 73.4 kHz | 15.5 MHz | 11.85 ps (±261 ps) |
| ff | 71.9 kHz | 12.9 MHz | 6.31 ps (±139 ps) |

A divider restart lands anywhere in one DCO period, from −117 to +300 ps with the nominal restart latency, and a
band on target drifts by nothing, so at ff and tt every restart of that band can fall beyond the TDC range. The
search therefore steers such a phase back before it reads the drift. In a sweep outside CI with the three
plants, 32 phases and the target from 0 to 1 step in steps of 0.05, every start chose the nearer band. At 0.47
some chose the band 0.53 step off, so the drift resolves the nearer band to within about 0.03 step of the middle.

The bench prints `failures`, `cases` and `cal_fail_flagged`, and runs the reset testbench for `unknown_outputs`.
The CI run used the plants that the dco bench gave before the low-Vt pairs (70.6, 67.5 and 73.2 kHz, 13.8,
15.1 and 12.6 MHz), simulated 235,972 reference cycles in 21.0 CPU seconds and passed all 22 cases. With the
plants above, a run of `signoff sim signoff/aborot.toml logic` after it (cycle model, 20.1 CPU s) passed all 22
cases too, and its corner cases gave:

| case | worst band error | worst lock |
|---|---|---|
| corner_tt_band_0 | 0 | 6.85 µs |
| corner_tt_band_0.5 | −7.05 MHz (½ step) | 6.50 µs |
| corner_ss_band_0 | 0 | 6.35 µs |
| corner_ss_band_0.5 | +7.75 MHz (½ step) | 6.52 µs |
| corner_ff_band_0 | 0 | 6.75 µs |
| corner_ff_band_0.5 | +6.45 MHz (½ step) | 6.65 µs |

With the planted logic fault the lock_point case fails on its mean error (+2.27 ps against −4.50 ± 1.12 ps in a
run outside CI).

## Blocks

| block | file | MOSFETs |
|---|---|---|
| rtwo_segment | circuits/rtwo_segment.spice | 0 (ideal RLGC, outside the drawn cells) |
| dco_core | circuits/dco_core.spice | 317 (72 of them in the direction steering, 16 of them dummy fine-bank drivers) |
| phase_buffer (×8) | circuits/phase_buffer.spice | 12 |
| dir_sampler, dir_load (×6) | circuits/dir_sampler.spice, circuits/dir_load.spice | 30, 4 |
| divider, divider_load (×7) | circuits/divider.spice, circuits/divider_load.spice | 59, 2 |
| ref_buffer | circuits/ref_buffer.spice | 4 |
| tdc | circuits/tdc.spice | 909 (176 of them in the arbiters' output inverters) |
| pfd | circuits/pfd.spice | 106 (kit flip-flops and gates) |
| ring and analog levels | circuits/aborot_ring.spice, circuits/aborot_analog.spice | |
| logic | rtl/aborot_logic.sv and its parts | |

The loop deck holds 1,631 MOSFETs with the twelve kit buf_2 on its switching control pins
(`tests/test_deck_size.py`). Its limit of 1,650 follows the loop bench's measured cost: the deck of 1,631 ran
the bench at tt in 1,478 CPU s (437 simulated ns, other runs beside it, `signoff sim` at tt of these benches
with the first cut of the widened TDC, schematic). The retiming flops run inside the logic there, each TDC bit carries the measured dfxtp_1 D pin
(1.09 fF) and 20 fF of wire, and each data-path load is a capacitor equal to the measured clkbuf_4 input
(1.71 fF) plus 20 fF of wire.

## Use

The machine needs ngspice 45 with d_cosim and Icarus support, Icarus Verilog, Verilator, Yosys with read_slang,
the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. Only a last line of
`SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`.

- `make test` sets up the environment, builds the logic (Icarus, Yosys) and runs the tests. `.ci/run` calls it,
  then runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`.
- `make lock` runs the typical lock on transistors through `signoff sim signoff/aborot.toml loop --corner tt`,
  then writes `doc/lock_transient.png`.
- `make tuning` runs the dco bench at tt, ss and ff and draws `doc/tuning_curves.png`.
- `make logic` runs the logic bench.
- `make loop-beh` closes the loop on the behavioural oscillator, divider and TDC in a few seconds.
- `signoff sim signoff/aborot.toml BENCH --corner tt` runs one bench at one corner.

The Python environment is a virtual environment with numpy, scipy, control, pytest, cocotb and matplotlib.

## CI time

signoff runs the benches side by side on 8 cores, in the order of the specification's rows, and the faults after
every bench. The figures below come from one run of `.ci/run` on a clean clone with an empty HOME (commit
73537b7, nothing else running). This host ran the phases bench at tt in 142 CPU s beside the other benches,
against 145 in the table before the previous one, so it is about 0.98 times the time of that table's host; the
previous table's host ran it in 118 s.

| bench | corner | simulated ns | CPU s |
|---|---|---|---|
| loop | tt | 437 | 1,257 |
| cycles | tt, ss, ff | 184 each | 438, 425, 498 |
| settle | tt, ss, ff | 515 each | 350, 336, 424 |
| settle_early | tt, ss, ff | 515 each | 440, 409, 549 |
| settle_late | tt, ss, ff | 515 each | 490, 421, 545 |
| model | tt, ss, ff | 190 each | 206, 230, 321 |
| dco | tt, ss, ff | 486 each | 395, 354, 640 |
| phases | tt, ss, ff, ss −40 °C | 176 each | 142, 149, 173, 146 |
| phases | seeds 1 to 10 at tt | 176 each | 127 to 153 |
| tdc | tt, ss, ff, ss −40 °C | 735 each | 594, 591, 786, 690 |
| tdc | seeds 1 to 10 at tt | 130 each | 122 to 163 |
| startup | tt, ss, ff, ss −40 °C | an operating point and one AC point | 2.8, 2.2, 5.5, 2.1 |
| logic | no corner | 2,359,720 (cycle model) | 21.8 |

The whole of `.ci/run` took 42 minutes (2,533 s): the build and 448 tests, signoff's spec stage in 1,962 s with
14,890 CPU s of the benches listed, and the four faults in 500 s, the longest of them the model-row fault's
model runs (225 to 268 CPU s a corner). The pfd_sign and arbiter decks print no CPU time and are not counted.

With every core busy a run costs more CPU than alone: the decks of tdc seed 3 took the same time points as in
the previous table's run and 1.9 times its CPU (152 against 80 s), and the tdc, settle and dco runs here cost
15 to 50 % more than `signoff sim` runs of the same benches two at a time. The loop bench's 1,257 CPU s are inside its 1,800. Against the
plan, the spec stage's total is about 15,200 CPU s scaled to the older table's host against 13,000 (16,600 in
the previous table), and the run about 43 minutes against 40. The tdc bench (up to 786 CPU s against 8
minutes), the settle benches (336 to 549 against 5 minutes), the dco bench at ff (640 against tt's 395) and
the model bench at ff (321 against 5 minutes) are over their caps; `signoff/pending` lists them. Every time-out
is at least 2.5 times its bench's CPU here.

## Documents

- `doc/design_review.rst`: the review findings, their fixes and what covers them.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
