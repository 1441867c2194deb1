* Aborot ring with its loads, driven by the controls of one bench run
.include header.spice
.include cells.spice
.include levels.spice
.include ring_run.inc

* SUPPLY
Vsupply vdd 0 {vdd}

* CONTROL DRIVERS
* Kit buffers stand in for the logic's output cells; ring_run.inc holds the sources behind them and the
* fine code.
Xen_driver en_source 0 0 vdd vdd en sky130_fd_sc_hd__buf_2
Xdir_driver dir_source 0 0 vdd vdd dir sky130_fd_sc_hd__buf_2
Xrelease_driver release_source 0 0 vdd vdd div_rst_n sky130_fd_sc_hd__buf_2
Xcoarse4_driver c_source4 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_2
Xcoarse3_driver c_source3 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_2
Xcoarse2_driver c_source2 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_2
Xcoarse1_driver c_source1 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_2
Xcoarse0_driver c_source0 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2
Xfine8_driver f_source8 0 0 vdd vdd f8 sky130_fd_sc_hd__buf_2
Xfine7_driver f_source7 0 0 vdd vdd f7 sky130_fd_sc_hd__buf_2
Xfine6_driver f_source6 0 0 vdd vdd f6 sky130_fd_sc_hd__buf_2
Xfine5_driver f_source5 0 0 vdd vdd f5 sky130_fd_sc_hd__buf_2
Xfine4_driver f_source4 0 0 vdd vdd f4 sky130_fd_sc_hd__buf_2
Xfine3_driver f_source3 0 0 vdd vdd f3 sky130_fd_sc_hd__buf_2
Xfine2_driver f_source2 0 0 vdd vdd f2 sky130_fd_sc_hd__buf_2
Xfine1_driver f_source1 0 0 vdd vdd f1 sky130_fd_sc_hd__buf_2
Xfine0_driver f_source0 0 0 vdd vdd f0 sky130_fd_sc_hd__buf_2

* RING
Xring en dir c4 c3 c2 c1 c0 f8 f7 f6 f5 f4 f3 f2 f1 f0 div_rst_n
+ p000 p045 p090 p135 p180 p225 p270 p315 div dir_sense vdd 0 aborot_ring

* DIVIDER OUTPUT LOAD
* The wire, the TDC stop input inverter and the PFD clock pin on div in the loop deck
Xwire_div div 0 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
Xstop_load_n 0 div 0 0 sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
Xstop_load_p vdd div vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.15 ad=2.436 as=2.436 pd=17.38 ps=17.38
Xdn_load div vdd vdd 0 0 vdd vdd dn_load_q sky130_fd_sc_hd__dfrtp_1

* DIRECTION SENSE LOAD
* The first flop of the logic's synchroniser, its clock held low
Xsense_load 0 dir_sense vdd 0 0 vdd vdd sense_load_q sky130_fd_sc_hd__dfrtp_1

.end
