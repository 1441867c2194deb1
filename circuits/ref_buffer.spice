* ref buffer probe
.subckt ref_buffer in out vdd vss
XMN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
XMP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
XMN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15
.ends
