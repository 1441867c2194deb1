* Aborot closed loop, every analog block as transistors and the logic through d_cosim
.include header.spice
.include cells.spice
.include levels.spice
.include loop_run.inc

* SOLVER
* The gmin of the tdc and short-loop decks, which carry the same TDC; the run itself starts from zero (uic).
.options gmin=1e-11

* SUPPLY AND REFERENCE
Vsupply vdd 0 {vdd}
Rsource ref_source ref_in 50

* ANALOG
Xanalog ref_in en dir c4 c3 c2 c1 c0 f8 f7 f6 f5 f4 f3 f2 f1 f0 div_rst_n tdc_clear dith1 dith0 ref_clk
+ div
+ done q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24
+ q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 up dn sign
+ dir_sense p000 p045 p090 p135 p180 p225 p270 p315 vdd 0 aborot_analog

* LOGIC
* The bridges stand for the input and output cells of the logic, which runs in Icarus.
.model sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
* an output still unknown at the start drives low, as the logic's outputs are in reset
.model drive dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p input_load=1e-15)
.model harness d_cosim simulation="ivlng" sim_args=["loop_harness.vvp"] delay=20p

asense [ ref_clk done p000 div q43 q42 q41 q40 q39 q38 q37 q36 q35 q34 q33 q32 q31 q30 q29 q28
+ q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3
+ q2 q1 q0 up dn sign dir_sense ] [ d_ref_clk d_done d_p000 d_div d_q43 d_q42 d_q41 d_q40 d_q39
+ d_q38 d_q37 d_q36 d_q35 d_q34 d_q33 d_q32 d_q31 d_q30 d_q29 d_q28 d_q27 d_q26 d_q25 d_q24
+ d_q23 d_q22 d_q21 d_q20 d_q19 d_q18 d_q17 d_q16 d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8
+ d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_up d_dn d_sign d_dir_sense ] sense
aharness [ d_ref_clk d_done d_p000 d_div d_q43 d_q42 d_q41 d_q40 d_q39 d_q38 d_q37 d_q36 d_q35
+ d_q34 d_q33 d_q32 d_q31 d_q30 d_q29 d_q28 d_q27 d_q26 d_q25 d_q24 d_q23 d_q22 d_q21 d_q20
+ d_q19 d_q18 d_q17 d_q16 d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3
+ d_q2 d_q1 d_q0 d_up d_dn d_sign d_dir_sense ] [ d_c4 d_c3 d_c2 d_c1 d_c0 d_f8 d_f7 d_f6 d_f5
+ d_f4 d_f3 d_f2 d_f1 d_f0 d_en d_dir d_divrst d_clear d_locked d_lol d_divout d_k5 d_k4 d_k3
+ d_k2 d_k1 d_k0 d_dith1 d_dith0 ] harness
adrive [ d_c4 d_c3 d_c2 d_c1 d_c0 d_f8 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_en d_dir
+ d_divrst d_clear d_locked d_lol d_k5 d_k4 d_k3 d_k2 d_k1 d_k0 d_dith1 d_dith0 ] [ c4 c3 c2 c1 c0
+ fs8 fs7 fs6 fs5 fs4 fs3 fs2 fs1 fs0 en dir div_rst_n clear_source locked lol k5 k4 k3 k2 k1 k0
+ dith1_source dith0_source ] drive

* OUTPUT CELLS ON THE PINS THAT SWITCH IN THE RUN
* The fine code, the TDC's clear and the dither change every cycle, so each leaves the logic through the
* kit cell that the flow places there and a wire estimate of 20 fF. The static pins keep the bridge.
Xfine8_driver fs8 0 0 vdd vdd f8 sky130_fd_sc_hd__buf_2
Xfine7_driver fs7 0 0 vdd vdd f7 sky130_fd_sc_hd__buf_2
Xfine6_driver fs6 0 0 vdd vdd f6 sky130_fd_sc_hd__buf_2
Xfine5_driver fs5 0 0 vdd vdd f5 sky130_fd_sc_hd__buf_2
Xfine4_driver fs4 0 0 vdd vdd f4 sky130_fd_sc_hd__buf_2
Xfine3_driver fs3 0 0 vdd vdd f3 sky130_fd_sc_hd__buf_2
Xfine2_driver fs2 0 0 vdd vdd f2 sky130_fd_sc_hd__buf_2
Xfine1_driver fs1 0 0 vdd vdd f1 sky130_fd_sc_hd__buf_2
Xfine0_driver fs0 0 0 vdd vdd f0 sky130_fd_sc_hd__buf_2
Xclear_driver clear_source 0 0 vdd vdd tdc_clear sky130_fd_sc_hd__buf_2
Xdither1_driver dith1_source 0 0 vdd vdd dith1 sky130_fd_sc_hd__buf_2
Xdither0_driver dith0_source 0 0 vdd vdd dith0 sky130_fd_sc_hd__buf_2
Xwire_f8 f8 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Xwire_f7 f7 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Xwire_f6 f6 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Xwire_f5 f5 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Xwire_f4 f4 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Xwire_f3 f3 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Xwire_f2 f2 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Xwire_f1 f1 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Xwire_f0 f0 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Xwire_clear tdc_clear 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Xwire_dither1 dith1 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Xwire_dither0 dith0 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16

.end
