* hand-written pump5v_clock for the floor check: every switching net with a wiring capacitor;
* OPEN and HALF carry the most, X0 and Y0 share one capacitor, and a 5 V device sits off them
.subckt pump5v_clock CLK EN FIRE RUN PH1 PH2 PN1 PN2 PP1 PP2 VP VDD VSS
CWX0 X0 VSS 1f
CWX1 X1 VSS 1f
CWX2 X2 VSS 1f
CWX3 X3 VSS 1f
CWX4 X4 VSS 1f
CWX5 X5 VSS 1f
CWY0 Y0 VSS 1f
CWY1 Y1 VSS 1f
CWY2 Y2 VSS 1f
CWY3 Y3 VSS 1f
CWY4 Y4 VSS 1f
CWY5 Y5 VSS 1f
CWN1 N1 VSS 1f
CWN2 N2 VSS 1f
CWN3 N3 VSS 1f
CWN4 N4 VSS 1f
CWN5 N5 VSS 1f
CWOPEN OPEN VSS 30f
CWHALF HALF VSS 20f
CWOPEN OPEN VSS 1f
CWHALF HALF VSS 1f
CWPR PR VSS 1f
CWPF PF VSS 1f
CWY2S Y2S VSS 1f
CWY3S Y3S VSS 1f
CWPB PB VSS 1f
CWP P VSS 1f
CXY X0 Y0 0.5f
XRD1R X0 N1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=26
XBP2N P PB VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
XBP2P P PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84
+ l=0.15
XLN1D PN1 D1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5
.ends pump5v_clock
