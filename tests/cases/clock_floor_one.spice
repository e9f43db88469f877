* hand-written pump5v_clock for the floor check: OPEN with one wiring capacitor and one gate
.subckt pump5v_clock CLK EN FIRE RUN PH1 PH2 PN1 PN2 PP1 PP2 VP VDD VSS
C1 OPEN VSS 2f
C2 OUT VSS 5f
XG1 OUT OPEN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5
XG2 OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
.ends pump5v_clock
