* pump5v_core of three small stages, hierarchical as aleps netlist writes it
.subckt pump5v_stage IN OUT PH1 PH2 PN1 PN2 PP1 PP2 VSS
XMN1_1 X1 GN1 IN IN sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5
XMP1_1 X1 GP1 OUT OUT sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
XMP1_2 X1 GP1 OUT OUT sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5
XMCN1_1 GN1 GN2 IN IN sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
XCF1 X1 PH1 sky130_fd_pr__cap_mim_m3_1 w=29.85 l=29.85
XCN1 GN1 PN1 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
.ends pump5v_stage

.subckt pump5v_core VIN VOUT PH1 PH2 PN1 PN2 PP1 PP2 VSS
XS1 VIN V1 PH1 PH2 PN1 PN2 PP1 PP2 VSS pump5v_stage
XS2 V1 V2 PH1 PH2 PN1 PN2 PP1 PP2 VSS pump5v_stage
XS3 V2 VOUT PH1 PH2 PN1 PN2 PP1 PP2 VSS pump5v_stage
.ends pump5v_core
