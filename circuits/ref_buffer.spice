.subckt ref_buffer in out vdd vss

* INPUT STAGE
XIN mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gain on the 300 ps input edge, 4 fF seen through 50 ohm
XIP mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ threshold near mid-rail

* OUTPUT STAGE
XON out mid vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 20 fF of TDC start, PFD ref and logic clock at fan-out 3
XOP out mid vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ equal rise and fall

* WIRE ESTIMATE
Cwmid mid vss 0.5f
Cwout out vss 2f
.ends
