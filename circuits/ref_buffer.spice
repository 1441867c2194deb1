.subckt ref_buffer in out vdd vss

* INPUT STAGE
XIN mid in vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ gain on the 300 ps input edge, 6 fF seen through 50 ohm
XIP mid in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ threshold near mid-rail

* OUTPUT STAGE
XON out mid vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ 32 fF of TDC start, PFD ref, logic clock and wire at the edge the TDC was set up with
XOP out mid vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ equal rise and fall

* WIRE ESTIMATE
Cwmid mid vss 0.5f
Cwout out vss 2f
.ends
