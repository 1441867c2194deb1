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

RESULTS_TABLE

The loop bench starts the ring clockwise through the direction control, lets the arbiter confirm the direction,
loads preset codes in manual mode with `lock_count` written to 8 (the register default is 32), and runs from a
phase error of 5 to 8 TDC steps until the lock flag has held for 10 reference cycles. The preset fine code
comes from the bench's own short run of the transistor ring, and the phase error from a second short run of the
ring, divider and logic, after which the reference takes a phase step. `locked` is 1 only when the flag holds
over the last 10 cycles, the wave runs clockwise, and the mean |t(div) − t(ref)| at the TDC inputs over those
cycles is under 20 ps.

![Typical lock](doc/lock_transient.png)

## Blocks

| block | file | MOSFETs |
|---|---|---|
| rtwo_segment | circuits/rtwo_segment.spice | 0 (ideal RLGC, outside the drawn cells) |
| dco_core | circuits/dco_core.spice | 158 |
| phase_buffer (×8) | circuits/phase_buffer.spice | 10 |
| dir_sampler, dir_load (×6) | circuits/dir_sampler.spice, circuits/dir_load.spice | 30, 4 |
| divider, divider_load (×7) | circuits/divider.spice, circuits/divider_load.spice | 59, 2 |
| ref_buffer | circuits/ref_buffer.spice | 4 |
| tdc | circuits/tdc.spice | TDC_COUNT |
| pfd | circuits/pfd.spice | 106 (kit flip-flops) |
| ring and analog levels | circuits/aborot_ring.spice, circuits/aborot_analog.spice | |
| logic | rtl/aborot_logic.sv and its parts | |

The loop deck holds DECK_COUNT MOSFETs (`tests/test_deck_size.py`, limit 1,400). The retiming flops run inside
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

CI_TIME

## Documents

- `doc/design_review.rst`: the review findings, their fixes and what covers them.
- `doc/failures.rst`: design failures met on the way, with cause and fix.
