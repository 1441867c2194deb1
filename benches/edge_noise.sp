* Aborot edge noise: reference buffer, divider output stage and TDC front end, each stage at its threshold
.include header.spice
.include cells.spice

* SUPPLY AND CLEAR
* clear low, as between the release of tdc_clear and the edges
Vsupply vdd 0 {vdd}
Vclear clear 0 0
Vclear_n clear_n 0 {vdd}

* NOISE CHAINS
* Driven by sources that edge_noise.inc sets to each stage's bias in turn. Each carries the loads of
* the tdc deck: the TDC front end, the PFD and the wire on ref_clk and div, and the first offset cell on
* each front end's level.
Rsource ref_source ref_in 50
Xref_buffer ref_in ref_clk vdd 0 ref_buffer
Xdiv_output div_q1 div vdd 0 divider_output
Xstart_front ref_clk clear clear_n 0 0 start_level_n vdd 0 tdc_front
Xstop_front div clear clear_n 0 0 stop_level_n vdd 0 tdc_front
Xstart_cell start_level_n start_offset vdd 0 tdc_fast
Xstop_cell stop_level_n stop_offset vdd 0 tdc_slow
Xpfd ref_clk div vdd up dn sign vdd 0 pfd
Xwire_ref ref_clk 0 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
Xwire_div div 0 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24

* FRONT END ALONE
* Its own stages, without the reference buffer in front of them
Xfront front_in clear clear_n 0 0 front_level_n vdd 0 tdc_front
Xfront_cell front_level_n front_offset vdd 0 tdc_fast

* EDGE CHAINS
* Copies of the noise chains driven by the LVCMOS reference and the q1 ramp, for the slope at each
* stage's input
Redge_source edge_ref_source edge_ref_in 50
Xedge_ref_buffer edge_ref_in edge_ref_clk vdd 0 ref_buffer
Xedge_div_output edge_div_q1 edge_div vdd 0 divider_output
Xedge_start_front edge_ref_clk clear clear_n 0 0 edge_start_level_n vdd 0 tdc_front
Xedge_stop_front edge_div clear clear_n 0 0 edge_stop_level_n vdd 0 tdc_front
Xedge_start_cell edge_start_level_n edge_start_offset vdd 0 tdc_fast
Xedge_stop_cell edge_stop_level_n edge_stop_offset vdd 0 tdc_slow
Xedge_pfd edge_ref_clk edge_div vdd edge_up edge_dn edge_sign vdd 0 pfd
Xedge_wire_ref edge_ref_clk 0 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
Xedge_wire_div edge_div 0 sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24

* NOISE INPUT
* .noise needs an input source with an AC value; this one stands apart from the circuit.
Vnoise_input noise_input 0 dc 0 ac 1
Rnoise_input noise_input 0 1g

.include edge_noise.inc
.end
