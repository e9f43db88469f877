* pump5v_core of two stages with one wiring capacitor of each kind, values unequal so a part counted twice or in the wrong place shows
.subckt pump5v_core VIN VOUT PH1 PH2 PN1 PN2 PP1 PP2 VSS
X0 xs1_x1 PH1 sky130_fd_pr__cap_mim_m3_1 l=29.85 w=29.85
X1 xs1_x2 PH2 sky130_fd_pr__cap_mim_m3_1 l=29.85 w=29.85
X2 xs2_x1 PH1 sky130_fd_pr__cap_mim_m3_1 l=29.85 w=29.85
X3 xs2_x2 PH2 sky130_fd_pr__cap_mim_m3_1 l=29.85 w=29.85
* pump phase to pump phase
C0 PH1 PH2 1f
* pump phase to the other branch's pump nodes, the phase first and last
C1 PH1 xs1_x2 2f
C2 xs2_x1 PH2 3e-15
* pump phase to fixed nets, one sorting ahead of the phase
C3 PH1 a_10_20# 5f
C4 PH2 VSS 7f
* pump node wiring, the node first and last in name order
C5 xs1_x1 VSS 11f
C6 xs2_x2 xs2_gp1 13f
* same branch, part of the flying capacitor
C7 PH1 xs1_x1 17f
* pump node to pump node
C8 xs1_x1 xs2_x2 19f
.ends pump5v_core
