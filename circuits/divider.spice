.subckt divider clk rst_n out vdd vss

* CLOCK AND RESET INPUTS
XCKN clkb clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sole load on clk, drives the four first-stage clock gates
XCKP clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice n for equal edges
XRSN rst rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ slow control, minimum
XRSP rst rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ slow control

* FIRST DIVIDE BY TWO AT 2.4 GHZ
* Reset holds c1 high against a cut pull-down while clkb runs. On release c1 falls at once if clkb is high, else at the next clkb
* rise. Counting the release as half a clock cancels most of the chain latency, which is about one clock period.
XS1AP1 s1x c1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ master pull-up, two in series
XS1AP2 s1a clkb s1x vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ transparent while clkb low
XS1AN1 s1a c1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ single device, half the stack width
XS1BP1 s1b clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge within a 208 ps half period
XS1BN1 s1b s1a s1y vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast evaluate
XS1BN2 s1y clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ evaluate
XS1CP c1 s1b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ drives second stage clock and feedback
XS1CPR c1 rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static hold only, minimum
XS1CN1 c1 clkb s1z vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output pull-down, three in series
XS1CN2 s1z s1b s1w vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output pull-down
XS1CNR s1w rst_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ reset cut, wide so the stack stays fast

* SECOND DIVIDE BY TWO AT 1.2 GHZ
* c1 stays high in reset, so the precharge is already off and a single pull-down on s2b holds c2 high.
XS2AP1 s2x c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ master pull-up, half speed stage
XS2AP2 s2a c1 s2x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ transparent while c1 low
XS2AN1 s2a c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XS2BP1 s2b c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ precharge
XS2BN1 s2b s2a s2y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ evaluate
XS2BN2 s2y c1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ evaluate
XS2BNR s2b rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ static hold only, minimum
XS2CP c2 s2b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ c2 clocks all three Johnson stages
XS2CN1 c2 c1 s2z vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ c2 fall into about 14 fF
XS2CN2 s2z s2b vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ c2 fall

* JOHNSON DIVIDE BY SIX AT 600 MHZ
* Each TSPC stage inverts, so q1, q2n and q3 carry the count in alternate polarity and a ring of three gives six states.
* The restart state is q1=1 q2n=1 q3=0, the state just after out rises, so out rises again on the 24th counted clock.
XJ1AP1 j1x q3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ master pull-up
XJ1AP2 j1a c2 j1x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ transparent while c2 low
XJ1AN1 j1a q3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XJ1BP1 j1b c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ precharge
XJ1BN1 j1b j1a j1y vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast evaluate keeps the hold-high dip of q1 short
XJ1BN2 j1y c2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast evaluate
XJ1BNR j1b rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ restart q1=1, minimum
XJ1CP q1 j1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ output pull-up
XJ1CN1 q1 c2 j1z vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak on purpose, shallow dip while q1 holds high
XJ1CN2 j1z j1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak on purpose

XJ2AP1 j2x q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ master pull-up
XJ2AP2 j2a c2 j2x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ transparent while c2 low
XJ2AN1 j2a q1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XJ2BP1 j2b c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ precharge
XJ2BN1 j2b j2a j2y vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast evaluate
XJ2BN2 j2y c2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast evaluate
XJ2BNR j2b rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ restart q2n=1, minimum
XJ2CP q2n j2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ output pull-up
XJ2CN1 q2n c2 j2z vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak on purpose
XJ2CN2 j2z j2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak on purpose

* q2n is held high in reset, so j3a is pulled low and the pull-up on j3b meets no fight.
XJ3AP1 j3x q2n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ master pull-up
XJ3AP2 j3a c2 j3x vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ transparent while c2 low
XJ3AN1 j3a q2n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XJ3BP1 j3b c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ precharge
XJ3BN1 j3b j3a j3y vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast evaluate
XJ3BN2 j3y c2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast evaluate
XJ3BPR j3b rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ restart q3=0, static hold only
XJ3CP q3 j3b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ output pull-up
XJ3CN1 q3 c2 j3z vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak on purpose
XJ3CN2 j3z j3b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak on purpose

* OUTPUT BUFFER
Xoutput q1 out vdd vss divider_output

* WIRE ESTIMATE
Cwclkb clkb vss 1f
Cwc1 c1 vss 1f
Cwc2 c2 vss 2f
Cwq1 q1 vss 0.5f
Cwrst rst vss 1f
.ends

.subckt divider_output q1 out vdd vss
XOB1N outb q1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ low threshold rejects the hold-high dip of q1
XOB1P outb q1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ weak pull-up, low threshold
XOB2N out outb vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ the ref_buffer's output stage, so both TDC inputs see the same edge
XOB2P out outb vdd vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ equal rise and fall
Cwout out vss 2f
.ends
