* Aborot closed loop, behavioural oscillator, divider and TDC around the logic
.include loop_run.inc

* SUPPLY AND REFERENCE
Vsupply vdd 0 {vdd}
Rsource ref_source ref_clk 50
Cpin ref_clk 0 10f

* DIGITAL BOUNDARY
.model sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p input_load=1e-15)
.model harness d_cosim simulation="ivlng" sim_args=["loop_harness.vvp"] delay=20p

Vzero zero 0 0
aref [ref_clk zero] [d_ref d_dirsense] sense
aharness [d_ref d_ref d_p000 d_zero
+ d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero
+ d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero
+ d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero
+ d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero
+ d_zero d_zero d_zero d_dirsense]
+ [d_c4 d_c3 d_c2 d_c1 d_c0 d_f8 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0
+ d_en d_dir d_divrst d_clear d_locked d_lol d_divout d_k5 d_k4 d_k3 d_k2 d_k1 d_k0 d_dith1 d_dith0] harness
aconst [zero] [d_zero] sense

adrive [d_c4 d_c3 d_c2 d_c1 d_c0 d_f8 d_f7 d_f6 d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_en d_divrst d_locked d_lol d_divout
+ d_k5 d_k4 d_k3 d_k2 d_k1 d_k0]
+ [c4 c3 c2 c1 c0 f8 f7 f6 f5 f4 f3 f2 f1 f0 en div_rst_n locked lol div k5 k4 k3 k2 k1 k0] drive

* OSCILLATOR MODEL
Bcode coarse_code 0 V = (16*v(c4)+8*v(c3)+4*v(c2)+2*v(c1)+v(c0))/vdd
Bfine fine_code 0 V = (256*v(f8)+128*v(f7)+64*v(f6)+32*v(f5)+16*v(f4)+8*v(f3)+4*v(f2)+2*v(f1)+v(f0))/vdd
Bctl ctl 0 V = (f_mid + k_coarse*(v(coarse_code)-16) + k_fine*(v(fine_code)-256))*1e-9*(v(en) > vdd/2)
.model ring d_osc(cntl_array=[0 1 10] freq_array=[1e6 1e9 10e9] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12)
aring ctl d_p000 ring
adco [d_p000] [p000] drive

.end
