* the hierarchical core without its stage cell
.subckt pump5v_core VIN VOUT PH1 PH2 PN1 PN2 PP1 PP2 VSS
XS1 VIN V1 PH1 PH2 PN1 PN2 PP1 PP2 VSS pump5v_stage
XS2 V1 V2 PH1 PH2 PN1 PN2 PP1 PP2 VSS pump5v_stage
XS3 V2 VOUT PH1 PH2 PN1 PN2 PP1 PP2 VSS pump5v_stage
.ends pump5v_core
