* Aborot ring noise at the cycle's bias points: short-circuit noise current into the taps of pair 0
.include header.spice
.include cells.spice

* SUPPLY AND CONTROLS
* Pairs on, coarse 16, fine 256, as in the ISF run
Vsupply vdd 0 {vdd}
Ven en 0 {vdd}
Vdir dir 0 0
Vcoarse4 c4 0 {vdd}
Vcoarse3 c3 0 0
Vcoarse2 c2 0 0
Vcoarse1 c1 0 0
Vcoarse0 c0 0 0
Vfine8 f8 0 {vdd}
Vfine7 f7 0 0
Vfine6 f6 0 0
Vfine5 f5 0 0
Vfine4 f4 0 0
Vfine3 f3 0 0
Vfine2 f2 0 0
Vfine1 f1 0 0
Vfine0 f0 0 0

* LINE
Xsegment0 a0 b0 a1 b1 vdd 0 rtwo_segment
Xsegment1 a1 b1 a2 b2 vdd 0 rtwo_segment
Xsegment2 a2 b2 a3 b3 vdd 0 rtwo_segment
Xsegment3 a3 b3 b0 a0 vdd 0 rtwo_segment

* CORE
Xcore a0 a1 a2 a3 b0 b1 b2 b3 en dir c4 c3 c2 c1 c0 f8 f7 f6 f5 f4 f3 f2 f1 f0 vdd 0 dco_core

* PHASE BUFFERS
Xbuffer_p000 a0 b0 p000 vdd 0 phase_buffer
Xbuffer_p045 a1 b1 p045 vdd 0 phase_buffer
Xbuffer_p090 a2 b2 p090 vdd 0 phase_buffer
Xbuffer_p135 a3 b3 p135 vdd 0 phase_buffer
Xbuffer_p180 b0 a0 p180 vdd 0 phase_buffer
Xbuffer_p225 b1 a1 p225 vdd 0 phase_buffer
Xbuffer_p270 b2 a2 p270 vdd 0 phase_buffer
Xbuffer_p315 b3 a3 p315 vdd 0 phase_buffer

* BUFFER LOADS
* Every output carries the divider and arbiter inputs of p000 and p090 and the data path, as in the startup deck.
Xdivider_p000 p000 vdd 0 divider_load
Xdivider_p045 p045 vdd 0 divider_load
Xdivider_p090 p090 vdd 0 divider_load
Xdivider_p135 p135 vdd 0 divider_load
Xdivider_p180 p180 vdd 0 divider_load
Xdivider_p225 p225 vdd 0 divider_load
Xdivider_p270 p270 vdd 0 divider_load
Xdivider_p315 p315 vdd 0 divider_load
Xarbiter_p000 p000 vdd 0 dir_load
Xarbiter_p045 p045 vdd 0 dir_load
Xarbiter_p090 p090 vdd 0 dir_load
Xarbiter_p135 p135 vdd 0 dir_load
Xarbiter_p180 p180 vdd 0 dir_load
Xarbiter_p225 p225 vdd 0 dir_load
Xarbiter_p270 p270 vdd 0 dir_load
Xarbiter_p315 p315 vdd 0 dir_load
Xdata_p000 p000 0 sky130_fd_pr__cap_mim_m3_1 w=3.295 l=3.295
Xdata_p045 p045 0 sky130_fd_pr__cap_mim_m3_1 w=3.295 l=3.295
Xdata_p090 p090 0 sky130_fd_pr__cap_mim_m3_1 w=3.295 l=3.295
Xdata_p135 p135 0 sky130_fd_pr__cap_mim_m3_1 w=3.295 l=3.295
Xdata_p180 p180 0 sky130_fd_pr__cap_mim_m3_1 w=3.295 l=3.295
Xdata_p225 p225 0 sky130_fd_pr__cap_mim_m3_1 w=3.295 l=3.295
Xdata_p270 p270 0 sky130_fd_pr__cap_mim_m3_1 w=3.295 l=3.295
Xdata_p315 p315 0 sky130_fd_pr__cap_mim_m3_1 w=3.295 l=3.295

* TAP HOLDS
* ring_noise.inc sets each tap to its voltage at one phase of the cycle. The held taps are AC grounds,
* so the noise at each sense output is the short-circuit noise current into a0, into b0, and their sum,
* 1 V an ampere.
Vhold_a0 a0 0 0
Vhold_a1 a1 0 0
Vhold_a2 a2 0 0
Vhold_a3 a3 0 0
Vhold_b0 b0 0 0
Vhold_b1 b1 0 0
Vhold_b2 b2 0 0
Vhold_b3 b3 0 0
Hsense_a sense_a 0 Vhold_a0 1
Hsense_b sense_b 0 Vhold_b0 1
Hsense_sum sense_sum 0 poly(2) Vhold_a0 Vhold_b0 0 1 1
Rsense_a sense_a 0 1g
Rsense_b sense_b 0 1g
Rsense_sum sense_sum 0 1g

* NOISE INPUT
* .noise needs an input source with an AC value; this one stands apart from the circuit.
Vnoise_input noise_input 0 dc 0 ac 1
Rnoise_input noise_input 0 1g

.include ring_noise.inc
.end
