.subckt pfd ref div rst_n up dn sign vdd vss

* PHASE-FREQUENCY FLOPS
XUP ref vdd rstb vss vss vdd vdd up sky130_fd_sc_hd__dfrtp_1 $ 28 devices, set by ref
XDN div vdd rstb vss vss vdd vdd dn sky130_fd_sc_hd__dfrtp_1 $ 28 devices, set by div

* RESET PATH
* The gate delay holds both flops set for about 0.2 ns more, so a short up or dn pulse reaches the rail and no dead zone is left.
XBOTH up dn vss vss vdd vdd both_n sky130_fd_sc_hd__nand2_1 $ 4 devices
XDELAY both_n vss vss vdd vdd both_late sky130_fd_sc_hd__dlygate4sd1_1 $ 8 devices, shortest kit delay gate
XCLEAR both_late rst_n vss vss vdd vdd rstb sky130_fd_sc_hd__and2_1 $ 6 devices, rst_n clears both flops

* HELD SIGN
* dn rises once per comparison and up comes from a matched flop, so sampling up on dn compares the two set times directly.
* The buffer delays the sample by about the flop setup time, which puts the decision point near zero phase error.
XSKEW dn vss vss vdd vdd dn_late sky130_fd_sc_hd__buf_1 $ 4 devices
XSIGN dn_late up rst_n vss vss vdd vdd sign sky130_fd_sc_hd__dfrtp_1 $ 28 devices, held until the next div edge
.ends
