.subckt dir_sampler p000 p090 q vdd vss

* ARBITER
* The phase gate sits at the bottom of each NAND stack, so its drain is the inner node and not g000 or g090.
XMA1P g000 p000 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; equal to pull-down, matched halves
XMA2P g000 g090 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; equal to pull-down, matched halves
XMA1N g000 g090 na000 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two in series, decides in about 40 ps at tt
XMA2N na000 p000 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as XMA1N
XMB1P g090 p090 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; mirror of XMA1P
XMB2P g090 g000 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; mirror of XMA2P
XMB1N g090 g000 nb090 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; mirror of XMA1N
XMB2N nb090 p090 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; mirror of XMA2N

* GRANT DELAY
* won000 and won090 are both low while both phases are low, so only the winner's grant rises in the window.
* When the first phase falls the loser takes the grant, but its grant rises three gates later, after that
* phase has already shut both update stacks.
XMC1N won000 g000 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, drives one stack gate
XMC1P won000 g000 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nfet for a balanced edge
XMC2N won090 g090 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; mirror of XMC1N
XMC2P won090 g090 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; mirror of XMC1P

* UPDATE STACKS
* A stack conducts only while both phases are high, and each phase drives one top and one middle gate.
* The grant gate sits at the bottom: while the loser's grant rises, the phase that has just fallen keeps it
* away from set_n or reset_n, which then only meets the precharged node under its top gate.
XMS1 set_n p000 sa1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice minimum, a minimum stack left reset_n at 0.58 V at ss and the latch stalled
XMS2 sa1 p090 sa2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as XMS1
XMS3 sa2 won000 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; grant gate, off the input, so twice as wide
XMS4 reset_n p090 sb1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; mirror of XMS1
XMS5 sb1 p000 sb2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; mirror of XMS2
XMS6 sb2 won090 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; mirror of XMS3
* The pull-up is off whenever its stack can conduct, so set_n and reset_n float only for a fraction of a period.
XMU1 set_n won000 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, has most of a period to restore set_n
XMU2 reset_n won090 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; mirror of XMU1

* HOLDING LATCH
* Both halves are minimum size so that one short set_n or reset_n pulse flips the latch; q is buffered
* so that its wire stays off the latch.
XML1P cw_held set_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, light node flips fast
XML2P cw_held ccw_held vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XML1N cw_held set_n nl1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XML2N nl1 ccw_held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
XMM1P ccw_held reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; mirror of XML1P
XMM2P ccw_held cw_held vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; mirror of XML2P
XMM1N ccw_held reset_n nm1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; mirror of XML1N
XMM2N nm1 cw_held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; mirror of XML2N

* OUTPUT
XMQN q cw_held vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; q is static, a slow edge into the flip-flop is fine
XMQP q cw_held vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the nfet

* WIRE ESTIMATE
Cw000 p000 vss 1f
Cw090 p090 vss 1f
Cwg000 g000 vss 0.5f
Cwg090 g090 vss 0.5f
Cwwon000 won000 vss 0.5f
Cwwon090 won090 vss 0.5f
Cwset set_n vss 0.5f
Cwreset reset_n vss 0.5f
Cwcw cw_held vss 0.5f
Cwccw ccw_held vss 0.5f
Cwq q vss 2f
.ends
