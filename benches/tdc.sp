* Aborot TDC with the reference buffer, the divider output stage and the loop deck's loads
.include header.spice
.include cells.spice
.include tdc_run.inc

* SOLVER
* The operating point at ff found no solution with the buf_2 on clear at the default gmin of 1 pS; 10 pS
* carries 19 pA at the supply.
.options gmin=1e-11

* SUPPLY
Vsupply vdd 0 {vdd}

* START
* tdc_run.inc holds ref_source, the LVCMOS reference.
Rsource ref_source ref_in 50
Xref_buffer ref_in ref_clk vdd 0 ref_buffer

* STOP
* tdc_run.inc drives div_q1, the input of the divider's output stage, with TSPC edges.
Xdiv_output div_q1 div vdd 0 divider_output

* TDC
Xtdc ref_clk div clear dither1 dither0 done q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39
+ q40 q41 q42 q43 vdd 0 tdc

* LOADS
* As in the loop deck: the PFD with the divider released, the wires of ref_clk and div, and the flops'
* clock pins and their wire on done. Each q bit drives a retiming flop's D pin (1.09 fF, measured at tt)
* and a wire of q_wire on a side; tdc_run.inc sets q_wire, 3.16 um (20 fF) in the main passes.
Xpfd ref_clk div vdd up dn sign vdd 0 pfd
Xwire_ref ref_clk 0 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
Xwire_div div 0 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
Xflop_clk done 0 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1
Xflop_d0 q0 0 sky130_fd_pr__cap_mim_m3_1 w=0.74 l=0.74
Xflop_d1 q1 0 sky130_fd_pr__cap_mim_m3_1 w=0.74 l=0.74
Xflop_d2 q2 0 sky130_fd_pr__cap_mim_m3_1 w=0.74 l=0.74
Xflop_d3 q3 0 sky130_fd_pr__cap_mim_m3_1 w=0.74 l=0.74
Xflop_d4 q4 0 sky130_fd_pr__cap_mim_m3_1 w=0.74 l=0.74
Xflop_d5 q5 0 sky130_fd_pr__cap_mim_m3_1 w=0.74 l=0.74
Xflop_d6 q6 0 sky130_fd_pr__cap_mim_m3_1 w=0.74 l=0.74
Xflop_d7 q7 0 sky130_fd_pr__cap_mim_m3_1 w=0.74 l=0.74
Xflop_d8 q8 0 sky130_fd_pr__cap_mim_m3_1 w=0.74 l=0.74
Xflop_d9 q9 0 sky130_fd_pr__cap_mim_m3_1 w=0.74 l=0.74
Xflop_d10 q10 0 sky130_fd_pr__cap_mim_m3_1 w=0.74 l=0.74
Xflop_d11 q11 0 sky130_fd_pr__cap_mim_m3_1 w=0.74 l=0.74
Xflop_d12 q12 0 sky130_fd_pr__cap_mim_m3_1 w=0.74 l=0.74
Xflop_d13 q13 0 sky130_fd_pr__cap_mim_m3_1 w=0.74 l=0.74
Xflop_d14 q14 0 sky130_fd_pr__cap_mim_m3_1 w=0.74 l=0.74
Xflop_d15 q15 0 sky130_fd_pr__cap_mim_m3_1 w=0.74 l=0.74
Xflop_d16 q16 0 sky130_fd_pr__cap_mim_m3_1 w=0.74 l=0.74
Xflop_d17 q17 0 sky130_fd_pr__cap_mim_m3_1 w=0.74 l=0.74
Xflop_d18 q18 0 sky130_fd_pr__cap_mim_m3_1 w=0.74 l=0.74
Xflop_d19 q19 0 sky130_fd_pr__cap_mim_m3_1 w=0.74 l=0.74
Xflop_d20 q20 0 sky130_fd_pr__cap_mim_m3_1 w=0.74 l=0.74
Xflop_d21 q21 0 sky130_fd_pr__cap_mim_m3_1 w=0.74 l=0.74
Xflop_d22 q22 0 sky130_fd_pr__cap_mim_m3_1 w=0.74 l=0.74
Xflop_d23 q23 0 sky130_fd_pr__cap_mim_m3_1 w=0.74 l=0.74
Xflop_d24 q24 0 sky130_fd_pr__cap_mim_m3_1 w=0.74 l=0.74
Xflop_d25 q25 0 sky130_fd_pr__cap_mim_m3_1 w=0.74 l=0.74
Xflop_d26 q26 0 sky130_fd_pr__cap_mim_m3_1 w=0.74 l=0.74
Xflop_d27 q27 0 sky130_fd_pr__cap_mim_m3_1 w=0.74 l=0.74
Xflop_d28 q28 0 sky130_fd_pr__cap_mim_m3_1 w=0.74 l=0.74
Xflop_d29 q29 0 sky130_fd_pr__cap_mim_m3_1 w=0.74 l=0.74
Xflop_d30 q30 0 sky130_fd_pr__cap_mim_m3_1 w=0.74 l=0.74
Xflop_d31 q31 0 sky130_fd_pr__cap_mim_m3_1 w=0.74 l=0.74
Xflop_d32 q32 0 sky130_fd_pr__cap_mim_m3_1 w=0.74 l=0.74
Xflop_d33 q33 0 sky130_fd_pr__cap_mim_m3_1 w=0.74 l=0.74
Xflop_d34 q34 0 sky130_fd_pr__cap_mim_m3_1 w=0.74 l=0.74
Xflop_d35 q35 0 sky130_fd_pr__cap_mim_m3_1 w=0.74 l=0.74
Xflop_d36 q36 0 sky130_fd_pr__cap_mim_m3_1 w=0.74 l=0.74
Xflop_d37 q37 0 sky130_fd_pr__cap_mim_m3_1 w=0.74 l=0.74
Xflop_d38 q38 0 sky130_fd_pr__cap_mim_m3_1 w=0.74 l=0.74
Xflop_d39 q39 0 sky130_fd_pr__cap_mim_m3_1 w=0.74 l=0.74
Xflop_d40 q40 0 sky130_fd_pr__cap_mim_m3_1 w=0.74 l=0.74
Xflop_d41 q41 0 sky130_fd_pr__cap_mim_m3_1 w=0.74 l=0.74
Xflop_d42 q42 0 sky130_fd_pr__cap_mim_m3_1 w=0.74 l=0.74
Xflop_d43 q43 0 sky130_fd_pr__cap_mim_m3_1 w=0.74 l=0.74
Xwire_q0 q0 0 sky130_fd_pr__cap_mim_m3_1 w={q_wire} l={q_wire}
Xwire_q1 q1 0 sky130_fd_pr__cap_mim_m3_1 w={q_wire} l={q_wire}
Xwire_q2 q2 0 sky130_fd_pr__cap_mim_m3_1 w={q_wire} l={q_wire}
Xwire_q3 q3 0 sky130_fd_pr__cap_mim_m3_1 w={q_wire} l={q_wire}
Xwire_q4 q4 0 sky130_fd_pr__cap_mim_m3_1 w={q_wire} l={q_wire}
Xwire_q5 q5 0 sky130_fd_pr__cap_mim_m3_1 w={q_wire} l={q_wire}
Xwire_q6 q6 0 sky130_fd_pr__cap_mim_m3_1 w={q_wire} l={q_wire}
Xwire_q7 q7 0 sky130_fd_pr__cap_mim_m3_1 w={q_wire} l={q_wire}
Xwire_q8 q8 0 sky130_fd_pr__cap_mim_m3_1 w={q_wire} l={q_wire}
Xwire_q9 q9 0 sky130_fd_pr__cap_mim_m3_1 w={q_wire} l={q_wire}
Xwire_q10 q10 0 sky130_fd_pr__cap_mim_m3_1 w={q_wire} l={q_wire}
Xwire_q11 q11 0 sky130_fd_pr__cap_mim_m3_1 w={q_wire} l={q_wire}
Xwire_q12 q12 0 sky130_fd_pr__cap_mim_m3_1 w={q_wire} l={q_wire}
Xwire_q13 q13 0 sky130_fd_pr__cap_mim_m3_1 w={q_wire} l={q_wire}
Xwire_q14 q14 0 sky130_fd_pr__cap_mim_m3_1 w={q_wire} l={q_wire}
Xwire_q15 q15 0 sky130_fd_pr__cap_mim_m3_1 w={q_wire} l={q_wire}
Xwire_q16 q16 0 sky130_fd_pr__cap_mim_m3_1 w={q_wire} l={q_wire}
Xwire_q17 q17 0 sky130_fd_pr__cap_mim_m3_1 w={q_wire} l={q_wire}
Xwire_q18 q18 0 sky130_fd_pr__cap_mim_m3_1 w={q_wire} l={q_wire}
Xwire_q19 q19 0 sky130_fd_pr__cap_mim_m3_1 w={q_wire} l={q_wire}
Xwire_q20 q20 0 sky130_fd_pr__cap_mim_m3_1 w={q_wire} l={q_wire}
Xwire_q21 q21 0 sky130_fd_pr__cap_mim_m3_1 w={q_wire} l={q_wire}
Xwire_q22 q22 0 sky130_fd_pr__cap_mim_m3_1 w={q_wire} l={q_wire}
Xwire_q23 q23 0 sky130_fd_pr__cap_mim_m3_1 w={q_wire} l={q_wire}
Xwire_q24 q24 0 sky130_fd_pr__cap_mim_m3_1 w={q_wire} l={q_wire}
Xwire_q25 q25 0 sky130_fd_pr__cap_mim_m3_1 w={q_wire} l={q_wire}
Xwire_q26 q26 0 sky130_fd_pr__cap_mim_m3_1 w={q_wire} l={q_wire}
Xwire_q27 q27 0 sky130_fd_pr__cap_mim_m3_1 w={q_wire} l={q_wire}
Xwire_q28 q28 0 sky130_fd_pr__cap_mim_m3_1 w={q_wire} l={q_wire}
Xwire_q29 q29 0 sky130_fd_pr__cap_mim_m3_1 w={q_wire} l={q_wire}
Xwire_q30 q30 0 sky130_fd_pr__cap_mim_m3_1 w={q_wire} l={q_wire}
Xwire_q31 q31 0 sky130_fd_pr__cap_mim_m3_1 w={q_wire} l={q_wire}
Xwire_q32 q32 0 sky130_fd_pr__cap_mim_m3_1 w={q_wire} l={q_wire}
Xwire_q33 q33 0 sky130_fd_pr__cap_mim_m3_1 w={q_wire} l={q_wire}
Xwire_q34 q34 0 sky130_fd_pr__cap_mim_m3_1 w={q_wire} l={q_wire}
Xwire_q35 q35 0 sky130_fd_pr__cap_mim_m3_1 w={q_wire} l={q_wire}
Xwire_q36 q36 0 sky130_fd_pr__cap_mim_m3_1 w={q_wire} l={q_wire}
Xwire_q37 q37 0 sky130_fd_pr__cap_mim_m3_1 w={q_wire} l={q_wire}
Xwire_q38 q38 0 sky130_fd_pr__cap_mim_m3_1 w={q_wire} l={q_wire}
Xwire_q39 q39 0 sky130_fd_pr__cap_mim_m3_1 w={q_wire} l={q_wire}
Xwire_q40 q40 0 sky130_fd_pr__cap_mim_m3_1 w={q_wire} l={q_wire}
Xwire_q41 q41 0 sky130_fd_pr__cap_mim_m3_1 w={q_wire} l={q_wire}
Xwire_q42 q42 0 sky130_fd_pr__cap_mim_m3_1 w={q_wire} l={q_wire}
Xwire_q43 q43 0 sky130_fd_pr__cap_mim_m3_1 w={q_wire} l={q_wire}

* CONTROL PINS
* The logic's toggle pair raises tdc_clear after done rises and drops it after done falls; tdc_run.inc
* sets the delay of each edge up to the output cell and the reset at the start of the run. clear and
* both dither pins are driven through the buf_2 cells that the flow places there, each with a 20 fF wire.
.model clear_sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model clear_or d_or(rise_delay=1e-12 fall_delay=1e-12 input_load=1e-15)
.model clear_drive dac_bridge(out_low=0 out_high={vdd} t_rise=80p t_fall=80p input_load=1e-15)
aclear_sense [done reset_source] [d_done d_reset] clear_sense
aclear_delay d_done d_done_late clear_delay
aclear_or [d_done_late d_reset] d_clear clear_or
aclear_drive [d_clear] [clear_cell] clear_drive
Xclear_cell clear_cell 0 0 vdd vdd clear sky130_fd_sc_hd__buf_2
Xdither1_cell dither1_cell 0 0 vdd vdd dither1 sky130_fd_sc_hd__buf_2
Xdither0_cell dither0_cell 0 0 vdd vdd dither0 sky130_fd_sc_hd__buf_2
Xwire_clear clear 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Xwire_dither1 dither1 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Xwire_dither0 dither0 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16

.end
