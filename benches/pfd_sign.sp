* PFD held sign for errors beyond the TDC range, both signs, and its clear
Vsupply vdd 0 {vdd}

* STIMULUS
* The reference runs at 100 MHz. The divided clock is 2 ns early after the first restart and 2 ns late
* after the second, and a third restart clears the sign.
Vref ref_source 0 PULSE(0 {vdd} 9.85n 300p 300p 4.7n 10n)
Rref ref_source ref_in 50
Xref_buffer ref_in ref vdd 0 ref_buffer

Vdiv div_source 0 PWL(0 0 7.95n 0 8.05n {vdd} 11.95n {vdd} 12.05n 0
+ 17.95n 0 18.05n {vdd} 21.95n {vdd} 22.05n 0 27.95n 0 28.05n {vdd} 31.95n {vdd} 32.05n 0
+ 41.95n 0 42.05n {vdd} 45.95n {vdd} 46.05n 0 51.95n 0 52.05n {vdd} 55.95n {vdd} 56.05n 0
+ 61.95n 0 62.05n {vdd} 65.5n {vdd} 65.6n 0)
Rdiv div_source div_in 50
Xdiv_driver div_in 0 0 vdd vdd div sky130_fd_sc_hd__buf_2

Vrst rst_source 0 PWL(0 0 4.95n 0 5.05n {vdd} 33.95n {vdd} 34.05n 0 34.95n 0 35.05n {vdd}
+ 66.45n {vdd} 66.55n 0 67.45n 0 67.55n {vdd})
Rrst rst_source rst_in 50
Xrst_driver rst_in 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_1

* BLOCK AND LOADS
Xpfd ref div rst_n up dn sign vdd 0 pfd
Cup up 0 5f
Cdn dn 0 5f
Csign sign 0 5f

.option method=trap
.tran 2p 70n
.meas tran sign_early_v find v(sign) at=31n
.meas tran sign_late_v find v(sign) at=66n
.meas tran sign_cleared_v find v(sign) at=69n
.end
