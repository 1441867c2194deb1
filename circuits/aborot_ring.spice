.subckt aborot_ring en dir coarse4 coarse3 coarse2 coarse1 coarse0 fine8 fine7 fine6 fine5 fine4
+ fine3 fine2 fine1 fine0 div_rst_n p000 p045 p090 p135 p180 p225 p270 p315 div dir_sense vdd
+ vss

* LINE
Xsegment0 a0 b0 a1 b1 vdd vss rtwo_segment
Xsegment1 a1 b1 a2 b2 vdd vss rtwo_segment
Xsegment2 a2 b2 a3 b3 vdd vss rtwo_segment
Xsegment3 a3 b3 b0 a0 vdd vss rtwo_segment  ; crossed

* CORE
Xcore a0 a1 a2 a3 b0 b1 b2 b3 en dir coarse4 coarse3 coarse2 coarse1 coarse0 fine8 fine7 fine6
+ fine5 fine4 fine3 fine2 fine1 fine0 vdd vss dco_core

* PHASE BUFFERS
Xbuffer_p000 a0 b0 p000 vdd vss phase_buffer
Xbuffer_p045 a1 b1 p045 vdd vss phase_buffer
Xbuffer_p090 a2 b2 p090 vdd vss phase_buffer
Xbuffer_p135 a3 b3 p135 vdd vss phase_buffer
Xbuffer_p180 b0 a0 p180 vdd vss phase_buffer
Xbuffer_p225 b1 a1 p225 vdd vss phase_buffer
Xbuffer_p270 b2 a2 p270 vdd vss phase_buffer
Xbuffer_p315 b3 a3 p315 vdd vss phase_buffer

* DATA-PATH LOADS
* clkbuf_4 input (1.71 fF, measured at tt) and 20 fF of wire, as one MIM plate
Xdata_p000 p000 vss sky130_fd_pr__cap_mim_m3_1 w=3.295 l=3.295
Xdata_p045 p045 vss sky130_fd_pr__cap_mim_m3_1 w=3.295 l=3.295
Xdata_p090 p090 vss sky130_fd_pr__cap_mim_m3_1 w=3.295 l=3.295
Xdata_p135 p135 vss sky130_fd_pr__cap_mim_m3_1 w=3.295 l=3.295
Xdata_p180 p180 vss sky130_fd_pr__cap_mim_m3_1 w=3.295 l=3.295
Xdata_p225 p225 vss sky130_fd_pr__cap_mim_m3_1 w=3.295 l=3.295
Xdata_p270 p270 vss sky130_fd_pr__cap_mim_m3_1 w=3.295 l=3.295
Xdata_p315 p315 vss sky130_fd_pr__cap_mim_m3_1 w=3.295 l=3.295

* DIVIDER AND ITS DUMMIES
Xdivider p000 div_rst_n div vdd vss divider
Xdivider_dummy_p045 p045 vdd vss divider_load
Xdivider_dummy_p090 p090 vdd vss divider_load
Xdivider_dummy_p135 p135 vdd vss divider_load
Xdivider_dummy_p180 p180 vdd vss divider_load
Xdivider_dummy_p225 p225 vdd vss divider_load
Xdivider_dummy_p270 p270 vdd vss divider_load
Xdivider_dummy_p315 p315 vdd vss divider_load

* DIRECTION ARBITER AND ITS DUMMIES
Xarbiter p000 p090 dir_sense vdd vss dir_sampler
Xarbiter_dummy_p045 p045 vdd vss dir_load
Xarbiter_dummy_p135 p135 vdd vss dir_load
Xarbiter_dummy_p180 p180 vdd vss dir_load
Xarbiter_dummy_p225 p225 vdd vss dir_load
Xarbiter_dummy_p270 p270 vdd vss dir_load
Xarbiter_dummy_p315 p315 vdd vss dir_load

.ends aborot_ring
