* Aborot start-up margin: small-signal admittance of each tap pair of the core and buffers
.include header.spice
.include cells.spice
.csparam line_q_used = {line_q}

* SUPPLY AND CONTROLS
* Pairs on, coarse code 0 (the whole bank on, heaviest load and most loss), fine code 256.
Vsupply vdd 0 {vdd}
Ven en 0 {vdd}
Vdir dir 0 0
Vcoarse4 c4 0 0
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
* Every output carries what p000 and p090 carry in the ring: divider and arbiter inputs and the data path.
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

* TAP BIAS
* The line is a DC short between all eight taps, so they share one bias node. The chokes stand for it at
* DC and are open at 2.4 GHz (1 H is 15 Gohm there). With the pairs on, the pairs set the node; with them
* off, Vhold takes over at the level the pairs set.
Lbias_a0 a0 bias 1
Lbias_a1 a1 bias 1
Lbias_a2 a2 bias 1
Lbias_a3 a3 bias 1
Lbias_b0 b0 bias 1
Lbias_b1 b1 bias 1
Lbias_b2 b2 bias 1
Lbias_b3 b3 bias 1
Rhold bias hold 1e15
Vhold hold 0 0

* PROBES
* A unit differential current into a_k and out of b_k, one pair at a time.
Iprobe0 b0 a0 dc 0 ac 0
Iprobe1 b1 a1 dc 0 ac 0
Iprobe2 b2 a2 dc 0 ac 0
Iprobe3 b3 a3 dc 0 ac 0

* BARE LINE
* The four segments closed into the ring as in the oscillator, alone. At 1 MHz the ring is one node, so its
* admittance gives the line's whole capacitance.
Xline0 la0 lb0 la1 lb1 vdd 0 rtwo_segment
Xline1 la1 lb1 la2 lb2 vdd 0 rtwo_segment
Xline2 la2 lb2 la3 lb3 vdd 0 rtwo_segment
Xline3 la3 lb3 lb0 la0 vdd 0 rtwo_segment
Iline 0 la0 dc 0 ac 0

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
set appendwrite

* START-UP BIAS
op
let v_cm = v(bias)
let line_q = const.line_q_used
wrdata startup_results.txt v_cm line_q
alter vhold dc = v_cm
alter rhold = 1m

* LINE CAPACITANCE
alter iline acmag = 1
ac lin 1 1meg 1meg
let line_y_re = real(1/v(la0))
let line_y_im = imag(1/v(la0))
wrdata startup_results.txt line_y_re line_y_im
alter iline acmag = 0

* PAIRS ON
alter iprobe0 acmag = 1
ac lin 1 2.4g 2.4g
let on0_re = real(1/(v(a0)-v(b0)))
let on0_im = imag(1/(v(a0)-v(b0)))
wrdata startup_results.txt on0_re on0_im
alter iprobe0 acmag = 0
alter iprobe1 acmag = 1
ac lin 1 2.4g 2.4g
let on1_re = real(1/(v(a1)-v(b1)))
let on1_im = imag(1/(v(a1)-v(b1)))
wrdata startup_results.txt on1_re on1_im
alter iprobe1 acmag = 0
alter iprobe2 acmag = 1
ac lin 1 2.4g 2.4g
let on2_re = real(1/(v(a2)-v(b2)))
let on2_im = imag(1/(v(a2)-v(b2)))
wrdata startup_results.txt on2_re on2_im
alter iprobe2 acmag = 0
alter iprobe3 acmag = 1
ac lin 1 2.4g 2.4g
let on3_re = real(1/(v(a3)-v(b3)))
let on3_im = imag(1/(v(a3)-v(b3)))
wrdata startup_results.txt on3_re on3_im
alter iprobe3 acmag = 0

* PAIRS OFF, SAME BIAS
* With en low the rest-bias devices on a0 and b0 conduct. They add about 10 uS to pair 0's off reading, so
* to both its pair and its core conductance, and pair 0 reads up to 0.7 % low.
alter ven dc = 0
op
let off_v_cm = v(bias)
wrdata startup_results.txt off_v_cm
alter iprobe0 acmag = 1
ac lin 1 2.4g 2.4g
let off0_re = real(1/(v(a0)-v(b0)))
let off0_im = imag(1/(v(a0)-v(b0)))
wrdata startup_results.txt off0_re off0_im
alter iprobe0 acmag = 0
alter iprobe1 acmag = 1
ac lin 1 2.4g 2.4g
let off1_re = real(1/(v(a1)-v(b1)))
let off1_im = imag(1/(v(a1)-v(b1)))
wrdata startup_results.txt off1_re off1_im
alter iprobe1 acmag = 0
alter iprobe2 acmag = 1
ac lin 1 2.4g 2.4g
let off2_re = real(1/(v(a2)-v(b2)))
let off2_im = imag(1/(v(a2)-v(b2)))
wrdata startup_results.txt off2_re off2_im
alter iprobe2 acmag = 0
alter iprobe3 acmag = 1
ac lin 1 2.4g 2.4g
let off3_re = real(1/(v(a3)-v(b3)))
let off3_im = imag(1/(v(a3)-v(b3)))
wrdata startup_results.txt off3_re off3_im
.endc
.end
