* first_edges: one pump stage from idle through its first phase edges
.option klu
.lib $COMBINED/sky130.lib.spice ss
.temp -40
.include stage.spice
.param vdd=1.62 period={1/30e6} nonoverlap=1.5n edge=0.3n start=1n
.param high={period/2-nonoverlap-edge}

* supply and ideal non-overlapping phases
VDD IN 0 {vdd}
VPH1 PH1 0 pulse(0 {vdd} {start} {edge} {edge} {high} {period})
VPH2 PH2 0 pulse(0 {vdd} {start+period/2} {edge} {edge} {high} {period})

* load: 20 pF and 20 uA at 5 V
CLOAD OUT 0 20p
RLOAD OUT 0 250k

XS IN OUT PH1 PH2 0 X1 X2 PW NW pump5v_stage

* well junctions the schematic lacks: p-well to deep n-well, deep n-well to substrate
DPW PW NW well_pw2dn area=180 pj=54
DNW 0 NW well_ps2dn area=750 pj=110

* The kit's pw2dn and ps2dn cards with rs and the breakdown terms left out. Their
* rs of 900e-12 leaves id as rounding noise of about 10 uA and stalls the time step.
.model well_pw2dn d level=3 tlevc=1 area=1e12
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758 cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj}
+ mjsw=0.23357 php=0.5348 cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-017 jsw=7.41e-018 n=1.0791 eg=1.17 xti=3.0 tref=30
.model well_ps2dn d level=3 tlevc=1 area=1e12
+ cj={sw_dnw_sub_cj*1e-12} mj=0.49 pb=0.5348 cjsw={8.1664e-010*1e-6*sw_func_dnw_sub_cj}
+ mjsw=0.20024 php=0.5348 cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=6.1049e-017 jsw=8.1115e-016 n=1.0791 eg=1.17 xti=1.0 tref=30

.control
set num_threads=1
save v(IN) v(OUT) v(X1) v(X2) v(PW) v(NW) v(PH1) v(PH2)
save @dpw[id] @dnw[id]
save @m.xs.xmp1_1.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xs.xmp1_1.msky130_fd_pr__pfet_g5v0d10v5[ibs]
save @m.xs.xmp2_1.msky130_fd_pr__pfet_g5v0d10v5[ibd] @m.xs.xmp2_1.msky130_fd_pr__pfet_g5v0d10v5[ibs]
save @m.xs.xmb3_1.msky130_fd_pr__pfet_g5v0d10v5[ibs] @m.xs.xmb4_1.msky130_fd_pr__pfet_g5v0d10v5[ibs]
save @m.xs.xmn1_1.msky130_fd_pr__nfet_g5v0d10v5[ibd] @m.xs.xmn1_1.msky130_fd_pr__nfet_g5v0d10v5[ibs]
save @m.xs.xmn2_1.msky130_fd_pr__nfet_g5v0d10v5[ibd] @m.xs.xmn2_1.msky130_fd_pr__nfet_g5v0d10v5[ibs]
save @m.xs.xmb1_1.msky130_fd_pr__nfet_g5v0d10v5[ibs] @m.xs.xmb2_1.msky130_fd_pr__nfet_g5v0d10v5[ibs]
tran 10p 350n 0 50p
let i_pw_nw = @dpw[id]
let i_sub_nw = @dnw[id]

* junction currents of one finger a device, forward positive
let i_mp1 = @m.xs.xmp1_1.msky130_fd_pr__pfet_g5v0d10v5[ibd] + @m.xs.xmp1_1.msky130_fd_pr__pfet_g5v0d10v5[ibs]
let i_mp2 = @m.xs.xmp2_1.msky130_fd_pr__pfet_g5v0d10v5[ibd] + @m.xs.xmp2_1.msky130_fd_pr__pfet_g5v0d10v5[ibs]
let i_mb34 = @m.xs.xmb3_1.msky130_fd_pr__pfet_g5v0d10v5[ibs] + @m.xs.xmb4_1.msky130_fd_pr__pfet_g5v0d10v5[ibs]
let i_mn1 = @m.xs.xmn1_1.msky130_fd_pr__nfet_g5v0d10v5[ibd] + @m.xs.xmn1_1.msky130_fd_pr__nfet_g5v0d10v5[ibs]
let i_mn2 = @m.xs.xmn2_1.msky130_fd_pr__nfet_g5v0d10v5[ibd] + @m.xs.xmn2_1.msky130_fd_pr__nfet_g5v0d10v5[ibs]
let i_mb12 = @m.xs.xmb1_1.msky130_fd_pr__nfet_g5v0d10v5[ibs] + @m.xs.xmb2_1.msky130_fd_pr__nfet_g5v0d10v5[ibs]
set wr_singlescale
set wr_vecnames
option numdgt=6
wrdata first_edges.dat v(IN) v(OUT) v(X1) v(X2) v(PW) v(NW) v(PH1) v(PH2) i_pw_nw i_sub_nw
+ i_mp1 i_mp2 i_mb34 i_mn1 i_mn2 i_mb12
.endc
.end
