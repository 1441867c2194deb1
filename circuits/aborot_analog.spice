.subckt aborot_analog ref_in en dir coarse4 coarse3 coarse2 coarse1 coarse0 fine8 fine7 fine6
+ fine5 fine4 fine3 fine2 fine1 fine0 div_rst_n tdc_clear tdc_dither1 tdc_dither0 ref_clk div done q0 q1 q2 q3 q4 q5 q6
+ q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30
+ q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 up dn sign dir_sense p000 p045 p090 p135
+ p180 p225 p270 p315 vdd vss

Xring en dir coarse4 coarse3 coarse2 coarse1 coarse0 fine8 fine7 fine6 fine5 fine4 fine3 fine2
+ fine1 fine0 div_rst_n p000 p045 p090 p135 p180 p225 p270 p315 div dir_sense vdd vss
+ aborot_ring
Xref_buffer ref_in ref_clk vdd vss ref_buffer
Xtdc ref_clk div tdc_clear tdc_dither1 tdc_dither0 done q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17
+ q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40
+ q41 q42 q43 vdd vss tdc
Xpfd ref_clk div div_rst_n up dn sign vdd vss pfd

* WIRE LOADS
Xwire_ref ref_clk vss sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24  ; 10 fF to the TDC, PFD and logic
Xwire_div div vss sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24  ; 10 fF to the TDC and PFD

* RETIMING REGISTER INPUTS
* The retiming flops run in the logic; each TDC bit sees one dfxtp_1 D pin (1.09 fF, measured at tt) and
* a 20 fF wire, 21.1 fF in all.
Xflop_d0 q0 vss sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d1 q1 vss sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d2 q2 vss sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d3 q3 vss sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d4 q4 vss sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d5 q5 vss sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d6 q6 vss sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d7 q7 vss sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d8 q8 vss sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d9 q9 vss sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d10 q10 vss sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d11 q11 vss sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d12 q12 vss sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d13 q13 vss sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d14 q14 vss sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d15 q15 vss sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d16 q16 vss sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d17 q17 vss sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d18 q18 vss sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d19 q19 vss sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d20 q20 vss sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d21 q21 vss sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d22 q22 vss sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d23 q23 vss sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d24 q24 vss sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d25 q25 vss sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d26 q26 vss sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d27 q27 vss sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d28 q28 vss sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d29 q29 vss sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d30 q30 vss sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d31 q31 vss sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d32 q32 vss sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d33 q33 vss sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d34 q34 vss sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d35 q35 vss sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d36 q36 vss sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d37 q37 vss sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d38 q38 vss sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d39 q39 vss sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d40 q40 vss sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d41 q41 vss sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d42 q42 vss sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_d43 q43 vss sky130_fd_pr__cap_mim_m3_1 w=3.25 l=3.25
Xflop_clk done vss sky130_fd_pr__cap_mim_m3_1 w=4.1 l=4.1  ; 44 clock pins and wire, about 34 fF

.ends aborot_analog
