* Direction arbiter driven through phase buffers at both ends of the corner's band, both directions
Vsupply vdd 0 {vdd}

* BAND ENDS
* line_q is 10, 11 and 12 at ss, tt and ff, so it names the corner here. The ends are the ring's lowest
* and highest frequencies at the corner (dco bench at coarse 0, fine 0 and coarse 31, fine 511), moved out
* by about 10 MHz.
.param f_low = {line_q < 10.5 ? 2.095e9 : (line_q < 11.5 ? 2.14e9 : 2.17e9)}
.param f_high = {line_q < 10.5 ? 2.65e9 : (line_q < 11.5 ? 2.655e9 : 2.64e9)}

* TAP WAVES
* Each tap pair is a differential sine about the ring's common mode, with the ring's swing, through the
* line's impedance as seen from a tap. Clockwise p090's taps lag p000's by a quarter period, counter-
* clockwise they lead.
.param tap_cm = 0.8
.param tap_swing = 0.6
.param tap_r = 40
Vlow000p low000p_source 0 SIN({tap_cm} {tap_swing} {f_low} 0 0 0)
Vlow000n low000n_source 0 SIN({tap_cm} {tap_swing} {f_low} 0 0 180)
Vlow090p low090p_source 0 SIN({tap_cm} {tap_swing} {f_low} 0 0 -90)
Vlow090n low090n_source 0 SIN({tap_cm} {tap_swing} {f_low} 0 0 90)
Vhigh000p high000p_source 0 SIN({tap_cm} {tap_swing} {f_high} 0 0 0)
Vhigh000n high000n_source 0 SIN({tap_cm} {tap_swing} {f_high} 0 0 180)
Vhigh090p high090p_source 0 SIN({tap_cm} {tap_swing} {f_high} 0 0 -90)
Vhigh090n high090n_source 0 SIN({tap_cm} {tap_swing} {f_high} 0 0 90)
Rlow000p low000p_source low000p {tap_r}
Rlow000n low000n_source low000n {tap_r}
Rlow090p low090p_source low090p {tap_r}
Rlow090n low090n_source low090n {tap_r}
Rhigh000p high000p_source high000p {tap_r}
Rhigh000n high000n_source high000n {tap_r}
Rhigh090p high090p_source high090p {tap_r}
Rhigh090n high090n_source high090n {tap_r}

* PHASE BUFFERS
* A counter-clockwise wave is the clockwise one with p000 and p090 taken from the other tap pair.
Xcw_low000 low000p low000n cw_low000 vdd 0 phase_buffer
Xcw_low090 low090p low090n cw_low090 vdd 0 phase_buffer
Xccw_low000 low090p low090n ccw_low000 vdd 0 phase_buffer
Xccw_low090 low000p low000n ccw_low090 vdd 0 phase_buffer
Xcw_high000 high000p high000n cw_high000 vdd 0 phase_buffer
Xcw_high090 high090p high090n cw_high090 vdd 0 phase_buffer
Xccw_high000 high090p high090n ccw_high000 vdd 0 phase_buffer
Xccw_high090 high000p high000n ccw_high090 vdd 0 phase_buffer

* PHASE LOADS
* The rest of a phase's load in the ring: divider or its dummy (about 6 fF), data-path load (about
* 22 fF) and wire
Ccw_low000 cw_low000 0 30f
Ccw_low090 cw_low090 0 30f
Cccw_low000 ccw_low000 0 30f
Cccw_low090 ccw_low090 0 30f
Ccw_high000 cw_high000 0 30f
Ccw_high090 cw_high090 0 30f
Cccw_high000 ccw_high000 0 30f
Cccw_high090 ccw_high090 0 30f

* ARBITERS
* Each starts with its holding latch on the wrong reading.
Xcw_low cw_low000 cw_low090 q_cw_low vdd 0 dir_sampler
Xccw_low ccw_low000 ccw_low090 q_ccw_low vdd 0 dir_sampler
Xcw_high cw_high000 cw_high090 q_cw_high vdd 0 dir_sampler
Xccw_high ccw_high000 ccw_high090 q_ccw_high vdd 0 dir_sampler
Cq_cw_low q_cw_low 0 12f
Cq_ccw_low q_ccw_low 0 12f
Cq_cw_high q_cw_high 0 12f
Cq_ccw_high q_ccw_high 0 12f
.ic v(xcw_low.cw_held)=0 v(xcw_low.ccw_held)={vdd} v(xccw_low.cw_held)={vdd} v(xccw_low.ccw_held)=0
.ic v(xcw_high.cw_held)=0 v(xcw_high.ccw_held)={vdd} v(xccw_high.cw_held)={vdd} v(xccw_high.ccw_held)=0

.option method=trap
.tran 1p 15n 0 5p
.meas tran q_cw_low_max_v max v(q_cw_low) from=5n to=15n
.meas tran q_cw_high_max_v max v(q_cw_high) from=5n to=15n
.meas tran q_ccw_low_min_v min v(q_ccw_low) from=5n to=15n
.meas tran q_ccw_high_min_v min v(q_ccw_high) from=5n to=15n
.meas tran q_clockwise_max_v param='max(q_cw_low_max_v, q_cw_high_max_v)'
.meas tran q_counter_min_v param='min(q_ccw_low_min_v, q_ccw_high_min_v)'
.end
