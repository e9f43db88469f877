* regulation: extracted pump5v_core under ideal control through start-up, load steps, EN and CLK loss
.option klu
* @corner
.include @netlist
.include pump5v_header.spice

* The kit's pw2dn and ps2dn cards with rs and the breakdown terms left out, as in
* core.sp: their rs of 900e-12 stalls the time step.
.model well_pw2dn d level=3 tlevc=1 area=1e12
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758 cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj}
+ mjsw=0.23357 php=0.5348 cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-017 jsw=7.41e-018 n=1.0791 eg=1.17 xti=3.0 tref=30
.model well_ps2dn d level=3 tlevc=1 area=1e12
+ cj={sw_dnw_sub_cj*1e-12} mj=0.49 pb=0.5348 cjsw={8.1664e-010*1e-6*sw_func_dnw_sub_cj}
+ mjsw=0.20024 php=0.5348 cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=6.1049e-017 jsw=8.1115e-016 n=1.0791 eg=1.17 xti=1.0 tref=30

* ideal slot logic: run, fire and the branch toggle are registered at each pump edge
.model adc_slot adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
.model dac_slot dac_bridge(out_low=0 out_high=1 t_rise=0.1n t_fall=0.1n)
.model and_slot d_and(rise_delay=1e-12 fall_delay=1e-12)
.model xor_slot d_xor(rise_delay=1e-12 fall_delay=1e-12)
.model dff_slot d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12
+ fall_delay=1e-12)

* @circuit

.control
set num_threads=1
* @save
tran 1n @stop 0
set wr_singlescale
set wr_vecnames
option numdgt=7
* @wrdata
.endc
.end
