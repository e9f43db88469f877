* chain: three pump stages from idle through start-up, load, EN off and EN on again
.option klu
.lib $COMBINED/sky130.lib.spice tt
.temp 27
.include stage.spice
.include header.spice

* The kit's pw2dn and ps2dn cards with rs and the breakdown terms left out, as in
* first_edges.sp: their rs of 900e-12 stalls the time step.
.model well_pw2dn d level=3 tlevc=1 area=1e12
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758 cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj}
+ mjsw=0.23357 php=0.5348 cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-017 jsw=7.41e-018 n=1.0791 eg=1.17 xti=3.0 tref=30
.model well_ps2dn d level=3 tlevc=1 area=1e12
+ cj={sw_dnw_sub_cj*1e-12} mj=0.49 pb=0.5348 cjsw={8.1664e-010*1e-6*sw_func_dnw_sub_cj}
+ mjsw=0.20024 php=0.5348 cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=6.1049e-017 jsw=8.1115e-016 n=1.0791 eg=1.17 xti=1.0 tref=30

* block load: 20 pF, the tank to VDD, the divider and the switched sink
CLOAD vout 0 20p
CTANK vout vdd 40p
RDIV vout 0 5meg
BSINK vout 0 I = 20u * v(lon) * min(1, max(v(vout), 0) / 0.2)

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
