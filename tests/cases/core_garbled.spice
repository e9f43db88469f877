* the flat core with a transistor line that lost its model
.subckt pump5v_core VIN VOUT PH1 PH2 PN1 PN2 PP1 PP2 VSS
X0 VIN xs1_gn1 xs1_x1 VIN sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.5
X1 V1 xs1_gp1 xs1_x1 V1 sky130_fd_pr__pfet_g5v0d10v5 ad=0.725 pd=5.29
+ as=0.725 ps=5.29 w=5 l=0.5
X2 xs1_x1 xs1_gp1 V1 V1 sky130_fd_pr__pfet_g5v0d10v5 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X3 xs1_x1 PH1 sky130_fd_pr__cap_mim_m3_1 l=29.85 w=29.85
X4 VIN xs1_gn2 xs1_gn1 VIN sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X5 xs1_gn1 PN1 sky130_fd_pr__cap_mim_m3_1 l=12.1 w=12.1
X6 V1 xs2_gn1 xs2_x1 V1 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.5
X7 V2 xs2_gp1 xs2_x1 V2 sky130_fd_pr__pfet_g5v0d10v5 ad=0.725 pd=5.29
+ as=0.725 ps=5.29 w=5 l=0.5
X8 xs2_x1 xs2_gp1 V2 V2 sky130_fd_pr__pfet_g5v0d10v5 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X9 xs2_x1 PH1 sky130_fd_pr__cap_mim_m3_1 l=29.85 w=29.85
X10 V1 xs2_gn2 xs2_gn1 V1 sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X11 xs2_gn1 PN1 sky130_fd_pr__cap_mim_m3_1 l=12.1 w=12.1
X12 V2 xs3_gn1 xs3_x1 V2 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=0.5
X13 VOUT xs3_gp1 xs3_x1 VOUT sky130_fd_pr__pfet_g5v0d10v5 ad=0.725 pd=5.29
+ as=0.725 ps=5.29 w=5 l=0.5
X14 xs3_x1 xs3_gp1 VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.5
X15 xs3_x1 PH1 sky130_fd_pr__cap_mim_m3_1 l=29.85 w=29.85
X16 V2 xs3_gn2 xs3_gn1 V2 sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X17 xs3_gn1 PN1 sky130_fd_pr__cap_mim_m3_1 l=12.1 w=12.1
Cw0 VIN PH1 4.83e-18
Cw1 xs1_x1 VSS 3.31415e-15
Cw2 V1 xs2_gn1 2.0992e-15
Cw3 VOUT VSS 6.9569e-16
.ends pump5v_core
