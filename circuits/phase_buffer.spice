.subckt phase_buffer inp inn out vdd vss

* INPUT INVERTERS
* Each tap drives its own inverter and a weak latch ties the two outputs together, so the switching
* instant follows the crossing of inp and inn rather than either input's own threshold.
* Every stage is four times its first size. At 1x the buffer delay varied by 1.9 ps rms under mismatch,
* which gave up to 9 ps of spacing error; at 4x it varies by 0.5 ps rms.
XINPN sense_n inp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; about 15 fF on the tap
XINPP sense_n inp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; threshold at the tap common mode
XINNN sense_p inn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same load on the complement tap
XINNP sense_p inn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; threshold at the tap common mode

* LATCH
XLATAN sense_p sense_n vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; weak, aligns without holding
XLATAP sense_p sense_n vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; weak, aligns without holding
XLATBN sense_n sense_p vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; weak, aligns without holding
XLATBP sense_n sense_p vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 ; weak, aligns without holding

* OUTPUT
* A middle stage sharpens the edge into the output stage. The pulse-width distortion of each stage grows with
* its edge time, so with one slow stage the duty moved from 47.5 % at ss to 50.9 % at ff.
XMIDN middle sense_p vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; sense_p is the inverse of inn, so out follows inp
XMIDP middle sense_p vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; twice the nfet for equal edges
XOUTN out middle vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; as large as the scaling asks, its own mismatch then adds little
XOUTP out middle vdd vdd sky130_fd_pr__pfet_01v8 w=28.4 l=0.15 ad=8.236 as=8.236 pd=57.38 ps=57.38 ; set by simulation for 50 % duty over the corners

* WIRE ESTIMATE
CWSENSEN sense_n vss 2f ; local route
CWSENSEP sense_p vss 2f ; local route
CWMIDDLE middle vss 1f ; local route
.ends phase_buffer
