Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases through
it by reading and arithmetic and ran no circuit simulation. A second review of the plan added C1 to C5. R12 to R14 come from reading the
first transistor loop (its netlists, the waveforms of its CI run and a ring-alone run), and R15 to R21 from a
review of the plan revised after it. R22 to R34 come from a review of the calibration and corner work that CI
refused for its run time, with timed decks and scratch runs of the ring and the TDC at tt, ss and ff. R35 to R38
come from a review of the landed ring and logic at the crossings of the specification's ranges, a second draw of
mismatch seeds, a ring run with the fine code toggled across its carries, and the logic around the cycle model
with each corner's measured plant. R39 to R53 come from a review of the landed TDC, model and benches that read
the netlists as a tape-out review would, reran the logic around the cycle model with other plants, and ran CI on
a slower host. Its findings on the drawn core, the normalisation and the noise (R41 to R44, R49 to R51) concern
work not built yet and are not in this table yet. The table
keeps each finding with its fix and the test or run that covers it. Where that test or run does not exist yet,
the entry says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - START on the fast chain and STOP on the slow chain put code k at about -400 ps, so the loop would lock
       400 ps early.
     - high
     - START runs on the slow chain and STOP on the fast chain, behind an offset section loaded like the stages,
       so code k is zero time. Built in the tdc block.
     - The loop bench at tt measures the settled error at the TDC inputs. The tdc bench's transfer at tt, ss,
       ff and ss −40 °C and its short loop (static_phase_error 1.10, 0.80 and 2.79 ps at tt, ss and ff, CI run
       of 45eb6bb).
   * - R2
     - Arbiters that hold a decision only while both clocks are high read an early divided edge as a clean code,
       and some starting phases never locked.
     - high
     - An edge-to-level front end holds both requests until ``tdc_clear``, which the logic asserts after capture.
       Built in the tdc block and the logic.
     - tdc bench over ±4 ns at every corner (tdc_monotonic: early inputs read 0 and late ones 44); logic bench
       cold starts from phases across the period; model bench lock_time over 16 phases and five band positions
       at tt, ss and ff.
   * - R3
     - A 32-cycle lock count and a 10-cycle hold did not fit a 40-cycle transistor run.
     - high
     - ``lock_count`` is a register (default 32). The loop bench writes 8, starts 5 to 8 steps off and runs until
       the flag has held 10 cycles.
     - Loop bench; the logic smoke test checks the edge on which the flag rises for a count of 8.
   * - R4
     - Retiming flops and loads brought the loop deck to about 1,880 MOSFETs and 45 to 65 minutes a corner.
     - high
     - Retiming flops run inside the logic, data-path loads are capacitors equal to the measured clkbuf_4 input,
       and the deck stays under 1,400 MOSFETs.
     - ``tests/test_deck_size.py`` counts the flattened loop deck (1,269). The loop bench prints its CPU time.
   * - R5
     - With a saturated TDC the first lock after band search took 4 to 16 us, and the fine code could rest at a
       rail long enough to set a false ``cal_fail``.
     - high
     - Acquisition gear, a final neighbour comparison in band search, and the rail test on the settled
       integrator. Only the registers exist now.
     - Logic bench cold starts at five band positions (no case holds the settled integrator at a rail yet);
       model bench lock_time at tt, ss and ff (6.66, 6.58 and 7.46 us
       in the CI run of 9d7c776).
   * - R6
     - Divider restart latency made the PFD read phase instead of frequency and biased each band decision by 7 to
       12 MHz.
     - medium
     - The divider restarts into a state that cancels most of its latency. Built: in the divider's design runs (schematic, tt) the
       first rising edge lands within -120 to +292 ps of 24 periods after release. The sign read at the end of the window and the
       neighbour comparison come with band search.
     - Logic bench case restart_latency_1p2ns (the band ends within ±7 MHz).
   * - R7
     - The step grows from 11 ps at tt to 14 to 16.4 ps at ss and at ss -40 C, and buffer cells left the ff span
       under 250 ps.
     - medium
     - Inverter cells, a step of about 9 ps at tt, N = 44 and k = 22. Built.
     - tdc bench at tt, ss, ff and ss −40 °C (9.23, 11.85, 6.31 and 11.44 ps, range 261 ps at ff, CI run of
       45eb6bb). The crossing of ff at 100 °C and 1.71 V is not run yet.
   * - R8
     - A kit flip-flop as direction sampler read a clockwise wave as counter-clockwise at ss, and the PLL would
       never start.
     - high
     - A symmetric NAND-latch arbiter compares the rising edges of p000 and p090. Every other phase carries a
       dummy of its input. Built.
     - Own rows arbiter_clockwise_steady and arbiter_counter_steady at every corner; the phases bench rows
       direction_sense, direction_sense_mismatch and direction_sense_cold. The logic bench covers three restarts
       and the direction fault.
   * - R9
     - The kit's cap corner moves the centre by about 5 %, which left 1 % of margin at each end of the range.
     - medium
     - C_max/C_min of about 1.5 and 40 fF a tap reserved for wiring. The oscillator's design runs (schematic, tt, outside the project's benches) cover 2.187 to 2.668 GHz.
     - dco bench at tt, ss and ff: 2.107 to 2.640 GHz at ss and 2.183 to 2.631 GHz at ff (CI run of 45eb6bb).
       The extracted core waits for the layout (pending).
   * - R10
     - The divider and the sampler loaded only p000 and p090, a spacing error of 1.5 to 2 ps.
     - low
     - Identical dummies of the divider and arbiter inputs on every other buffer output. Built in the ring level.
     - Phases bench rows phase_spacing (0.16 to 0.28 ps at tt, ss and ff) and phase_spacing_mismatch (0.58 to
       2.03 ps in ten seeds), CI run of 45eb6bb.
   * - R11
     - The dco bench needs about 15 minutes a corner and CI about 250 CPU minutes.
     - medium
     - Budgets corrected; CI is planned at about 40 minutes on 8 cores.
     - The CI run time is recorded in the README.
   * - R12
     - At coarse 16 the bottom plates of the unselected bit-4 units floated between -0.64 and +0.86 V, the
       switch junction conducted, and the ring drifted by more than 1 MHz over 150 ns after switch-on.
     - high
     - Every unselected plate is tied to its tap through a small nfet while its bit is set. Built in dco_core.
     - Ring alone at coarse 16 (schematic, tt): 2.383481 GHz held to 0.1 kHz from 20 to 150 ns. The loop bench
       prints the pre-run's preset error and the preset error measured in the loop. The dco bench's own row
       dco_drift at tt, ss and ff (at most 0.019 fine steps, CI run of 45eb6bb).
   * - R13
     - A preset 0.8 MHz off leaves about 35 ps of proportional-path error, which the integrator removes over
       about 190 cycles, so a short run ends above the 20 ps of ``locked``.
     - high
     - The loop bench takes the preset from a pre-run of the ring at the preset codes after it has settled,
       corrects the fine code once from the fine gain measured in the same run, and refuses to start the loop
       when the preset is more than 0.2 MHz off.
     - Loop bench (preset_error_mhz, loop_preset_error_mhz); lock_typical.
   * - R14
     - A dir_wait of 4 judged the arbiter about 10 ns after switch-on. The check failed in the loop run but not
       in the probe run, the ring restarted and the loop started -10.8 steps off.
     - medium
     - The sequencer judges only the last four samples of its wait. The loop bench measures the arbiter settling
       in its pre-run, takes the shorter of a wait of 5 and 6 whose first judged sample comes 2.5 ns or more after
       it, and refuses a run whose release cycle differs from the pre-run's.
     - Loop bench (arbiter_settle_ns, dir_wait, release_cycle_shift); the logic bench's direction_settles_late
       case. The phases bench prints the arbiter settle time of every start at every corner (3.0 to 8.6 ns).
   * - R15
     - The path from the retiming register through the decode, the gain multiply and the integrator add needs
       about 11 ns at tt against the 7 ns that one cycle of latency leaves.
     - high
     - Two cycles of latency with the gains derived again. Built in the logic: the decoded error is registered
       on ``clk_ref`` and the filter uses it on the next edge.
     - The cycle model carries the latency and matches the logic edge for edge (``tests/test_model.py``). The flow
       bench's setup slack is not built yet (pending with the flow).
   * - R16
     - A plain TDC acts as a dead zone one step wide, so the edge wanders across the step inside the jitter
       band.
     - high
     - A 2-bit subtractive dither on START and a first-order sigma-delta on the fine code. The logic's LFSR,
       its add-back in quarter steps and the sigma-delta are built. The TDC's dither stage is two PMOS
       varactors on the clock node of the START front end, and the loop bench runs with the dither on.
     - Logic bench lock_point case and the planted logic fault. tdc bench at tt, ss, ff and ss −40 °C in the CI run of 45eb6bb
       (own row tdc_dither_ratio, the dither step over a quarter step: 1.00, 1.00, 1.40 and 1.20). Loop bench
       with the dither on at tt in the same run: locked, flag 21 cycles after the first comparison. Model bench
       jitter with the dither and both quantisers, 0.36 to 0.64 ps at tt, ss and ff.
   * - R17
     - The acquisition gear of alpha x 4 and rho x 16 runs on the raw gain and goes unstable at 1.5 times
       nominal with two cycles of latency.
     - high
     - A gear of alpha x 3 and rho x 9. Built in the logic.
     - Logic bench cold_start_gain_0.6 and cold_start_gain_1.6. Model bench lock_time at ff, 7.46 us with the
       measured ff plant; the planted fault with the fine units at twice their width pushes the raw gain to
       about 2.5 times nominal at ff, where starts no longer lock.
   * - R18
     - With two cycles of latency the one-cycle gains give 2.34 MHz, so a 7 % gain error leaves the bandwidth
       window.
     - medium
     - alpha G of about 0.088 and rho G of about 0.00046. Built as the register defaults (alpha 40, rho 54 at
       G = 0.035).
     - Model bench bandwidth and peaking at tt, ss and ff: 1.949 to 1.957 MHz and 0.42 dB (CI run of
       9d7c776).
   * - R19
     - The dither stage's insertion delay on START has nothing to match it on STOP, so the loop would lock that
       much late.
     - high
     - A copy of the whole START front end, dither varactors included and held at setting 0, on STOP.
     - tdc bench rows tdc_zero and static_phase_error at tt, ss, ff and ss −40 °C (zero −0.05 to +0.10 step,
       static phase error 0.8 to 2.8 ps in the short loop, CI run of 45eb6bb).
   * - R20
     - The model starts on frequency while the transistor loop starts up to 0.2 MHz off, which gives 20 to 33 %
       of step error.
     - medium
     - The model starts from the measured preset offset and the logic's own dither sequence. The loop bench
       runs the model on its own start: the preset frequency and fine gain of its pre-run, the first compared
       error, the LFSR state at the release, and the TDC step and zero fitted to the run's own decoded codes.
     - model_agreement_typical: 6.02 % at tt; the cycles bench's model_agreement 0.63, 2.59 and 0.50 % at tt,
       ss and ff (CI run of 9d7c776, schematic).
   * - R21
     - The 135-degree modes keep most of the start-up margin, and an identical restart repeats the same mode.
     - medium
     - Start the ring from rest at both coarse ends at every corner and in the mismatch seeds, and restart at
       coarse 0 after a failed band search. The restart at coarse 0 is built in the sequencer.
     - Logic bench no_usable_band case. Phases bench starts from rest at coarse 0, 16 and 31 in both
       directions at every corner and seed (modes rows).
   * - C1
     - The PFD's up and dn are short pulses, so the logic could not read the sign of an error beyond the TDC
       range.
     - high
     - A third kit flop, clocked by dn and sampling up, holds which input led until the next comparison. The
       logic's retiming register captures it on ``clk_retime``.
     - Own rows pfd_sign_early and pfd_sign_late (2 ns either way after a restart) at every corner. The
       settle_early and settle_late benches start the short loop 33 steps either side of zero: the held sign
       was right on every saturated comparison and the loop entered the range after 8 to 9 of them at tt, ss
       and ff, but the flag rose 33 to 34 cycles after the first comparison, too late to hold 10 cycles within
       the plan's 40 comparisons, so settle_early_locked and settle_late_locked are missed and pending
       (CI run of 9d7c776, schematic).
   * - C2
     - The PFD was not reset with the divider, so a trial band up to 37 MHz fast could read as slow.
     - high
     - The PFD's ``rst_n`` is the divider's ``div_rst_n``, so the restart clears both flops and the held sign.
     - Own row pfd_restart_clears at every corner. Logic bench band_trials_near_target: band 17 at 1 MHz below and
       above 2.4 GHz, reached after other trials, is chosen.
   * - C3
     - In lock the edge wanders across a whole TDC step, which a white-noise budget and a small-signal bandwidth
       do not see.
     - medium
     - Dither the TDC input over one step, and take jitter and bandwidth from a time-domain model with both
       quantisers.
     - tdc bench row tdc_dither_ratio at every corner; the model bench's jitter from the cycle model with the
       dither, both quantisers and the measured noise (0.54, 0.64 and 0.36 ps at tt, ss and ff in the CI run
       of 9d7c776, almost all of it quantisation).
   * - C4
     - A plain NAND arbiter on p000 and p090 toggles at 2.4 GHz and looks the same in both directions.
     - high
     - The holding latch updates only while both phases are high, through stacks that the first falling phase
       shuts before the loser can take the grant. The logic requires the same reading on four reference cycles.
     - Own rows arbiter_clockwise_steady and arbiter_counter_steady (q over 24 periods from the wrong initial
       state) at every corner; the logic smoke test.
   * - C5
     - The ring also has modes of 135 degrees a section near 5.8 GHz with a similar start-up margin, and a
       counter-clockwise 135-degree wave reads as clockwise.
     - high
     - Frequency-selective loss so that these modes cannot start, checked by small-signal runs, and a ring
       restart when band search fails before ``cal_fail`` is set.
     - Phases bench (modes_fundamental and modes_fundamental_mismatch): every start from rest at coarse 0, 16
       and 31 in both directions came up in the 45-degree mode at tt, ss, ff and in the ten seeds. The
       frequency-selective loss and a small-signal run of the 135-degree modes are still open (pending).
   * - R22
     - CI ran past its 120 minutes three times. The whole transistor loop alone took about 60 CPU minutes, a
       behavioural 2.4 GHz oscillator around the transistor TDC still costs about 4.5 CPU s a simulated ns,
       and faults rerun their rows at every corner after every bench.
     - high
     - Every bench capped by count with its measured cost, each part landed on its own. The loop bench runs its
       pre-run and loop with KLU and one 8 ps step limit, releases the divider 20 ns earlier (reset released
       before the first edge, a wait of 5 when the arbiter allows it) and ends its tracking a counted number of
       cycles after the flag can have held.
     - README's CI table, from the CI run: with the ring benches added, the loop bench took 2,527 CPU s for 575
       simulated ns (the ring grew to 1,360 MOSFETs), and ``.ci/run`` took 3,254 s. The loop starts after the
       dco and phases runs in row order. The closed-loop rows now open the limits (R38), and the tdc, model,
       settle and cycles benches run beside the loop; the CI table in the README gives their times.
   * - R23
     - The ring's start-up at ss is three times slower than at tt (21.5 ns at coarse 0), which puts the threefold
       start-up margin at ss in doubt, and a direction wait set at tt judges a ring still building up.
     - high
     - The default ``dir_wait`` of 16 cycles judges samples from 120 ns after switch-on. The small-signal
       startup bench gave a margin of 1.48 at ss with the coarse bank fully on, so the pairs are now standard
       Vt at 0.15 um (n 46 um, p 110 um), which gives 3.15 at ss, and the line carries 0.64 pF a tap so that
       the band holds at the larger swing. Steering inverters set the direction, since the stronger pairs grew
       the wave before the switch-on order could act. R35 replaced these pairs for the cold crossing.
     - Logic bench direction_settles_late. Startup bench at tt, ss and ff (own row ring_startup_margin, 5.30,
       3.15, 10.68). Phases bench at tt, ss and ff: the slowest start is coarse 0 at ss, 12.0 ns to a settled
       wave and 8.6 ns to the arbiter's reading, a tenth of the default wait. The drawn core's own row waits for
       the layout (pending).
   * - R24
     - The first loop's TDC read about a step high near zero, which at ss is about the whole static phase error
       limit.
     - medium
     - The tdc bench prints where the code, with the dither running and added back as the logic does, crosses
       k. Matched pin edges, balanced arbiter loads and the offset section hold it near zero without trim.
     - tdc bench own rows tdc_zero and tdc_zero_cold: +0.10, +0.01, −0.05 and −0.04 step at tt, ss, ff and
       ss −40 °C (CI run of 45eb6bb).
   * - R25
     - With the ring's own buffered phases the direction arbiter does not update at ss above about 2.1 GHz.
     - high
     - Update stacks twice minimum width, dummies to match. The arbiter bench drives it through phase buffers
       from sine taps at both band ends of each corner.
     - Phases bench (direction_sense at tt, ss and ff, every start read right, settling 3.0 to 8.6 ns) and
       arbiter bench at tt, ss and ff; direction_sense_mismatch in the ten seeds at tt.
   * - R26
     - The buffered duty is 47.0 to 47.7 % at ss.
     - high
     - A middle inverter between the input latch and the output stage, so that no stage runs a slow edge into
       a large one.
     - Phases bench: duty 49.97 to 50.18 % at tt, 49.94 to 50.21 % at ss, 49.74 to 49.92 % at ff; the duty
       rows in the ten seeds at tt.
   * - R27
     - Four mismatch seeds gave 3.0 to 8.3 ps of spacing error against 4 ps.
     - high
     - Every buffer stage four times its first size (about 0.5 ps rms of delay spread a buffer).
     - Phases bench in the ten seeds at tt (phase_spacing_mismatch and the duty rows).
   * - R28
     - The caps added up to more CPU than the total allowed, and the wall-time estimate left out the total over the
       cores.
     - high
     - Wall time is the larger of the longest run and the total over the cores, plus faults, build and the core;
       at most 360 CPU minutes for signoff, aim 60 minutes on 8 cores.
     - README's CI table, from the CI run.
   * - R29
     - The whole loop deck costs about 8 CPU s a simulated ns without its pre-run, so the loop needs about 42 CPU
       minutes even with KLU and an 8 ps step, and the cycles run about 33 a corner.
     - high
     - Loop capped at 45 CPU minutes with the tracking cut to the counted cycles; the cycles run starts the ring at
       once in manual mode, about 130 ns.
     - Loop bench ``cpu_s`` in the CI table (2,527 s with eight runs at once, under the 45 minutes). The cycles
       bench starts the ring at once through a quick-start harness and runs 184 ns (a 30 ns ring run, a 27.5 ns
       pre-run and 127 ns of the whole deck): 880, 740 and 1,255 CPU s at tt, ss and ff in the CI run of
       9d7c776, so ff is over its 15 minutes (pending). The loop took 2,425 CPU s in the same run.
   * - R30
     - The settle, tdc and model caps assumed cheap comparisons without a measured cost.
     - high
     - Free step between edges, at most 40 comparisons a settle start, at most 60 in the tdc bench, and a model
       bench that takes the TDC step from a few comparisons. The settle benches run 40 comparisons a start
       (4 for the TDC step, a 24 ns ring run, then the calibration edge and 35 compared cycles).
     - settle, tdc and model benches' ``cpu_s`` in the CI run of 9d7c776: settle 236 to 257 CPU s a start,
       tdc 302 to 349, model 132 and 145 at tt and ss but 310 at ff, over its 5 minutes (pending).
   * - R31
     - The phases bench at ss needs six starts from rest, and the modes check in ten seeds broke the rule that
       seeds run only on short benches.
     - medium
     - One phases bench with six starts in one run (20 ns on, 11 ns off), at every corner and seed; the modes
       rows take its ``fundamental``.
     - Phases bench: 176 simulated ns; 117 to 162 CPU s at tt, ss, ff and ss −40 °C in a ``signoff sim`` run
       of the schematic with four at once. With 25 ns starts (206 ns) a CI run with eight at once took up to 405 CPU s.
   * - R32
     - The TDC's zero rests on matching alone, with nothing to measure it under mismatch.
     - medium
     - An own row of the zero in ten seeds at tt, from the survey and the dithered comparisons near zero.
     - tdc bench own row tdc_zero_mismatch, seeds 1 to 10 at tt (CI run of 45eb6bb): −10.9 to +22.8 ps, σ 11.5 ps, with seeds 2 and 4 outside ±20 ps. Missed and pending.
   * - R33
     - The lines take their reset as a wave through all 66 cells, so ``done`` falls 8.9 to 9.4 ns after START at
       ss against a 10 ns period.
     - high
     - One resting-low node in every eight cells is pulled low while clear is high, at the same places in the
       offset section and the first k stages, and the arbiter resets are minimum length.
     - tdc bench own rows tdc_recovery and tdc_recovery_cold, START to the fall of done with clear from the
       logic's cell delays: 4.21, 5.92, 3.17 and 5.95 ns at tt, ss, ff and ss −40 °C (CI run of 45eb6bb).
   * - R34
     - The TDC transfer was not monotonic with other input edges, and its zero moved by about 100 ps with the
       STOP edge's source.
     - high
     - Each front end squares its pin's edge in two inverters, the first with a one-gate load, before an
       edge-to-level stage of its own. The divider's output stage now matches the ref_buffer's, so both
       pins see the same edge. The tdc bench drives START through ref_buffer and STOP through
       ``divider_output``.
     - tdc bench rows tdc_step, tdc_range, tdc_monotonic and their cold rows: step 9.23, 11.85, 6.31 and
       11.44 ps, range 402, 510, 261 and 499 ps, monotonic at tt, ss, ff and ss −40 °C (CI run of 45eb6bb).
   * - R35
     - At ss, -40 C and 1.71 V the start-up margin was 0.94 (pairs 2.60 mS against a tank loss of 2.78 mS, tap
       bias 0.71 V), and the ring did not start at coarse 0 or 16. Standard-Vt pairs lose their overdrive in the
       cold, and the steering delay stages' threshold sat above the tap bias, so every steering drive n was
       hard on and loaded the taps.
     - high
     - Pairs of a low-Vt n of 80 um and a standard p of 150 um at 0.15 um, foot 64 um and head 256 um, and a
       low-Vt n of 2 um in the steering delay stages. The line carries 0.40 pF a tap to hold the band. The
       margin at ss and 1.71 V is 3.46 at -40 C and 5.60 at 100 C.
     - Startup bench rows startup_margin_cold and ring_startup_margin, phases bench rows at ss -40 C
       (direction_cold, direction_sense_cold, modes_fundamental_cold, phase_spacing_cold, duty_low_cold,
       duty_high_cold) and every ring row at tt, ss, ff and in ten seeds, in the CI run named in the README.
       The drawn core's startup_margin_cold waits for the layout (pending).
   * - R36
     - The fine bank stepped -33 to -42 kHz across 255/256 and 127/128 where a code is worth +67 kHz, and the
       ring ran up to 1.1 MHz fast for 2 ns after 256 to 255.
     - medium
     - Every bit from 3 up has an eighth of its units on each of the eight lines, one driver unit for each 8
       varactor units, and every fine pin carries bit 8's gate load through loaded dummy drivers, so every bit
       switches alike.
     - dco bench, own rows dco_carry_ratio_min, dco_carry_ratio_max and dco_carry_kick at tt, ss and ff (band
       16, the 127/128, 255/256 and 383/384 carries both ways).
   * - R37
     - With the fast corner's plant and a 7 ps TDC step, band search chose a neighbour band in 8 of 16 starting
       phases with a band on target, and two locked after 10.1 us, because every restart of a band on target
       landed on the same phase beyond the TDC range.
     - high
     - A comparison trial whose reading saturates pulls the phase back with the fine code at the rail that
       moves it towards zero, drops the readings still taken at the rail and reads the drift over up to four
       cycles.
     - Logic bench cases corner_tt_band_0 to corner_ff_band_0.5 (each corner's measured fine and coarse step,
       TDC steps of 9, 15 and 7 ps until the tdc bench measures them, 16 phases at band positions 0 and 1/2).
   * - R38
     - signoff starts its runs in row order, and the closed-loop rows came after the dco, phases and model rows,
       so the loop run started about 10 minutes into the spec stage.
     - medium
     - The locked limits open with the closed-loop rows, and the loop bench comes first in the configuration.
     - README's CI time table.
   * - R39
     - Each TDC arbiter's q drove the retiming flop's D pin and its wire, balanced by a 1.09 fF MIM on qn under
       the drawn minimum width. A few tenths of a femtofarad between the sides move the zero by a step, so the
       5 to 30 fF of routed wire to each flop would move each bit by many steps.
     - high
     - Equal inverters on both sides of every arbiter, the bus driven from the one on grant_n, no MIM on the
       latch. The benches load each bit with the dfxtp_1 D pin's measured 1.09 fF and a 20 fF wire.
     - tdc bench, own row tdc_zero_wire: the zero with every q wire at 5 and at 40 fF against 20 fF, at tt, ss,
       ff and ss -40 C.
   * - R40
     - The TDC's zero under mismatch: ten seeds at tt read -10.9 to +22.8 ps (sigma 11.5 ps) against 20 ps, with
       the zero path (arbiters near code 22, the 88 line cells before them, the front ends, the dither
       varactors) at minimum size.
     - high
     - The front ends, the dither varactors, the offset section and the first 28 stages with their arbiters five
       times as wide, the clear drivers, ref_buffer and divider output stage scaled with them.
     - tdc bench, own row tdc_zero_mismatch in ten seeds at tt; step, range, recovery, zero and dither rows at
       tt, ss, ff and ss -40 C.
   * - R45
     - The loop, cycles and settle decks drove the analog control pins from XSPICE bridges with 50 ps edges,
       so the fine bank's carry kick and the TDC's clear were judged on ideal edges in the loop.
     - medium
     - The pins that switch during a run (fine code, ``tdc_clear``, both dither bits) leave the logic through
       a kit buf_2 each, with 20 fF of wire, in the loop, pre-run, cycles and settle decks. The static pins
       keep their bridges.
     - Loop bench at tt (locked, analog_power, model_agreement_typical) and the cycles and settle benches at
       tt, ss and ff with the drivers, in the CI run named in the README.
   * - R46
     - The loop's TDC words carried isolated ones that TDC-alone runs did not show.
     - medium
     - The harness passed ``tdc_clear`` without the delay of the logic's clear path, so clear fell with
       ``done`` and the NAND arbiters six cells after each line reset point kept a one. The harness now passes
       it through the toggle flop's and xor's Liberty delays at the run's corner, and every deck adds the
       pin's kit buf_2.
     - Loop and cycles benches at tt (``signoff sim`` of bd4f78c: locked, flag 21 cycles after the first
       comparison) and settle bench at tt, ss and ff (36 clean words each, mean error +0.66, −0.57 and
       −0.19 ps), with the 60 ns copies of the cycles deck named in the failure note on stray ones in the
       loop's TDC words.
   * - R47
     - A clean-clone CI run on a host 2.1 to 3.2 times slower than the developers' CI table hit five
       time-outs and failed after 84 minutes.
     - high
     - The loop starts from the quick start with a ring run instead of a 145 ns pre-run, and every whole deck
       runs at ngspice's default truncation tolerance (``set xtrtol=7``), which XSPICE devices otherwise lower
       to 1. This halves the time points of the whole deck. The tdc bench runs 45 comparisons and its short
       loop's 15, the short-loop decks start from zero and put their 1 ps grid only about the calibration
       cycle's two crossings, and the dco bench holds a fixed 4.8 ps step at ff in place of ``trtol=1``.
       Every bench's time-out is at least 2.5 times its CPU in the CI table. The tdc, settle and model-at-ff
       runs, the dco bench at ff and the spec stage's total stay over the plan (``signoff/pending``).
     - README's CI time table, with each bench's simulated ns and CPU s and the host's ratio to it.
   * - R48
     - The run-time targets did not add up, and a loop of 1,600 CPU s would have left a start of 2 to 3
       steps, which meets the lock threshold and the 20 ps mean with the loop doing nothing.
     - high
     - The loop at most 1,800 CPU s with a start of 4.5 planned steps (4 to 5 accepted), the spec stage at
       most 13,000 CPU s before the drawn core, and CI within 40 minutes on the host of the CI table.
     - Loop bench figures start_error_steps and cpu_s; README's CI time table.
   * - R52
     - The TDC's output inverters and kit cells on the control pins add about a fifth to the loop deck, and
       the flow's rows sat at the end of the row order.
     - medium
     - Kit cells on the switching pins only. The deck-size test counts the loop deck with its output cells,
       and its limit moved with the measured CPU of the new deck. The lock puts the logic and flow rows after
       the closed-loop rows.
     - ``tests/test_deck_size.py`` and the loop bench's CPU in the CI time table.
   * - R53
     - The loop read locked 0 on another host: the flag rose 25 cycles after the first comparison and held
       9 of the 10 cycles read, as the window kept one cycle after the flag.
     - high
     - The loop starts 4.5 steps off with the ring running and ends 36 compared cycles after the first
       comparison, 5 cycles beyond the latest flag seen (21 at tt) and the 10-cycle hold. The bench prints
       the flag's cycle and its margin.
     - Loop bench figures flag_cycles_after_first_comparison and flag_margin_cycles at tt in CI.
   * - R54
     - The README did not say that at ss a band chosen at −40 °C misses 2.4 GHz at 100 °C, and the reverse.
     - low
     - The README's Logic section says so.
     - Documents only.
