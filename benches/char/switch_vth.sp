* switch_vth: Id against Vgs of the 5 V switch devices, W/L = 10/0.5
.option klu
.lib $COMBINED/sky130.lib.spice ss
.temp -40
.param vds_low=0.1 vds_high=1.6 vsb_body=3.0

* gate sweep
Vg g 0 0
Egp gp 0 g 0 -1

* nfet, source at ground
Vdn1 dn1 0 {vds_low}
Vdn2 dn2 0 {vds_high}
XN1 dn1 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5
XN2 dn2 g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5

* nfet with its body below the source
Vdn3 dn3 0 {vds_low}
Vbn3 bn3 0 {-vsb_body}
XN3 dn3 g 0 bn3 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5

* pfet, source at ground, gate and drain negative
Vdp1 dp1 0 {-vds_low}
Vdp2 dp2 0 {-vds_high}
XP1 dp1 gp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5
XP2 dp2 gp 0 0 sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
dc Vg 0 3 0.005
let in_low = -i(Vdn1)
let in_high = -i(Vdn2)
let in_body = -i(Vdn3)
let ip_low = i(Vdp1)
let ip_high = i(Vdp2)
wrdata switch_vth.dat in_low in_high in_body ip_low ip_high
.endc
.end
