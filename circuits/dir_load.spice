.subckt dir_load in vdd vss

* The same four gates as one sampler input, sources and drains on a rail so that none conducts.
* The copy of the top stack gate sits on vdd because the real device's drain and source stay near vdd
* (on set_n or reset_n), so its channel charge is that of a gate over a high channel, not over vss.
XMA2N vss in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the arbiter NAND pull-down
XMA1P vdd in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the arbiter NAND pull-up
XMS1 vdd in vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the top stack gate
XMS2 vss in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the middle stack gate

* WIRE ESTIMATE
Cw in vss 1f
.ends
