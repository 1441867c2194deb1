Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases through
it by reading and arithmetic and ran no circuit simulation. A second review of the plan added C1 to C5. The
table keeps each finding with its fix and the test or run that covers it. Where that test or run does not exist
yet, the entry says so and the item stands in ``signoff/pending``.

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
     - The loop bench at tt measures the settled error at the TDC inputs. The tdc bench transfer and the
       static_phase_error row are not built yet (pending).
   * - R2
     - Arbiters that hold a decision only while both clocks are high read an early divided edge as a clean code,
       and some starting phases never locked.
     - high
     - An edge-to-level front end holds both requests until ``tdc_clear``, which the logic asserts after capture.
       Built in the tdc block and the logic.
     - The tdc bench over the whole reference period and the model and logic benches from every phase are not
       built yet (pending).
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
     - ``tests/test_deck_size.py`` counts the flattened loop deck (1,219). The loop bench prints its CPU time.
   * - R5
     - With a saturated TDC the first lock after band search took 4 to 16 us, and the fine code could rest at a
       rail long enough to set a false ``cal_fail``.
     - high
     - Acquisition gear, a final neighbour comparison in band search, and the rail test on the settled
       integrator. Only the registers exist now.
     - Not built yet (pending with lock_time).
   * - R6
     - Divider restart latency made the PFD read phase instead of frequency and biased each band decision by 7 to
       12 MHz.
     - medium
     - The divider restarts into a state that cancels most of its latency. Built: in the divider's design runs (schematic, tt) the
       first rising edge lands within -120 to +292 ps of 24 periods after release. The sign read at the end of the window and the
       neighbour comparison come with band search.
     - The logic bench case with a 1.2 ns restart latency is not built yet (pending).
   * - R7
     - The step grows from 11 ps at tt to 14 to 16.4 ps at ss and at ss -40 C, and buffer cells left the ff span
       under 250 ps.
     - medium
     - Inverter cells, a step of about 9 ps at tt, N = 44 and k = 22. Built.
     - The tdc bench at ss and ff and the crossing run are not built yet (pending).
   * - R8
     - A kit flip-flop as direction sampler read a clockwise wave as counter-clockwise at ss, and the PLL would
       never start.
     - high
     - A symmetric NAND-latch arbiter compares the rising edges of p000 and p090. Every other phase carries a
       dummy of its input. Built.
     - Own rows arbiter_clockwise_steady and arbiter_counter_steady at every corner. The phases bench rows
       direction_sense and direction_sense_mismatch are not built yet (pending). The logic smoke test covers
       three restarts and the direction fault.
   * - R9
     - The kit's cap corner moves the centre by about 5 %, which left 1 % of margin at each end of the range.
     - medium
     - C_max/C_min of about 1.5 and 40 fF a tap reserved for wiring. The oscillator's design runs (schematic, tt, outside the project's benches) cover 2.187 to 2.668 GHz.
     - The dco bench at ss and ff is not built yet (pending).
   * - R10
     - The divider and the sampler loaded only p000 and p090, a spacing error of 1.5 to 2 ps.
     - low
     - Identical dummies of the divider and arbiter inputs on every other buffer output. Built in the ring level.
     - The phases bench spacing rows are not built yet (pending).
   * - R11
     - The dco bench needs about 15 minutes a corner and CI about 250 CPU minutes.
     - medium
     - Budgets corrected; CI is planned at about 40 minutes on 8 cores.
     - The CI run time is recorded in the README.
   * - C1
     - The PFD's up and dn are short pulses, so the logic could not read the sign of an error beyond the TDC
       range.
     - high
     - A third kit flop, clocked by dn and sampling up, holds which input led until the next comparison. The
       logic's retiming register captures it on ``clk_retime``.
     - Own rows pfd_sign_early and pfd_sign_late (2 ns either way after a restart) at every corner. A loop run
       beyond the TDC range is not built yet (pending).
   * - C2
     - The PFD was not reset with the divider, so a trial band up to 37 MHz fast could read as slow.
     - high
     - The PFD's ``rst_n`` is the divider's ``div_rst_n``, so the restart clears both flops and the held sign.
     - Own row pfd_restart_clears at every corner. Trials just above and below 2.4 GHz after a previous trial
       come with band search (pending).
   * - C3
     - In lock the edge wanders across a whole TDC step, which a white-noise budget and a small-signal bandwidth
       do not see.
     - medium
     - Dither the TDC input over one step, and take jitter and bandwidth from a time-domain model with both
       quantisers.
     - Not built yet (pending with the model bench).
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
     - Still open (pending). The loop bench at tt checks the frequency and direction of its one start.
