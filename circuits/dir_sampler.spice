* direction sampler
.subckt dir_sampler p000 p090 q vdd vss

* ARBITER
* The phase gate sits at the bottom of each NAND stack so that the input sees little Miller charge from g000 or g090.
XMA1P g000 p000 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; equal to pull-down, matched halves
XMA2P g000 g090 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; equal to pull-down, matched halves
XMA1N g000 g090 na000 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, decides in about 20 ps
XMA2N na000 p000 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, decides in about 20 ps
XMB1P g090 p090 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; mirror of XMA1P
XMB2P g090 g000 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; mirror of XMA2P
XMB1N g090 g000 nb090 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; mirror of XMA1N
XMB2N nb090 p090 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; mirror of XMA2N

* GRANT DELAY
* won000 and won090 are both low while both phases are low, so only the winner's grant rises in the window.
* The loser's grant rises three gates after the first phase falls, well after that phase has shut the stacks.
XMC1N won000 g000 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives one stack gate
XMC1P won000 g000 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nfet for a balanced edge
XMC2N won090 g090 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; mirror of XMC1N
XMC2P won090 g090 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; mirror of XMC1P

* UPDATE STACKS
* A stack conducts only while both phases are high, and each phase drives one middle and one bottom gate.
XMS1 cw_n won000 sa1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; three in series overpower the keeper about 5 to 1
XMS2 sa1 p000 sa2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as XMS1
XMS3 sa2 p090 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as XMS1
XMS4 ccw_n won090 sb1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; mirror of XMS1
XMS5 sb1 p090 sb2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; mirror of XMS2
XMS6 sb2 p000 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; mirror of XMS3

* HOLDING LATCH
XML1P cw_n ccw_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; keeper, lost to a stack
XML1N cw_n ccw_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XML2P ccw_n cw_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; mirror of XML1P
XML2N ccw_n cw_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; mirror of XML1N

* OUTPUT
XMQN q ccw_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; q drives one flip-flop input
XMQP q ccw_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nfet

* WIRE ESTIMATE
Cw000 p000 vss 1f
Cw090 p090 vss 1f
Cwg000 g000 vss 0.5f
Cwg090 g090 vss 0.5f
Cwwon000 won000 vss 0.5f
Cwwon090 won090 vss 0.5f
Cwcw cw_n vss 1f
Cwccw ccw_n vss 1f
Cwq q vss 2f
.ends
