* Aborot ring, divider and reference buffer under the logic: loop pre-run up to the first comparison
.include header.spice
.include cells.spice
.include levels.spice
.include loop_run.inc

* SUPPLY AND REFERENCE
Vsupply vdd 0 {vdd}
Rsource ref_source ref_in 50
Vzero zero 0 0

* ANALOG
Xref_buffer ref_in ref_clk vdd 0 ref_buffer
Xwire_ref ref_clk 0 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
Xwire_div div 0 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
Xring en dir c4 c3 c2 c1 c0 f8 f7 f6 f5 f4 f3 f2 f1 f0 div_rst_n
+ p000 p045 p090 p135 p180 p225 p270 p315 div dir_sense vdd 0 aborot_ring

* TDC AND PFD INPUTS
* The input inverters of the TDC front ends and the PFD's clock pins on ref_clk and div, as in the loop
* deck, so that both edges arrive as they do there.
Xstart_load_n 0 ref_clk 0 0 sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
Xstart_load_p vdd ref_clk vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38
Xup_load ref_clk vdd vdd 0 0 vdd vdd up_load_q sky130_fd_sc_hd__dfrtp_1
Xstop_load_n 0 div 0 0 sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
Xstop_load_p vdd div vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38
Xdn_load div vdd vdd 0 0 vdd vdd dn_load_q sky130_fd_sc_hd__dfrtp_1

* LOGIC
.model sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p input_load=1e-15)
.model harness d_cosim simulation="ivlng" sim_args=["loop_harness.vvp"] delay=20p

asense [ ref_clk p000 div dir_sense zero ] [ d_ref_clk d_p000 d_div d_dir_sense d_zero ] sense
aharness [ d_ref_clk d_zero d_p000 d_div d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero
+ d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero
+ d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero
+ d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero
+ d_dir_sense ] [ d_c4 d_c3 d_c2 d_c1 d_c0 d_f8 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_en
+ d_dir d_divrst d_clear d_locked d_lol d_divout d_k5 d_k4 d_k3 d_k2 d_k1 d_k0 d_dith1 d_dith0 ] harness
adrive [ d_c4 d_c3 d_c2 d_c1 d_c0 d_f8 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_en d_dir
+ d_divrst ] [ c4 c3 c2 c1 c0 fs8 fs7 fs6 fs5 fs4 fs3 fs2 fs1 fs0 en dir div_rst_n ] drive

* FINE CODE OUTPUT CELLS
* As in the loop deck: the kit cell that the flow places on each fine pin and a wire estimate of 20 fF.
Xfine8_driver fs8 0 0 vdd vdd f8 sky130_fd_sc_hd__buf_2
Xfine7_driver fs7 0 0 vdd vdd f7 sky130_fd_sc_hd__buf_2
Xfine6_driver fs6 0 0 vdd vdd f6 sky130_fd_sc_hd__buf_2
Xfine5_driver fs5 0 0 vdd vdd f5 sky130_fd_sc_hd__buf_2
Xfine4_driver fs4 0 0 vdd vdd f4 sky130_fd_sc_hd__buf_2
Xfine3_driver fs3 0 0 vdd vdd f3 sky130_fd_sc_hd__buf_2
Xfine2_driver fs2 0 0 vdd vdd f2 sky130_fd_sc_hd__buf_2
Xfine1_driver fs1 0 0 vdd vdd f1 sky130_fd_sc_hd__buf_2
Xfine0_driver fs0 0 0 vdd vdd f0 sky130_fd_sc_hd__buf_2
Xwire_f8 f8 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Xwire_f7 f7 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Xwire_f6 f6 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Xwire_f5 f5 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Xwire_f4 f4 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Xwire_f3 f3 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Xwire_f2 f2 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Xwire_f1 f1 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16
Xwire_f0 f0 0 sky130_fd_pr__cap_mim_m3_1 w=3.16 l=3.16

.end
