.subckt tdc start stop clear dither1 dither0 done q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14
+ q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38
+ q39 q40 q41 q42 q43 vdd vss

* CLEAR
XMNCLR clear_n clear vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 22 long arbiter resets and both front ends
XMPCLR clear_n clear vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNCLB clear_buf clear_n vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 22 long arbiter resets and the 19 line resets
XMPCLB clear_buf clear_n vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
CWCLR clear_n vss 10f
CWCLB clear_buf vss 15f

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
Xstage0 start_offset22 stop_offset22 start_tap0 stop_tap0 start_tap1 stop_tap1 q0 q1 clear_n clear_buf vdd vss tdc_stage_pair
Xstage2 start_tap1 stop_tap1 start_tap2 stop_tap2 start_tap3 stop_tap3 q2 q3 clear_n clear_buf vdd vss tdc_stage_pair
Xstage4 start_tap3 stop_tap3 start_tap4 stop_tap4 start_tap5 stop_tap5 q4 q5 clear_n clear_buf vdd vss tdc_stage_pair
Xstage6 start_tap5 stop_tap5 start_tap6 stop_tap6 start_tap7 stop_tap7 q6 q7 clear_n clear_buf vdd vss tdc_stage_pair
Xstage8 start_tap7 stop_tap7 start_tap8 stop_tap8 start_tap9 stop_tap9 q8 q9 clear_n clear_buf vdd vss tdc_stage_pair
Xstage10 start_tap9 stop_tap9 start_tap10 stop_tap10 start_tap11 stop_tap11 q10 q11 clear_n clear_buf vdd vss tdc_stage_pair
Xstage12 start_tap11 stop_tap11 start_tap12 stop_tap12 start_tap13 stop_tap13 q12 q13 clear_n clear_buf vdd vss tdc_stage_pair
Xstage14 start_tap13 stop_tap13 start_tap14 stop_tap14 start_tap15 stop_tap15 q14 q15 clear_n clear_buf vdd vss tdc_stage_pair
Xstage16 start_tap15 stop_tap15 start_tap16 stop_tap16 start_tap17 stop_tap17 q16 q17 clear_n clear_buf vdd vss tdc_stage_pair
Xstage18 start_tap17 stop_tap17 start_tap18 stop_tap18 start_tap19 stop_tap19 q18 q19 clear_n clear_buf vdd vss tdc_stage_pair
Xstage20 start_tap19 stop_tap19 start_tap20 stop_tap20 start_tap21 stop_tap21 q20 q21 clear_n clear_buf vdd vss tdc_stage_pair
Xstage22 start_tap21 stop_tap21 start_tap22 stop_tap22 start_tap23 stop_tap23 q22 q23 clear_n clear_buf vdd vss tdc_stage_pair
Xstage24 start_tap23 stop_tap23 start_tap24 stop_tap24 start_tap25 stop_tap25 q24 q25 clear_n clear_buf vdd vss tdc_stage_pair
Xstage26 start_tap25 stop_tap25 start_tap26 stop_tap26 start_tap27 stop_tap27 q26 q27 clear_n clear_buf vdd vss tdc_stage_pair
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
XMRST_start_offset1 start_offset1 clear_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers the 1.68 um pull-up of a fast cell
XMRST_start_offset9 start_offset9 clear_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRST_start_offset17 start_offset17 clear_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRST_stop_offset1 stop_offset1 clear_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRST_stop_offset9 stop_offset9 clear_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRST_stop_offset17 stop_offset17 clear_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRST_start_tap0 start_tap0 clear_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRST_start_tap8 start_tap8 clear_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRST_start_tap16 start_tap16 clear_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRST_start_tap24 start_tap24 clear_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRST_start_tap32 start_tap32 clear_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRST_start_tap40 start_tap40 clear_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRST_stop_tap0 stop_tap0 clear_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRST_stop_tap8 stop_tap8 clear_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRST_stop_tap16 stop_tap16 clear_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRST_stop_tap24 stop_tap24 clear_buf vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
* the level is set, so a high input at the release of clear cannot set it again.
.subckt tdc_front in clear clear_n dither1 dither0 level_n vdd vss
XMNIN squared_n in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ one fast-cell input and light load, so its delay moves little with the pin's edge
XMPIN squared_n in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMNSQ clock squared_n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPSQ clock squared_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMVD0 dither0 clock dither0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.23 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ inverts below 1.3 V of the rising clock when its bit is high, a quarter step
XMVD1 dither1 clock dither1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.23 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice bit 0, half a step
XMPARM armed clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNARM armed level vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPFIRE fire clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPFCL fire clear_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds fire high while clear
XMNFCK fire clock fire_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clock at the output end of the stack
XMNFAR fire_stack armed vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPSET level fire set_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two in series for the level's rise
XMPSCL set_stack clear vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ no fight with the clear pull-down
XMNCLL level clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNOUT level_n level vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPOUT level_n level vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Cwsq squared_n vss 0.5f
Cwck clock vss 0.5f
Cwlv level vss 0.5f
Cwln level_n vss 0.5f
.ends

* DELAY CELLS
* The length of the slow cell sets the step.
.subckt tdc_fast in out vdd vss
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Cw out vss 0.5f
.ends

.subckt tdc_slow in out vdd vss
XMN out in vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.175 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 3 % under the fast cell's gate area, which sets a range of 280 ps at ff
XMP out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.175 ad=0.406 as=0.406 pd=3.38 ps=3.38
Cw out vss 0.5f
.ends

* OFFSET PAIR
* Each tap carries a copy of the arbiter input that the stage at the same place carries.
.subckt tdc_offset_pair start_in stop_in start_mid stop_mid start_out stop_out vdd vss
Xfast1 start_in start_mid vdd vss tdc_fast
Xslow1 stop_in stop_mid vdd vss tdc_slow
XMDS1 vss start_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NAND arbiter input
XMDT1 vss stop_mid vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xfast2 start_mid start_out vdd vss tdc_fast
Xslow2 stop_mid stop_out vdd vss tdc_slow
XMDS2 vdd start_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ NOR arbiter input
XMDT2 vdd stop_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* STAGE PAIR
.subckt tdc_stage_pair start_in stop_in start_mid stop_mid start_out stop_out q_even q_odd clear_n
+ clear_buf vdd vss
Xslow1 start_in start_mid vdd vss tdc_slow
Xfast1 stop_in stop_mid vdd vss tdc_fast
Xarbiter1 start_mid stop_mid q_even clear_n vdd vss tdc_arbiter_rising
Xslow2 start_mid start_out vdd vss tdc_slow
Xfast2 stop_mid stop_out vdd vss tdc_fast
Xarbiter2 start_out stop_out q_odd clear_buf vdd vss tdc_arbiter_falling
.ends

* ARBITERS
* q is high when START came first. The resets act only while clear is high, so q and qn are held
* by charge alone from the release of clear to the decision. The MIM on qn is the same 1.09 fF that
* stands for the retiming flop's D input on q, because a few tenths of a femtofarad between the two
* sides move the decision by a step. It is under the drawn minimum width and stands for the load in
* the schematic only.
.subckt tdc_arbiter_rising start stop q clear_n vdd vss
XMNA stack_start start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input at the foot keeps the tap load equal for either grant
XMNB qn q stack_start vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPA qn q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPR qn clear_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ resets within the clear pulse; the taps return in parallel, so the fight is short
XMNC stack_stop stop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMND q qn stack_stop vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB q qn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPS q clear_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCQ qn vss sky130_fd_pr__cap_mim_m3_1 w=0.74 l=0.74
CWQ q vss 1f
CWQN qn vss 1f
.ends

.subckt tdc_arbiter_falling start stop q clear_buf vdd vss
XMPA stack_start start vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ input at the head, twice the NMOS width for equal pull
XMPB q qn stack_start vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNA q qn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNR q clear_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ resets within the clear pulse; the taps return in parallel, so the fight is short
XMPC stack_stop stop vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPD qn q stack_stop vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNB qn q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNS qn clear_buf vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCQ qn vss sky130_fd_pr__cap_mim_m3_1 w=0.74 l=0.74
CWQ q vss 1f
CWQN qn vss 1f
.ends
