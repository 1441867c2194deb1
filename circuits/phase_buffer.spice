.subckt phase_buffer inp inn out vdd vss

* INPUT INVERTERS
* Each tap drives its own inverter and a weak latch ties the two outputs together, so the switching
* instant follows the crossing of inp and inn rather than either input's own threshold.
XINPN sense_n inp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a few fF on the tap
XINPP sense_n inp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; threshold at the tap common mode
XINNN sense_p inn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same load on the complement tap
XINNP sense_p inn vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; threshold at the tap common mode

* LATCH
XLATAN sense_p sense_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak, aligns without holding
XLATAP sense_p sense_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; weak, aligns without holding
XLATBN sense_n sense_p vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; weak, aligns without holding
XLATBP sense_n sense_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; weak, aligns without holding

* OUTPUT
XOUTN out sense_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives the 32 fF phase load
XOUTP out sense_n vdd vdd sky130_fd_pr__pfet_01v8 w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18 ; set by simulation for 50 % duty, 0.2 um moves it about 1 %

* WIRE ESTIMATE
CWSENSEN sense_n vss 2f ; local route
CWSENSEP sense_p vss 2f ; local route
.ends phase_buffer
