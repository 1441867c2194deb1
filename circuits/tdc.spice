.subckt tdc start stop clear dither1 dither0 done q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14
+ q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38
+ q39 q40 q41 q42 q43 vdd vss

* CLEAR
XMNCLR clear_n clear vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ rising arbiter resets, both front ends and clear_buf, about 110 um of gate
XMPCLR clear_n clear vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNCLB clear_buf clear_n vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ falling arbiter resets and the 19 line resets, about 140 um of gate
XMPCLB clear_buf clear_n vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
CWCLR clear_n vss 15f
CWCLB clear_buf vss 20f

* FRONT ENDS
* The STOP copy of the dither stage is held at setting 0 so that both inputs see the same delay.
Xstart_front start clear clear_n dither1 dither0 start_level_n vdd vss tdc_front
Xstop_front stop clear clear_n vss vss stop_level_n vdd vss tdc_front

* OFFSET SECTION
* START takes the fast cells and STOP the slow cells here, so STOP trails by k steps.
Xoffset1 start_level_n stop_level_n start_offset1 stop_offset1 start_offset2 stop_offset2 vdd vss tdc_offset_pair
Xoffset3 start_offset2 stop_offset2 start_offset3 stop_offset3 start_offset4 stop_offset4 vdd vss tdc_offset_pair
Xoffset5 start_offset4 stop_offset4 start_offset5 stop_offset5 start_offset6 stop_offset6 vdd vss tdc_offset_pair
Xoffset7 start_offset6 stop_offset6 start_offset7 stop_offset7 start_offset8 stop_offset8 vdd vss tdc_offset_pair
Xoffset9 start_offset8 stop_offset8 start_offset9 stop_offset9 start_offset10 stop_offset10 vdd vss tdc_offset_pair
Xoffset11 start_offset10 stop_offset10 start_offset11 stop_offset11 start_offset12 stop_offset12 vdd vss tdc_offset_pair
Xoffset13 start_offset12 stop_offset12 start_offset13 stop_offset13 start_offset14 stop_offset14 vdd vss tdc_offset_pair
Xoffset15 start_offset14 stop_offset14 start_offset15 stop_offset15 start_offset16 stop_offset16 vdd vss tdc_offset_pair
Xoffset17 start_offset16 stop_offset16 start_offset17 stop_offset17 start_offset18 stop_offset18 vdd vss tdc_offset_pair
Xoffset19 start_offset18 stop_offset18 start_offset19 stop_offset19 start_offset20 stop_offset20 vdd vss tdc_offset_pair
Xoffset21 start_offset20 stop_offset20 start_offset21 stop_offset21 start_offset22 stop_offset22 vdd vss tdc_offset_pair

* STAGES
* The first 28 stages are wide, like the offset section, so that the line cells and arbiters that set
* the zero match to a few ps. The change to narrow cells lies 6 codes above k, where it cannot move the zero.
Xstage0 start_offset22 stop_offset22 start_tap0 stop_tap0 start_tap1 stop_tap1 q0 q1 clear_n clear_buf vdd vss tdc_stage_pair_wide
Xstage2 start_tap1 stop_tap1 start_tap2 stop_tap2 start_tap3 stop_tap3 q2 q3 clear_n clear_buf vdd vss tdc_stage_pair_wide
Xstage4 start_tap3 stop_tap3 start_tap4 stop_tap4 start_tap5 stop_tap5 q4 q5 clear_n clear_buf vdd vss tdc_stage_pair_wide
Xstage6 start_tap5 stop_tap5 start_tap6 stop_tap6 start_tap7 stop_tap7 q6 q7 clear_n clear_buf vdd vss tdc_stage_pair_wide
Xstage8 start_tap7 stop_tap7 start_tap8 stop_tap8 start_tap9 stop_tap9 q8 q9 clear_n clear_buf vdd vss tdc_stage_pair_wide
Xstage10 start_tap9 stop_tap9 start_tap10 stop_tap10 start_tap11 stop_tap11 q10 q11 clear_n clear_buf vdd vss tdc_stage_pair_wide
Xstage12 start_tap11 stop_tap11 start_tap12 stop_tap12 start_tap13 stop_tap13 q12 q13 clear_n clear_buf vdd vss tdc_stage_pair_wide
Xstage14 start_tap13 stop_tap13 start_tap14 stop_tap14 start_tap15 stop_tap15 q14 q15 clear_n clear_buf vdd vss tdc_stage_pair_wide
Xstage16 start_tap15 stop_tap15 start_tap16 stop_tap16 start_tap17 stop_tap17 q16 q17 clear_n clear_buf vdd vss tdc_stage_pair_wide
Xstage18 start_tap17 stop_tap17 start_tap18 stop_tap18 start_tap19 stop_tap19 q18 q19 clear_n clear_buf vdd vss tdc_stage_pair_wide
Xstage20 start_tap19 stop_tap19 start_tap20 stop_tap20 start_tap21 stop_tap21 q20 q21 clear_n clear_buf vdd vss tdc_stage_pair_wide
Xstage22 start_tap21 stop_tap21 start_tap22 stop_tap22 start_tap23 stop_tap23 q22 q23 clear_n clear_buf vdd vss tdc_stage_pair_wide
Xstage24 start_tap23 stop_tap23 start_tap24 stop_tap24 start_tap25 stop_tap25 q24 q25 clear_n clear_buf vdd vss tdc_stage_pair_wide
Xstage26 start_tap25 stop_tap25 start_tap26 stop_tap26 start_tap27 stop_tap27 q26 q27 clear_n clear_buf vdd vss tdc_stage_pair_wide
Xstage28 start_tap27 stop_tap27 start_tap28 stop_tap28 start_tap29 stop_tap29 q28 q29 clear_n clear_buf vdd vss tdc_stage_pair
Xstage30 start_tap29 stop_tap29 start_tap30 stop_tap30 start_tap31 stop_tap31 q30 q31 clear_n clear_buf vdd vss tdc_stage_pair
Xstage32 start_tap31 stop_tap31 start_tap32 stop_tap32 start_tap33 stop_tap33 q32 q33 clear_n clear_buf vdd vss tdc_stage_pair
Xstage34 start_tap33 stop_tap33 start_tap34 stop_tap34 start_tap35 stop_tap35 q34 q35 clear_n clear_buf vdd vss tdc_stage_pair
Xstage36 start_tap35 stop_tap35 start_tap36 stop_tap36 start_tap37 stop_tap37 q36 q37 clear_n clear_buf vdd vss tdc_stage_pair
Xstage38 start_tap37 stop_tap37 start_tap38 stop_tap38 start_tap39 stop_tap39 q38 q39 clear_n clear_buf vdd vss tdc_stage_pair
Xstage40 start_tap39 stop_tap39 start_tap40 stop_tap40 start_tap41 stop_tap41 q40 q41 clear_n clear_buf vdd vss tdc_stage_pair
Xstage42 start_tap41 stop_tap41 start_tap42 stop_tap42 start_tap43 stop_tap43 q42 q43 clear_n clear_buf vdd vss tdc_stage_pair

* PARALLEL RESET
* Clear pulls one resting-low node in every eight cells low, against the pull-up of its driver, so
* the lines return in a few cell delays and not as a wave through every cell. The points sit at the
* same places in the offset section and in the first k stages, so their extra load cancels at code k.
XMRST_start_offset1 start_offset1 clear_buf vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ overpowers the 8.4 um pull-up of a wide fast cell
XMRST_start_offset9 start_offset9 clear_buf vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMRST_start_offset17 start_offset17 clear_buf vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMRST_stop_offset1 stop_offset1 clear_buf vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMRST_stop_offset9 stop_offset9 clear_buf vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMRST_stop_offset17 stop_offset17 clear_buf vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMRST_start_tap0 start_tap0 clear_buf vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMRST_start_tap8 start_tap8 clear_buf vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMRST_start_tap16 start_tap16 clear_buf vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMRST_start_tap24 start_tap24 clear_buf vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMRST_start_tap32 start_tap32 clear_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers the 1.4 um pull-up of a narrow slow cell
XMRST_start_tap40 start_tap40 clear_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRST_stop_tap0 stop_tap0 clear_buf vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMRST_stop_tap8 stop_tap8 clear_buf vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMRST_stop_tap16 stop_tap16 clear_buf vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMRST_stop_tap24 stop_tap24 clear_buf vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMRST_stop_tap32 stop_tap32 clear_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRST_stop_tap40 stop_tap40 clear_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRST_margin3 margin3 clear_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DONE
* Six slow cells of decision and setup time after the last stage, then the clock driver.
Xmargin1 start_tap43 margin1 vdd vss tdc_slow
Xmargin2 margin1 margin2 vdd vss tdc_slow
Xmargin3 margin2 margin3 vdd vss tdc_slow
Xmargin4 margin3 margin4 vdd vss tdc_slow
Xmargin5 margin4 margin5 vdd vss tdc_slow
Xmargin6 margin5 margin6 vdd vss tdc_slow
XMNDRV done margin6 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the retiming clock
XMPDRV done margin6 vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
Xstop_end stop_tap43 stop_end vdd vss tdc_fast
.ends

* FRONT END
* The input pair squares either source's edge, and the level is set by the squared edge, so the
* edge rate at the pin moves the level by the first inverter's delay change alone. The level is set
* only by a rising edge that follows clear: armed charges while the input is low and is emptied when
* the level is set, so a high input at the release of clear cannot set it again. Every device is five
* times its earlier width, because the zero moves with any difference between the two front ends' delays.
.subckt tdc_front in clear clear_n dither1 dither0 level_n vdd vss
XMNIN squared_n in vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ one gate of load, so its delay moves little with the pin's edge
XMPIN squared_n in vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38
XMNSQ clock squared_n vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
XMPSQ clock squared_n vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38
XMVD0 dither0 clock dither0 vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.23 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ inverts below 1.3 V of the rising clock when its bit is high, a quarter step
XMVD1 dither1 clock dither1 vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.23 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ twice bit 0, half a step
XMPARM armed clock vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMNARM armed level vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMPFIRE fire clock vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMPFCL fire clear_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ holds fire high while clear
XMNFCK fire clock fire_stack vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ clock at the output end of the stack
XMNFAR fire_stack armed vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMPSET level fire set_stack vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ two in series for the level's rise
XMPSCL set_stack clear vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ no fight with the clear pull-down
XMNCLL level clear vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMNOUT level_n level vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ drives a wide offset cell
XMPOUT level_n level vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38
Cwsq squared_n vss 1f
Cwck clock vss 1f
Cwlv level vss 1f
Cwln level_n vss 1f
.ends

* DELAY CELLS
* The length of the slow cell sets the step. The wide cells are five times the narrow ones.
.subckt tdc_fast in out vdd vss
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Cw out vss 0.5f
.ends

.subckt tdc_slow in out vdd vss
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.175 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 3 % under the fast cell's gate area, with the length that sets the step
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.175 ad=0.406 as=0.406 pd=3.38 ps=3.38
Cw out vss 0.5f
.ends

.subckt tdc_fast_wide in out vdd vss
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ five times the gate area, 0.45 of the narrow cell's delay mismatch
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38
Cw out vss 1f
.ends

.subckt tdc_slow_wide in out vdd vss
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.175 ad=1.015 as=1.015 pd=7.58 ps=7.58
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=0.175 ad=2.03 as=2.03 pd=14.58 ps=14.58
Cw out vss 1f
.ends

* OFFSET PAIR
* Each tap carries a copy of the arbiter input that the stage at the same place carries.
.subckt tdc_offset_pair start_in stop_in start_mid stop_mid start_out stop_out vdd vss
Xfast1 start_in start_mid vdd vss tdc_fast_wide
Xslow1 stop_in stop_mid vdd vss tdc_slow_wide
XMDS1 vss start_mid vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ NAND arbiter input
XMDT1 vss stop_mid vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xfast2 start_mid start_out vdd vss tdc_fast_wide
Xslow2 stop_mid stop_out vdd vss tdc_slow_wide
XMDS2 vdd start_out vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ NOR arbiter input
XMDT2 vdd stop_out vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
.ends

* STAGE PAIRS
.subckt tdc_stage_pair start_in stop_in start_mid stop_mid start_out stop_out q_even q_odd clear_n
+ clear_buf vdd vss
Xslow1 start_in start_mid vdd vss tdc_slow
Xfast1 stop_in stop_mid vdd vss tdc_fast
Xarbiter1 start_mid stop_mid q_even clear_n vdd vss tdc_arbiter_rising
Xslow2 start_mid start_out vdd vss tdc_slow
Xfast2 stop_mid stop_out vdd vss tdc_fast
Xarbiter2 start_out stop_out q_odd clear_buf vdd vss tdc_arbiter_falling
.ends

.subckt tdc_stage_pair_wide start_in stop_in start_mid stop_mid start_out stop_out q_even q_odd clear_n
+ clear_buf vdd vss
Xslow1 start_in start_mid vdd vss tdc_slow_wide
Xfast1 stop_in stop_mid vdd vss tdc_fast_wide
Xarbiter1 start_mid stop_mid q_even clear_n vdd vss tdc_arbiter_rising_wide
Xslow2 start_mid start_out vdd vss tdc_slow_wide
Xfast2 stop_mid stop_out vdd vss tdc_fast_wide
Xarbiter2 start_out stop_out q_odd clear_buf vdd vss tdc_arbiter_falling_wide
.ends

* ARBITERS
* grant is high when START came first. The resets act only while clear is high, so grant and grant_n
* are held by charge alone from the release of clear to the decision. Each side drives one of two
* equal inverters, and q comes from the one on grant_n, so the load of the bus and the retiming flop
* never reaches the latch; a few tenths of a femtofarad between its sides move the decision by a step.
.subckt tdc_arbiter_rising start stop q clear_n vdd vss
XMNA stack_start start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input at the foot keeps the tap load equal for either grant
XMNB grant_n grant stack_start vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPA grant_n grant vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR grant_n clear_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ resets within the clear pulse; the taps return in parallel, so the fight is short
XMNC stack_stop stop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMND grant grant_n stack_stop vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB grant grant_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPS grant clear_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNO q grant_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the bus: one flop D pin and its wire
XMPO q grant_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMNE grant_copy grant vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the same load on grant
XMPE grant_copy grant vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
CWG grant vss 1f
CWGN grant_n vss 1f
.ends

.subckt tdc_arbiter_falling start stop q clear_buf vdd vss
XMPA stack_start start vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input at the head, twice the NMOS width for equal pull
XMPB grant grant_n stack_start vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNA grant grant_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNR grant clear_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ resets within the clear pulse; the taps return in parallel, so the fight is short
XMPC stack_stop stop vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPD grant_n grant stack_stop vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNB grant_n grant vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNS grant_n clear_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNO q grant_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the bus: one flop D pin and its wire
XMPO q grant_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMNE grant_copy grant vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the same load on grant
XMPE grant_copy grant vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
CWG grant vss 1f
CWGN grant_n vss 1f
.ends

.subckt tdc_arbiter_rising_wide start stop q clear_n vdd vss
XMNA stack_start start vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78 $ five times the gate area of the narrow latch against its offset
XMNB grant_n grant stack_start vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMPA grant_n grant vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMPR grant_n clear_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMNC stack_stop stop vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMND grant grant_n stack_stop vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMPB grant grant_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMPS grant clear_n vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMNO q grant_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the bus: one flop D pin and its wire
XMPO q grant_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMNE grant_copy grant vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the same load on grant
XMPE grant_copy grant vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
CWG grant vss 1f
CWGN grant_n vss 1f
.ends

.subckt tdc_arbiter_falling_wide start stop q clear_buf vdd vss
XMPA stack_start start vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98 $ input at the head, twice the NMOS width for equal pull
XMPB grant grant_n stack_start vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
XMNA grant grant_n vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMNR grant clear_buf vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMPC stack_stop stop vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
XMPD grant_n grant stack_stop vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
XMNB grant_n grant vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMNS grant_n clear_buf vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
XMNO q grant_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the bus: one flop D pin and its wire
XMPO q grant_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMNE grant_copy grant vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ the same load on grant
XMPE grant_copy grant vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
CWG grant vss 1f
CWGN grant_n vss 1f
.ends
