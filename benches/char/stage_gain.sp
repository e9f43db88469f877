* stage_gain: pump node gain with every switch off and no drain-source bias
.option klu
.lib $COMBINED/sky130.lib.spice ss
.temp -40
.include stage.spice
.param vmid=2.4 split=0.5

* bias: every terminal at vmid, wells reverse-biased by split
VIN IN 0 {vmid}
VOUT OUT 0 {vmid}
VPW PW 0 {vmid-split}
VNW NW 0 {vmid+split}
R1 X1 mid 1G
R2 X2 mid 1G
VMID mid 0 {vmid}

* phases in antiphase, as in pumping
VPH1 PH1 0 0 ac 1
VPH2 PH2 0 0 ac 1 180
XS IN OUT PH1 PH2 0 X1 X2 PW NW pump5v_stage

* flying capacitor alone
VC cf 0 0 ac 1
XC cf 0 sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24

* gate capacitance of 10/0.5 switches, off and on
VGON gon 0 1.3
VGOFF goff 0 0.5
VDOFF doff 0 0.5
XNON 0 gon 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
XNOFF doff goff 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
EPON pon 0 gon 0 -1
EPOFF poff 0 goff 0 -1
EPDOFF pdoff 0 doff 0 -1
XPON 0 pon 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
XPOFF pdoff poff 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5

.control
set num_threads=1
op
let cgg_n_on = @m.xnon.msky130_fd_pr__nfet_g5v0d10v5[cgg]
let cgg_n_off = @m.xnoff.msky130_fd_pr__nfet_g5v0d10v5[cgg]
let cgg_p_on = @m.xpon.msky130_fd_pr__pfet_g5v0d10v5[cgg]
let cgg_p_off = @m.xpoff.msky130_fd_pr__pfet_g5v0d10v5[cgg]
print cgg_n_on cgg_n_off cgg_p_on cgg_p_off
ac lin 1 10meg 10meg
let gain = mag(v(X1))
let cflying = mag(i(VC)) / (2 * pi * 1e7)
print gain cflying
.endc
.end
