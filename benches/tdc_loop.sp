* Aborot short loop: transistor reference buffer, divider output stage, TDC and PFD around the logic
.include header.spice
.include cells.spice
.include tdc_loop_run.inc

* SOLVER
* The tdc deck's operating point at ff found no solution with the buf_2 on clear at the default gmin of
* 1 pS, and this deck drives clear the same way; 10 pS carries 19 pA at the supply.
.options gmin=1e-11

* SUPPLY AND REFERENCE
Vsupply vdd 0 {vdd}
Rsource ref_source ref_in 50
Vzero zero 0 0

* TRANSISTOR BLOCKS
Xref_buffer ref_in ref_clk vdd 0 ref_buffer
Xdivider_output div_q1 div vdd 0 divider_output
Xtdc ref_clk div tdc_clear dith1 dith0 done q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39
+ q40 q41 q42 q43 vdd 0 tdc
Xpfd ref_clk div div_rst_n up dn sign vdd 0 pfd

* LOADS OF THE LOOP DECK
* Each q bit carries a dfxtp_1 D pin (1.09 fF, measured at tt) and a 20 fF wire, 21.1 fF in all.
Xwire_ref ref_clk 0 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
Xwire_div div 0 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
Xflop_d0 q0 0 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d1 q1 0 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d2 q2 0 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d3 q3 0 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d4 q4 0 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d5 q5 0 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d6 q6 0 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d7 q7 0 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d8 q8 0 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d9 q9 0 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d10 q10 0 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d11 q11 0 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d12 q12 0 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d13 q13 0 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d14 q14 0 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d15 q15 0 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d16 q16 0 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d17 q17 0 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d18 q18 0 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d19 q19 0 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d20 q20 0 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d21 q21 0 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d22 q22 0 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d23 q23 0 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d24 q24 0 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d25 q25 0 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d26 q26 0 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d27 q27 0 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d28 q28 0 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d29 q29 0 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d30 q30 0 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d31 q31 0 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d32 q32 0 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d33 q33 0 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d34 q34 0 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d35 q35 0 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d36 q36 0 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d37 q37 0 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d38 q38 0 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d39 q39 0 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d40 q40 0 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d41 q41 0 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d42 q42 0 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d43 q43 0 sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_clk done 0 sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1

* LOGIC AND DCO MODEL
* The harness holds the logic and the DCO model, which drives the output stage's input with the edges of
* the divider's last stage (q1) at the rise and fall times that the bench's own ring run measured. The
* wave runs clockwise, so p000 and dir_sense are held low.
.model sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p input_load=1e-15)
.model q1_drive dac_bridge(out_low=0 out_high={vdd} t_rise={q1_rise} t_fall={q1_fall} input_load=1e-15)
.model harness d_cosim simulation="ivlng" sim_args=["loop_harness.vvp"] delay=20p

asense [ ref_clk done zero div q43 q42 q41 q40 q39 q38 q37 q36 q35 q34 q33 q32 q31 q30 q29 q28 q27
+ q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ up dn sign zero ] [ d_ref_clk d_done d_p000 d_div d_q43 d_q42 d_q41 d_q40 d_q39 d_q38 d_q37 d_q36
+ d_q35 d_q34 d_q33 d_q32 d_q31 d_q30 d_q29 d_q28 d_q27 d_q26 d_q25 d_q24 d_q23 d_q22 d_q21 d_q20
+ d_q19 d_q18 d_q17 d_q16 d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3
+ d_q2 d_q1 d_q0 d_up d_dn d_sign d_zero ] sense
aharness [ d_ref_clk d_done d_zero d_div d_q43 d_q42 d_q41 d_q40 d_q39 d_q38 d_q37 d_q36 d_q35 d_q34
+ d_q33 d_q32 d_q31 d_q30 d_q29 d_q28 d_q27 d_q26 d_q25 d_q24 d_q23 d_q22 d_q21 d_q20 d_q19 d_q18
+ d_q17 d_q16 d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0
+ d_up d_dn d_sign d_zero ] [ d_c4 d_c3 d_c2 d_c1 d_c0 d_f8 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0
+ d_en d_dir d_divrst d_clear d_locked d_lol d_divout d_k5 d_k4 d_k3 d_k2 d_k1 d_k0 d_dith1 d_dith0
+ ] harness
adrive [ d_divrst d_clear d_dith1 d_dith0 d_k5 d_k4 d_k3 d_k2 d_k1 d_k0 ] [ div_rst_n clear_cell dith1_cell
+ dith0_cell k5 k4 k3 k2 k1 k0 ] drive

* CONTROL PINS THAT SWITCH IN THE RUN
* tdc_clear and both dither pins are driven through the buf_2 cells that the flow places there, each with
* a 20 fF wire.
Xclear_cell clear_cell 0 0 vdd vdd tdc_clear sky130_fd_sc_hd__buf_2
Xdith1_cell dith1_cell 0 0 vdd vdd dith1 sky130_fd_sc_hd__buf_2
Xdith0_cell dith0_cell 0 0 vdd vdd dith0 sky130_fd_sc_hd__buf_2
Xwire_clear tdc_clear 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Xwire_dith1 dith1 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Xwire_dith0 dith0 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
adivider [ d_divout ] [ div_q1 ] q1_drive

* lock flag, read by the settling runs
aflag [ d_locked ] [ locked ] drive

.end
