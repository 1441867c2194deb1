.subckt dco_core a0 a1 a2 a3 b0 b1 b2 b3 en dir coarse4 coarse3 coarse2 coarse1 coarse0 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vdd vss

* ENABLE AND DIRECTION DRIVERS
XENAN enable0_n en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives header 0 and the next inverter
XENAP enable0_n en vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives header 0 and the next inverter
XENBN enable0 enable0_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; drives foot 0 and the first delay stage
XENBP enable0 enable0_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; drives foot 0 and the first delay stage
XDIRAN dir_n dir vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; four pass-gate gates
XDIRAP dir_n dir vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; four pass-gate gates

* SWITCH-ON DELAY CHAIN
* Long-channel inverters with a MIM load space the pair switch-on steps by 1.3 to 1.6 ns at tt,
* three to four periods, so the wave settles onto the pairs already on before the next one joins.
XDLY1N step1_n enable0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slow stage, p wider for equal edges
XDLY1P step1_n enable0 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.8 ad=1.015 as=1.015 pd=7.58 ps=7.58 ; slow stage, p wider for equal edges
XCDLY1 step1_n vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 ; stage load setting the step
XDLY2N enable2 step1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slow stage, p wider for equal edges
XDLY2P enable2 step1_n vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.8 ad=1.015 as=1.015 pd=7.58 ps=7.58 ; slow stage, p wider for equal edges, also drives foot 2
XCDLY2 enable2 vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 ; stage load setting the step
XDLY3N step3_n enable2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slow stage, p wider for equal edges
XDLY3P step3_n enable2 vdd vdd sky130_fd_pr__pfet_01v8 w=3.5 l=0.8 ad=1.015 as=1.015 pd=7.58 ps=7.58 ; slow stage, p wider for equal edges
XCDLY3 step3_n vss sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2 ; stage load setting the step

* DIRECTION SELECT
* dir=0 switches pair 1 after the first step and pair 3 after the third; dir=1 swaps them, so the
* order runs 0, 3, 2, 1, the mirror image about tap 0 where the rest bias sits.
XSEL1AN step1_n dir_n select1_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pass gate, drives one inverter
XSEL1AP step1_n dir select1_n vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pass gate, drives one inverter
XSEL1BN step3_n dir select1_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pass gate, drives one inverter
XSEL1BP step3_n dir_n select1_n vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pass gate, drives one inverter
XSEL3AN step3_n dir_n select3_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pass gate, drives one inverter
XSEL3AP step3_n dir select3_n vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pass gate, drives one inverter
XSEL3BN step1_n dir select3_n vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pass gate, drives one inverter
XSEL3BP step1_n dir_n select3_n vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; pass gate, drives one inverter

* PAIR DRIVERS
XPD1AN enable1 select1_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; foot gate of one pair
XPD1AP enable1 select1_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; foot gate of one pair
XPD1BN enable1_n enable1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; header gate of one pair
XPD1BP enable1_n enable1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; header gate of one pair
XPD2AN enable2_n enable2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; header gate of one pair
XPD2AP enable2_n enable2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; header gate of one pair
XPD3AN enable3 select3_n vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; foot gate of one pair
XPD3AP enable3 select3_n vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; foot gate of one pair
XPD3BN enable3_n enable3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; header gate of one pair
XPD3BP enable3_n enable3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; header gate of one pair

* REST BIAS
* With en low these two hold the ring near mid-rail with a small current from b0 to a0 through the
* line, so pair 0 switches on with full gain and a defined sign instead of first charging the ring.
XRESTN a0 step1_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 0.1 mA with en low, released one step after pair 0
XRESTP b0 enable2 vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; matches the n keeper, released two steps after pair 0

* CROSS-COUPLED PAIRS
XFOOT0 foot0 enable0 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; switch, twice the pair width for a small drop
XHEAD0 head0 enable0_n vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58 ; switch, twice the foot for the lower p mobility
XPAIR0AN a0 b0 foot0 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; gm for three times the tank loss at Q = 10, bank full
XPAIR0AP a0 b0 head0 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; balances the n current at mid-rail
XPAIR0BN b0 a0 foot0 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; gm for three times the tank loss at Q = 10, bank full
XPAIR0BP b0 a0 head0 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; balances the n current at mid-rail
XFOOT1 foot1 enable1 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; switch, twice the pair width for a small drop
XHEAD1 head1 enable1_n vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58 ; switch, twice the foot for the lower p mobility
XPAIR1AN a1 b1 foot1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; gm for three times the tank loss at Q = 10, bank full
XPAIR1AP a1 b1 head1 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; balances the n current at mid-rail
XPAIR1BN b1 a1 foot1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; gm for three times the tank loss at Q = 10, bank full
XPAIR1BP b1 a1 head1 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; balances the n current at mid-rail
XFOOT2 foot2 enable2 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; switch, twice the pair width for a small drop
XHEAD2 head2 enable2_n vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58 ; switch, twice the foot for the lower p mobility
XPAIR2AN a2 b2 foot2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; gm for three times the tank loss at Q = 10, bank full
XPAIR2AP a2 b2 head2 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; balances the n current at mid-rail
XPAIR2BN b2 a2 foot2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; gm for three times the tank loss at Q = 10, bank full
XPAIR2BP b2 a2 head2 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; balances the n current at mid-rail
XFOOT3 foot3 enable3 vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; switch, twice the pair width for a small drop
XHEAD3 head3 enable3_n vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.15 ad=18.56 as=18.56 pd=128.58 ps=128.58 ; switch, twice the foot for the lower p mobility
XPAIR3AN a3 b3 foot3 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; gm for three times the tank loss at Q = 10, bank full
XPAIR3AP a3 b3 head3 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; balances the n current at mid-rail
XPAIR3BN b3 a3 foot3 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; gm for three times the tank loss at Q = 10, bank full
XPAIR3BP b3 a3 head3 vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.35 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; balances the n current at mid-rail

* COARSE BANK DRIVERS
XCD4N coarse_gate4 coarse4 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; gate of 640 um of switches
XCD4P coarse_gate4 coarse4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gate of 640 um of switches
XCD3N coarse_gate3 coarse3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; gate of 320 um of switches
XCD3P coarse_gate3 coarse3 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gate of 320 um of switches
XCD2N coarse_gate2 coarse2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; gate of 160 um of switches
XCD2P coarse_gate2 coarse2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gate of 160 um of switches
XCD1N coarse_gate1 coarse1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; gate of 80 um of switches
XCD1P coarse_gate1 coarse1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gate of 80 um of switches
XCD0N coarse_gate0 coarse0 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; gate of 40 um of switches
XCD0P coarse_gate0 coarse0 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; gate of 40 um of switches

* COARSE BIAS DRIVERS
XCB4N coarse_bias4 coarse_gate4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; high while the bit is set
XCB4P coarse_bias4 coarse_gate4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; high while the bit is set
XCB3N coarse_bias3 coarse_gate3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; high while the bit is set
XCB3P coarse_bias3 coarse_gate3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; high while the bit is set
XCB2N coarse_bias2 coarse_gate2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; high while the bit is set
XCB2P coarse_bias2 coarse_gate2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; high while the bit is set
XCB1N coarse_bias1 coarse_gate1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; high while the bit is set
XCB1P coarse_bias1 coarse_gate1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; high while the bit is set
XCB0N coarse_bias0 coarse_gate0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; high while the bit is set
XCB0P coarse_bias0 coarse_gate0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; high while the bit is set

* COARSE BANK
* A set bit turns its switches off and removes the MIM, so a higher code runs faster.
XCC4A0 a0 coarse4_a0 sky130_fd_pr__cap_mim_m3_1 w=3.447 l=3.447 m=16 ; 16 units of the step
XSC4A0 coarse4_a0 coarse_gate4 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16 ; about 100 ohm a unit, switched-MIM Q above 20
XCC4B0 b0 coarse4_b0 sky130_fd_pr__cap_mim_m3_1 w=3.447 l=3.447 m=16 ; 16 units of the step
XSC4B0 coarse4_b0 coarse_gate4 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16 ; about 100 ohm a unit, switched-MIM Q above 20
XCC4A1 a1 coarse4_a1 sky130_fd_pr__cap_mim_m3_1 w=3.447 l=3.447 m=16 ; 16 units of the step
XSC4A1 coarse4_a1 coarse_gate4 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16 ; about 100 ohm a unit, switched-MIM Q above 20
XCC4B1 b1 coarse4_b1 sky130_fd_pr__cap_mim_m3_1 w=3.447 l=3.447 m=16 ; 16 units of the step
XSC4B1 coarse4_b1 coarse_gate4 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16 ; about 100 ohm a unit, switched-MIM Q above 20
XCC4A2 a2 coarse4_a2 sky130_fd_pr__cap_mim_m3_1 w=3.447 l=3.447 m=16 ; 16 units of the step
XSC4A2 coarse4_a2 coarse_gate4 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16 ; about 100 ohm a unit, switched-MIM Q above 20
XCC4B2 b2 coarse4_b2 sky130_fd_pr__cap_mim_m3_1 w=3.447 l=3.447 m=16 ; 16 units of the step
XSC4B2 coarse4_b2 coarse_gate4 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16 ; about 100 ohm a unit, switched-MIM Q above 20
XCC4A3 a3 coarse4_a3 sky130_fd_pr__cap_mim_m3_1 w=3.447 l=3.447 m=16 ; 16 units of the step
XSC4A3 coarse4_a3 coarse_gate4 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16 ; about 100 ohm a unit, switched-MIM Q above 20
XCC4B3 b3 coarse4_b3 sky130_fd_pr__cap_mim_m3_1 w=3.447 l=3.447 m=16 ; 16 units of the step
XSC4B3 coarse4_b3 coarse_gate4 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=16 ; about 100 ohm a unit, switched-MIM Q above 20
XCC3A0 a0 coarse3_a0 sky130_fd_pr__cap_mim_m3_1 w=3.447 l=3.447 m=8 ; 8 units of the step
XSC3A0 coarse3_a0 coarse_gate3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 ; about 100 ohm a unit, switched-MIM Q above 20
XCC3B0 b0 coarse3_b0 sky130_fd_pr__cap_mim_m3_1 w=3.447 l=3.447 m=8 ; 8 units of the step
XSC3B0 coarse3_b0 coarse_gate3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 ; about 100 ohm a unit, switched-MIM Q above 20
XCC3A1 a1 coarse3_a1 sky130_fd_pr__cap_mim_m3_1 w=3.447 l=3.447 m=8 ; 8 units of the step
XSC3A1 coarse3_a1 coarse_gate3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 ; about 100 ohm a unit, switched-MIM Q above 20
XCC3B1 b1 coarse3_b1 sky130_fd_pr__cap_mim_m3_1 w=3.447 l=3.447 m=8 ; 8 units of the step
XSC3B1 coarse3_b1 coarse_gate3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 ; about 100 ohm a unit, switched-MIM Q above 20
XCC3A2 a2 coarse3_a2 sky130_fd_pr__cap_mim_m3_1 w=3.447 l=3.447 m=8 ; 8 units of the step
XSC3A2 coarse3_a2 coarse_gate3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 ; about 100 ohm a unit, switched-MIM Q above 20
XCC3B2 b2 coarse3_b2 sky130_fd_pr__cap_mim_m3_1 w=3.447 l=3.447 m=8 ; 8 units of the step
XSC3B2 coarse3_b2 coarse_gate3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 ; about 100 ohm a unit, switched-MIM Q above 20
XCC3A3 a3 coarse3_a3 sky130_fd_pr__cap_mim_m3_1 w=3.447 l=3.447 m=8 ; 8 units of the step
XSC3A3 coarse3_a3 coarse_gate3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 ; about 100 ohm a unit, switched-MIM Q above 20
XCC3B3 b3 coarse3_b3 sky130_fd_pr__cap_mim_m3_1 w=3.447 l=3.447 m=8 ; 8 units of the step
XSC3B3 coarse3_b3 coarse_gate3 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=8 ; about 100 ohm a unit, switched-MIM Q above 20
XCC2A0 a0 coarse2_a0 sky130_fd_pr__cap_mim_m3_1 w=3.447 l=3.447 m=4 ; 4 units of the step
XSC2A0 coarse2_a0 coarse_gate2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 ; about 100 ohm a unit, switched-MIM Q above 20
XCC2B0 b0 coarse2_b0 sky130_fd_pr__cap_mim_m3_1 w=3.447 l=3.447 m=4 ; 4 units of the step
XSC2B0 coarse2_b0 coarse_gate2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 ; about 100 ohm a unit, switched-MIM Q above 20
XCC2A1 a1 coarse2_a1 sky130_fd_pr__cap_mim_m3_1 w=3.447 l=3.447 m=4 ; 4 units of the step
XSC2A1 coarse2_a1 coarse_gate2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 ; about 100 ohm a unit, switched-MIM Q above 20
XCC2B1 b1 coarse2_b1 sky130_fd_pr__cap_mim_m3_1 w=3.447 l=3.447 m=4 ; 4 units of the step
XSC2B1 coarse2_b1 coarse_gate2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 ; about 100 ohm a unit, switched-MIM Q above 20
XCC2A2 a2 coarse2_a2 sky130_fd_pr__cap_mim_m3_1 w=3.447 l=3.447 m=4 ; 4 units of the step
XSC2A2 coarse2_a2 coarse_gate2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 ; about 100 ohm a unit, switched-MIM Q above 20
XCC2B2 b2 coarse2_b2 sky130_fd_pr__cap_mim_m3_1 w=3.447 l=3.447 m=4 ; 4 units of the step
XSC2B2 coarse2_b2 coarse_gate2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 ; about 100 ohm a unit, switched-MIM Q above 20
XCC2A3 a3 coarse2_a3 sky130_fd_pr__cap_mim_m3_1 w=3.447 l=3.447 m=4 ; 4 units of the step
XSC2A3 coarse2_a3 coarse_gate2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 ; about 100 ohm a unit, switched-MIM Q above 20
XCC2B3 b3 coarse2_b3 sky130_fd_pr__cap_mim_m3_1 w=3.447 l=3.447 m=4 ; 4 units of the step
XSC2B3 coarse2_b3 coarse_gate2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=4 ; about 100 ohm a unit, switched-MIM Q above 20
XCC1A0 a0 coarse1_a0 sky130_fd_pr__cap_mim_m3_1 w=3.447 l=3.447 m=2 ; 2 units of the step
XSC1A0 coarse1_a0 coarse_gate1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 ; about 100 ohm a unit, switched-MIM Q above 20
XCC1B0 b0 coarse1_b0 sky130_fd_pr__cap_mim_m3_1 w=3.447 l=3.447 m=2 ; 2 units of the step
XSC1B0 coarse1_b0 coarse_gate1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 ; about 100 ohm a unit, switched-MIM Q above 20
XCC1A1 a1 coarse1_a1 sky130_fd_pr__cap_mim_m3_1 w=3.447 l=3.447 m=2 ; 2 units of the step
XSC1A1 coarse1_a1 coarse_gate1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 ; about 100 ohm a unit, switched-MIM Q above 20
XCC1B1 b1 coarse1_b1 sky130_fd_pr__cap_mim_m3_1 w=3.447 l=3.447 m=2 ; 2 units of the step
XSC1B1 coarse1_b1 coarse_gate1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 ; about 100 ohm a unit, switched-MIM Q above 20
XCC1A2 a2 coarse1_a2 sky130_fd_pr__cap_mim_m3_1 w=3.447 l=3.447 m=2 ; 2 units of the step
XSC1A2 coarse1_a2 coarse_gate1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 ; about 100 ohm a unit, switched-MIM Q above 20
XCC1B2 b2 coarse1_b2 sky130_fd_pr__cap_mim_m3_1 w=3.447 l=3.447 m=2 ; 2 units of the step
XSC1B2 coarse1_b2 coarse_gate1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 ; about 100 ohm a unit, switched-MIM Q above 20
XCC1A3 a3 coarse1_a3 sky130_fd_pr__cap_mim_m3_1 w=3.447 l=3.447 m=2 ; 2 units of the step
XSC1A3 coarse1_a3 coarse_gate1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 ; about 100 ohm a unit, switched-MIM Q above 20
XCC1B3 b3 coarse1_b3 sky130_fd_pr__cap_mim_m3_1 w=3.447 l=3.447 m=2 ; 2 units of the step
XSC1B3 coarse1_b3 coarse_gate1 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 m=2 ; about 100 ohm a unit, switched-MIM Q above 20
XCC0A0 a0 coarse0_a0 sky130_fd_pr__cap_mim_m3_1 w=3.447 l=3.447 ; one unit of the step
XSC0A0 coarse0_a0 coarse_gate0 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; about 100 ohm a unit, switched-MIM Q above 20
XCC0B0 b0 coarse0_b0 sky130_fd_pr__cap_mim_m3_1 w=3.447 l=3.447 ; one unit of the step
XSC0B0 coarse0_b0 coarse_gate0 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; about 100 ohm a unit, switched-MIM Q above 20
XCC0A1 a1 coarse0_a1 sky130_fd_pr__cap_mim_m3_1 w=3.447 l=3.447 ; one unit of the step
XSC0A1 coarse0_a1 coarse_gate0 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; about 100 ohm a unit, switched-MIM Q above 20
XCC0B1 b1 coarse0_b1 sky130_fd_pr__cap_mim_m3_1 w=3.447 l=3.447 ; one unit of the step
XSC0B1 coarse0_b1 coarse_gate0 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; about 100 ohm a unit, switched-MIM Q above 20
XCC0A2 a2 coarse0_a2 sky130_fd_pr__cap_mim_m3_1 w=3.447 l=3.447 ; one unit of the step
XSC0A2 coarse0_a2 coarse_gate0 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; about 100 ohm a unit, switched-MIM Q above 20
XCC0B2 b2 coarse0_b2 sky130_fd_pr__cap_mim_m3_1 w=3.447 l=3.447 ; one unit of the step
XSC0B2 coarse0_b2 coarse_gate0 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; about 100 ohm a unit, switched-MIM Q above 20
XCC0A3 a3 coarse0_a3 sky130_fd_pr__cap_mim_m3_1 w=3.447 l=3.447 ; one unit of the step
XSC0A3 coarse0_a3 coarse_gate0 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; about 100 ohm a unit, switched-MIM Q above 20
XCC0B3 b3 coarse0_b3 sky130_fd_pr__cap_mim_m3_1 w=3.447 l=3.447 ; one unit of the step
XSC0B3 coarse0_b3 coarse_gate0 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; about 100 ohm a unit, switched-MIM Q above 20

* COARSE PLATE BIAS
* While a bit is set its switches are off and each bottom plate is held at its tap's mean level through
* a small nfet. The plate then follows the tap within the rails, so no switch junction conducts and the
* plate settles within a few ns of a code change instead of pumping itself below ground.
XBC4A0 a0 coarse_bias4 coarse4_a0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 ; about 15 kohm a unit, five times the unit MIM's reactance at 2.4 GHz
XBC4A1 a1 coarse_bias4 coarse4_a1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 ; about 15 kohm a unit, five times the unit MIM's reactance at 2.4 GHz
XBC4A2 a2 coarse_bias4 coarse4_a2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 ; about 15 kohm a unit, five times the unit MIM's reactance at 2.4 GHz
XBC4A3 a3 coarse_bias4 coarse4_a3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 ; about 15 kohm a unit, five times the unit MIM's reactance at 2.4 GHz
XBC4B0 b0 coarse_bias4 coarse4_b0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 ; about 15 kohm a unit, five times the unit MIM's reactance at 2.4 GHz
XBC4B1 b1 coarse_bias4 coarse4_b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 ; about 15 kohm a unit, five times the unit MIM's reactance at 2.4 GHz
XBC4B2 b2 coarse_bias4 coarse4_b2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 ; about 15 kohm a unit, five times the unit MIM's reactance at 2.4 GHz
XBC4B3 b3 coarse_bias4 coarse4_b3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 ; about 15 kohm a unit, five times the unit MIM's reactance at 2.4 GHz
XBC3A0 a0 coarse_bias3 coarse3_a0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 ; about 15 kohm a unit, five times the unit MIM's reactance at 2.4 GHz
XBC3A1 a1 coarse_bias3 coarse3_a1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 ; about 15 kohm a unit, five times the unit MIM's reactance at 2.4 GHz
XBC3A2 a2 coarse_bias3 coarse3_a2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 ; about 15 kohm a unit, five times the unit MIM's reactance at 2.4 GHz
XBC3A3 a3 coarse_bias3 coarse3_a3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 ; about 15 kohm a unit, five times the unit MIM's reactance at 2.4 GHz
XBC3B0 b0 coarse_bias3 coarse3_b0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 ; about 15 kohm a unit, five times the unit MIM's reactance at 2.4 GHz
XBC3B1 b1 coarse_bias3 coarse3_b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 ; about 15 kohm a unit, five times the unit MIM's reactance at 2.4 GHz
XBC3B2 b2 coarse_bias3 coarse3_b2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 ; about 15 kohm a unit, five times the unit MIM's reactance at 2.4 GHz
XBC3B3 b3 coarse_bias3 coarse3_b3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 ; about 15 kohm a unit, five times the unit MIM's reactance at 2.4 GHz
XBC2A0 a0 coarse_bias2 coarse2_a0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 ; about 15 kohm a unit, five times the unit MIM's reactance at 2.4 GHz
XBC2A1 a1 coarse_bias2 coarse2_a1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 ; about 15 kohm a unit, five times the unit MIM's reactance at 2.4 GHz
XBC2A2 a2 coarse_bias2 coarse2_a2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 ; about 15 kohm a unit, five times the unit MIM's reactance at 2.4 GHz
XBC2A3 a3 coarse_bias2 coarse2_a3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 ; about 15 kohm a unit, five times the unit MIM's reactance at 2.4 GHz
XBC2B0 b0 coarse_bias2 coarse2_b0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 ; about 15 kohm a unit, five times the unit MIM's reactance at 2.4 GHz
XBC2B1 b1 coarse_bias2 coarse2_b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 ; about 15 kohm a unit, five times the unit MIM's reactance at 2.4 GHz
XBC2B2 b2 coarse_bias2 coarse2_b2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 ; about 15 kohm a unit, five times the unit MIM's reactance at 2.4 GHz
XBC2B3 b3 coarse_bias2 coarse2_b3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 ; about 15 kohm a unit, five times the unit MIM's reactance at 2.4 GHz
XBC1A0 a0 coarse_bias1 coarse1_a0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 ; about 15 kohm a unit, five times the unit MIM's reactance at 2.4 GHz
XBC1A1 a1 coarse_bias1 coarse1_a1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 ; about 15 kohm a unit, five times the unit MIM's reactance at 2.4 GHz
XBC1A2 a2 coarse_bias1 coarse1_a2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 ; about 15 kohm a unit, five times the unit MIM's reactance at 2.4 GHz
XBC1A3 a3 coarse_bias1 coarse1_a3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 ; about 15 kohm a unit, five times the unit MIM's reactance at 2.4 GHz
XBC1B0 b0 coarse_bias1 coarse1_b0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 ; about 15 kohm a unit, five times the unit MIM's reactance at 2.4 GHz
XBC1B1 b1 coarse_bias1 coarse1_b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 ; about 15 kohm a unit, five times the unit MIM's reactance at 2.4 GHz
XBC1B2 b2 coarse_bias1 coarse1_b2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 ; about 15 kohm a unit, five times the unit MIM's reactance at 2.4 GHz
XBC1B3 b3 coarse_bias1 coarse1_b3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 ; about 15 kohm a unit, five times the unit MIM's reactance at 2.4 GHz
XBC0A0 a0 coarse_bias0 coarse0_a0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 15 kohm a unit, five times the unit MIM's reactance at 2.4 GHz
XBC0A1 a1 coarse_bias0 coarse0_a1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 15 kohm a unit, five times the unit MIM's reactance at 2.4 GHz
XBC0A2 a2 coarse_bias0 coarse0_a2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 15 kohm a unit, five times the unit MIM's reactance at 2.4 GHz
XBC0A3 a3 coarse_bias0 coarse0_a3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 15 kohm a unit, five times the unit MIM's reactance at 2.4 GHz
XBC0B0 b0 coarse_bias0 coarse0_b0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 15 kohm a unit, five times the unit MIM's reactance at 2.4 GHz
XBC0B1 b1 coarse_bias0 coarse0_b1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 15 kohm a unit, five times the unit MIM's reactance at 2.4 GHz
XBC0B2 b2 coarse_bias0 coarse0_b2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 15 kohm a unit, five times the unit MIM's reactance at 2.4 GHz
XBC0B3 b3 coarse_bias0 coarse0_b3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 15 kohm a unit, five times the unit MIM's reactance at 2.4 GHz

* FIXED LOAD
XCPADA0 a0 vss sky130_fd_pr__cap_mim_m3_1 w=7.0 l=7.0 ; sets the band centre
XCPADB0 b0 vss sky130_fd_pr__cap_mim_m3_1 w=7.0 l=7.0 ; sets the band centre
XCPADA1 a1 vss sky130_fd_pr__cap_mim_m3_1 w=7.0 l=7.0 ; sets the band centre
XCPADB1 b1 vss sky130_fd_pr__cap_mim_m3_1 w=7.0 l=7.0 ; sets the band centre
XCPADA2 a2 vss sky130_fd_pr__cap_mim_m3_1 w=7.0 l=7.0 ; sets the band centre
XCPADB2 b2 vss sky130_fd_pr__cap_mim_m3_1 w=7.0 l=7.0 ; sets the band centre
XCPADA3 a3 vss sky130_fd_pr__cap_mim_m3_1 w=7.0 l=7.0 ; sets the band centre
XCPADB3 b3 vss sky130_fd_pr__cap_mim_m3_1 w=7.0 l=7.0 ; sets the band centre

* FINE BANK DRIVERS
XFD8N fine_drive8 fine8 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16 ; a driver unit for each 16 varactor units, so every bit settles within 2 ns
XFD8P fine_drive8 fine8 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 ; a driver unit for each 16 varactor units, so every bit settles within 2 ns
XFD7N fine_drive7 fine7 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8 ; a driver unit for each 16 varactor units, so every bit settles within 2 ns
XFD7P fine_drive7 fine7 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 ; a driver unit for each 16 varactor units, so every bit settles within 2 ns
XFD6N fine_drive6 fine6 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 ; a driver unit for each 16 varactor units, so every bit settles within 2 ns
XFD6P fine_drive6 fine6 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 ; a driver unit for each 16 varactor units, so every bit settles within 2 ns
XFD5N fine_drive5 fine5 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 ; a driver unit for each 16 varactor units, so every bit settles within 2 ns
XFD5P fine_drive5 fine5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 ; a driver unit for each 16 varactor units, so every bit settles within 2 ns
XFD4N fine_drive4 fine4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; a driver unit for each 16 varactor units, so every bit settles within 2 ns
XFD4P fine_drive4 fine4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a driver unit for each 16 varactor units, so every bit settles within 2 ns
XFD3N fine_drive3 fine3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; a driver unit for each 16 varactor units, so every bit settles within 2 ns
XFD3P fine_drive3 fine3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a driver unit for each 16 varactor units, so every bit settles within 2 ns
XFD2N fine_drive2 fine2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; a driver unit for each 16 varactor units, so every bit settles within 2 ns
XFD2P fine_drive2 fine2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a driver unit for each 16 varactor units, so every bit settles within 2 ns
XFD1N fine_drive1 fine1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; a driver unit for each 16 varactor units, so every bit settles within 2 ns
XFD1P fine_drive1 fine1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a driver unit for each 16 varactor units, so every bit settles within 2 ns
XFD0N fine_drive0 fine0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; a driver unit for each 16 varactor units, so every bit settles within 2 ns
XFD0P fine_drive0 fine0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a driver unit for each 16 varactor units, so every bit settles within 2 ns

* FINE BANK
* p varactors: a set bit puts 0 V on source and drain, the channel cannot form and the node sees
* only the depletion capacitance. The four large bits are spread evenly over the taps, bit 4 sits on
* tap pair 0 and bits 3 to 0 on pair 1, every bit but the LSB split evenly between the two lines of its
* pair. A unit that is not matched by one on the other line pumps its drive node at the ring frequency
* through the driver's resistance and adds less than its share of capacitance: with bits 3 to 0 on one
* line each, the low bits ran 59 kHz a code against 68 kHz for bits 5 and 6 at tt, and paired they run 68.
XFV8A0 fine_drive8 a0 fine_drive8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.52 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 ; one unit is a fine step over the ring
XFV8B0 fine_drive8 b0 fine_drive8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.52 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 ; one unit is a fine step over the ring
XFV8A1 fine_drive8 a1 fine_drive8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.52 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 ; one unit is a fine step over the ring
XFV8B1 fine_drive8 b1 fine_drive8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.52 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 ; one unit is a fine step over the ring
XFV8A2 fine_drive8 a2 fine_drive8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.52 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 ; one unit is a fine step over the ring
XFV8B2 fine_drive8 b2 fine_drive8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.52 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 ; one unit is a fine step over the ring
XFV8A3 fine_drive8 a3 fine_drive8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.52 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 ; one unit is a fine step over the ring
XFV8B3 fine_drive8 b3 fine_drive8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.52 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=32 ; one unit is a fine step over the ring
XFV7A0 fine_drive7 a0 fine_drive7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.52 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 ; one unit is a fine step over the ring
XFV7B0 fine_drive7 b0 fine_drive7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.52 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 ; one unit is a fine step over the ring
XFV7A1 fine_drive7 a1 fine_drive7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.52 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 ; one unit is a fine step over the ring
XFV7B1 fine_drive7 b1 fine_drive7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.52 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 ; one unit is a fine step over the ring
XFV7A2 fine_drive7 a2 fine_drive7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.52 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 ; one unit is a fine step over the ring
XFV7B2 fine_drive7 b2 fine_drive7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.52 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 ; one unit is a fine step over the ring
XFV7A3 fine_drive7 a3 fine_drive7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.52 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 ; one unit is a fine step over the ring
XFV7B3 fine_drive7 b3 fine_drive7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.52 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16 ; one unit is a fine step over the ring
XFV6A0 fine_drive6 a0 fine_drive6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.52 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 ; one unit is a fine step over the ring
XFV6B0 fine_drive6 b0 fine_drive6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.52 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 ; one unit is a fine step over the ring
XFV6A1 fine_drive6 a1 fine_drive6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.52 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 ; one unit is a fine step over the ring
XFV6B1 fine_drive6 b1 fine_drive6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.52 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 ; one unit is a fine step over the ring
XFV6A2 fine_drive6 a2 fine_drive6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.52 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 ; one unit is a fine step over the ring
XFV6B2 fine_drive6 b2 fine_drive6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.52 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 ; one unit is a fine step over the ring
XFV6A3 fine_drive6 a3 fine_drive6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.52 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 ; one unit is a fine step over the ring
XFV6B3 fine_drive6 b3 fine_drive6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.52 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 ; one unit is a fine step over the ring
XFV5A2 fine_drive5 a2 fine_drive5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.52 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 ; one unit is a fine step over the ring
XFV5B2 fine_drive5 b2 fine_drive5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.52 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 ; one unit is a fine step over the ring
XFV5A3 fine_drive5 a3 fine_drive5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.52 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 ; one unit is a fine step over the ring
XFV5B3 fine_drive5 b3 fine_drive5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.52 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 ; one unit is a fine step over the ring
XFV4A0 fine_drive4 a0 fine_drive4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.52 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 ; one unit is a fine step over the ring
XFV4B0 fine_drive4 b0 fine_drive4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.52 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8 ; one unit is a fine step over the ring
XFV3A1 fine_drive3 a1 fine_drive3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.52 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 ; half on each line of the pair, so the drive node sees no differential swing
XFV3B1 fine_drive3 b1 fine_drive3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.52 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4 ; half on each line of the pair, so the drive node sees no differential swing
XFV2A1 fine_drive2 a1 fine_drive2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.52 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 ; half on each line of the pair, so the drive node sees no differential swing
XFV2B1 fine_drive2 b1 fine_drive2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.52 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2 ; half on each line of the pair, so the drive node sees no differential swing
XFV1A1 fine_drive1 a1 fine_drive1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.52 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; half on each line of the pair, so the drive node sees no differential swing
XFV1B1 fine_drive1 b1 fine_drive1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.52 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; half on each line of the pair, so the drive node sees no differential swing
XFV0B1 fine_drive0 b1 fine_drive0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.52 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one unit cannot be split, so the LSB's node swings and it runs light (under a code)

* WIRE ESTIMATE
CWA0 a0 vss 40f ; tap wiring, reserved until extraction
CWB0 b0 vss 40f ; tap wiring, reserved until extraction
CWA1 a1 vss 40f ; tap wiring, reserved until extraction
CWB1 b1 vss 40f ; tap wiring, reserved until extraction
CWA2 a2 vss 40f ; tap wiring, reserved until extraction
CWB2 b2 vss 40f ; tap wiring, reserved until extraction
CWA3 a3 vss 40f ; tap wiring, reserved until extraction
CWB3 b3 vss 40f ; tap wiring, reserved until extraction
CWENABLE0 enable0 vss 5f ; switch gate route
CWENABLE0_N enable0_n vss 5f ; switch gate route
CWENABLE1 enable1 vss 5f ; switch gate route
CWENABLE1_N enable1_n vss 5f ; switch gate route
CWENABLE2 enable2 vss 5f ; switch gate route
CWENABLE2_N enable2_n vss 5f ; switch gate route
CWENABLE3 enable3 vss 5f ; switch gate route
CWENABLE3_N enable3_n vss 5f ; switch gate route
.ends dco_core
