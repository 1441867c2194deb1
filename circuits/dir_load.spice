* direction sampler input dummy
.subckt dir_load in vdd vss

* The same four gates as one sampler input, sources and drains on their own rail so that they never conduct.
XMA2N vss in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the arbiter NAND pull-down
XMA1P vdd in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the arbiter NAND pull-up
XMS2 vss in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the middle stack gate
XMS3 vss in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as the bottom stack gate

* WIRE ESTIMATE
Cw in vss 1f
.ends
