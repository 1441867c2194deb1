.subckt divider_load in vdd vss
XCKN vss in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of the divider clock inverter n, drain and source at vss
XCKP vdd in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of the divider clock inverter p, drain and source at vdd
.ends
