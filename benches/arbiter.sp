* Direction arbiter output over many periods, both directions, at 2.4 GHz
Vsupply vdd 0 {vdd}

* STIMULUS
* Clockwise p090 lags p000 by a quarter period, counter-clockwise it leads.
Vcw000 cw000_source 0 PULSE(0 {vdd} 200p 30p 30p 178.33p 416.667p)
Vcw090 cw090_source 0 PULSE(0 {vdd} 304.17p 30p 30p 178.33p 416.667p)
Vccw000 ccw000_source 0 PULSE(0 {vdd} 304.17p 30p 30p 178.33p 416.667p)
Vccw090 ccw090_source 0 PULSE(0 {vdd} 200p 30p 30p 178.33p 416.667p)

* DRIVERS
* Two kit inverters give phase-buffer-like edges of about 40 ps into the rest of each phase's load.
Xcw000_a cw000_source 0 0 vdd vdd cw000_mid sky130_fd_sc_hd__inv_8
Xcw000_b cw000_mid 0 0 vdd vdd cw000 sky130_fd_sc_hd__inv_16
Xcw090_a cw090_source 0 0 vdd vdd cw090_mid sky130_fd_sc_hd__inv_8
Xcw090_b cw090_mid 0 0 vdd vdd cw090 sky130_fd_sc_hd__inv_16
Xccw000_a ccw000_source 0 0 vdd vdd ccw000_mid sky130_fd_sc_hd__inv_8
Xccw000_b ccw000_mid 0 0 vdd vdd ccw000 sky130_fd_sc_hd__inv_16
Xccw090_a ccw090_source 0 0 vdd vdd ccw090_mid sky130_fd_sc_hd__inv_8
Xccw090_b ccw090_mid 0 0 vdd vdd ccw090 sky130_fd_sc_hd__inv_16
Ccw000 cw000 0 25f
Ccw090 cw090 0 25f
Cccw000 ccw000 0 25f
Cccw090 ccw090 0 25f

* ARBITERS
* Each starts with its holding latch in the wrong state.
Xclockwise cw000 cw090 q_cw vdd 0 dir_sampler
Xcounter ccw000 ccw090 q_ccw vdd 0 dir_sampler
Cq_cw q_cw 0 12f
Cq_ccw q_ccw 0 12f
.ic v(xclockwise.cw_held)=0 v(xclockwise.ccw_held)={vdd} v(xcounter.cw_held)={vdd} v(xcounter.ccw_held)=0

.option method=trap
.tran 1p 15n
.meas tran q_clockwise_max_v max v(q_cw) from=5n to=15n
.meas tran q_counter_min_v min v(q_ccw) from=5n to=15n
.end
