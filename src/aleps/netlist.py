"""SPICE writers for the pump cells."""

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
MIM = "sky130_fd_pr__cap_mim_m3_1"

STAGE_PORTS = ("IN", "OUT", "PH1", "PH2", "VSS")


def _fet(name, model, drain, gate, source, body, finger, length, fingers):
    # One instance a finger, as the layout extracts
    return [
        f"X{name}_{index} {drain} {gate} {source} {body} {model} w={finger:g} l={length:g}"
        for index in range(1, fingers + 1)
    ]


def stage_subckt(stage, name="pump5v_stage"):
    """The stage as a .subckt: two cross-coupled branches, bulk selection and two MIMs."""
    nf, pf = stage.nmos_fingers, stage.pmos_fingers
    nw, pw = stage.finger_width("nmos"), stage.finger_width("pmos")
    sw, sl = stage.selector_width, stage.selector_length
    side = f"{stage.mim_side_um:g}"

    lines = [f".subckt {name} {' '.join(STAGE_PORTS)}"]

    lines.append("* input pair in the isolated p-well")
    lines += _fet("MN1", NFET, "X1", "X2", "IN", "PW", nw, stage.nmos_length, nf)
    lines += _fet("MN2", NFET, "X2", "X1", "IN", "PW", nw, stage.nmos_length, nf)

    lines.append("* output pair in the n-well")
    lines += _fet("MP1", PFET, "X1", "X2", "OUT", "NW", pw, stage.pmos_length, pf)
    lines += _fet("MP2", PFET, "X2", "X1", "OUT", "NW", pw, stage.pmos_length, pf)

    lines.append("* bulk selection: p-well to the lower, n-well to the higher pump node")
    lines += _fet("MB1", NFET, "PW", "X2", "X1", "PW", sw, sl, 1)
    lines += _fet("MB2", NFET, "PW", "X1", "X2", "PW", sw, sl, 1)
    lines += _fet("MB3", PFET, "NW", "X2", "X1", "NW", sw, sl, 1)
    lines += _fet("MB4", PFET, "NW", "X1", "X2", "NW", sw, sl, 1)

    lines.append("* flying capacitors, top plate on the pump node")
    lines.append(f"XCF1 X1 PH1 {MIM} w={side} l={side}")
    lines.append(f"XCF2 X2 PH2 {MIM} w={side} l={side}")

    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def stage_netlist(stage, name="pump5v_stage"):
    return f"* {name}, written by aleps netlist\n" + stage_subckt(stage, name)
