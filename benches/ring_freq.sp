* Aborot ring alone, frequency at two fine codes
.include header.spice
.include cells.spice
.include levels.spice
.include ring_run.inc

* SUPPLY
Vsupply vdd 0 {vdd}

* CONTROLS
* ring_run.inc sets the levels; the fine code steps from fine_low to fine_high at t_step.
Ren en_source en 1k
Rdir dir_source dir 1k
Rrestart rst_source div_rst_n 1k

Xring en dir c4 c3 c2 c1 c0 f8 f7 f6 f5 f4 f3 f2 f1 f0 div_rst_n
+ p000 p045 p090 p135 p180 p225 p270 p315 div dir_sense vdd 0 aborot_ring

.end
