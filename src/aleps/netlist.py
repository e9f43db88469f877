"""SPICE writers for the pump cells."""

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
NFET_LV = "sky130_fd_pr__nfet_01v8"
PFET_LV = "sky130_fd_pr__pfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"
RES_XHIGH = "sky130_fd_pr__res_xhigh_po_0p35"

STAGE_PORTS = ("IN", "OUT", "PH1", "PH2", "VSS")
FOUR_PHASE_PORTS = ("IN", "OUT", "PH1", "PH2", "PN1", "PN2", "PP1", "PP2", "VSS")
HEADER_PORTS = ("VP", "VIN", "EN", "VDD", "VSS")
CORE_TERMINALS = ("VIN", "VOUT")


def stage_ports(stage):
    return FOUR_PHASE_PORTS if stage.topology == "four_phase" else STAGE_PORTS


def well_nets(stage):
    """Nets of the isolated p-well and the n-well (with the deep n-well) of a stage."""
    if stage.topology == "four_phase" and not stage.has_selectors:
        return "IN", "OUT"
    return "PW", "NW"


def _fet(name, model, drain, gate, source, body, finger, length, fingers):
    # One instance a finger, as the layout extracts
    return [
        f"X{name}_{index} {drain} {gate} {source} {body} {model} w={finger:g} l={length:g}"
        for index in range(1, fingers + 1)
    ]


def _mim(name, top, bottom, side):
    return f"X{name} {top} {bottom} {MIM} w={side:g} l={side:g}"


def flying_names(stage, branch):
    """Instance names of the MIMs of flying capacitor CF1 or CF2, from the channel out."""
    count = stage.flying_mims[0]
    if count == 1:
        return [f"CF{branch}"]
    return [f"CF{branch}_{index}" for index in range(1, count + 1)]


def _flying(stage):
    # One instance a MIM, as the layout extracts
    lines = ["* flying capacitors, top plate on the pump node"]
    for branch in (1, 2):
        for name in flying_names(stage, branch):
            lines.append(_mim(name, f"X{branch}", f"PH{branch}", stage.mim_side_um))
    return lines


def _selectors(stage, pwell, nwell):
    sw, sl = stage.selector_width, stage.selector_length
    lines = ["* bulk selection: p-well to the lower, n-well to the higher pump node"]
    lines += _fet("MB1", NFET, pwell, "X2", "X1", pwell, sw, sl, 1)
    lines += _fet("MB2", NFET, pwell, "X1", "X2", pwell, sw, sl, 1)
    lines += _fet("MB3", PFET, nwell, "X2", "X1", nwell, sw, sl, 1)
    lines += _fet("MB4", PFET, nwell, "X1", "X2", nwell, sw, sl, 1)
    return lines


def _cross_coupled(stage):
    nf, pf = stage.nmos_fingers, stage.pmos_fingers
    nw, pw = stage.finger_width("nmos"), stage.finger_width("pmos")

    lines = ["* input pair in the isolated p-well"]
    lines += _fet("MN1", NFET, "X1", "X2", "IN", "PW", nw, stage.nmos_length, nf)
    lines += _fet("MN2", NFET, "X2", "X1", "IN", "PW", nw, stage.nmos_length, nf)

    lines.append("* output pair in the n-well")
    lines += _fet("MP1", PFET, "X1", "X2", "OUT", "NW", pw, stage.pmos_length, pf)
    lines += _fet("MP2", PFET, "X2", "X1", "OUT", "NW", pw, stage.pmos_length, pf)

    lines += _selectors(stage, "PW", "NW")

    lines += _flying(stage)
    return lines


def _four_phase(stage):
    nf, pf = stage.nmos_fingers, stage.pmos_fingers
    nw, pw = stage.finger_width("nmos"), stage.finger_width("pmos")
    cw, cl = stage.clamp_width, stage.clamp_length
    pwell, nwell = well_nets(stage)

    lines = ["* input switches, gated by their own boosted nodes"]
    lines += _fet("MN1", NFET, "X1", "GN1", "IN", pwell, nw, stage.nmos_length, nf)
    lines += _fet("MN2", NFET, "X2", "GN2", "IN", pwell, nw, stage.nmos_length, nf)

    lines.append("* output switches")
    lines += _fet("MP1", PFET, "X1", "GP1", "OUT", nwell, pw, stage.pmos_length, pf)
    lines += _fet("MP2", PFET, "X2", "GP2", "OUT", nwell, pw, stage.pmos_length, pf)

    lines.append("* gate clamps: each gate node rests at its terminal while the other branch is on")
    lines += _fet("MCN1", NFET, "GN1", "GN2", "IN", pwell, cw, cl, 1)
    lines += _fet("MCN2", NFET, "GN2", "GN1", "IN", pwell, cw, cl, 1)
    lines += _fet("MCP1", PFET, "GP1", "GP2", "OUT", nwell, cw, cl, 1)
    lines += _fet("MCP2", PFET, "GP2", "GP1", "OUT", nwell, cw, cl, 1)

    if stage.has_selectors:
        lines += _selectors(stage, pwell, nwell)

    lines += _flying(stage)

    lines.append("* gate capacitors, top plate on the gate node")
    lines.append(_mim("CN1", "GN1", "PN1", stage.gate_mim_side_um("n")))
    lines.append(_mim("CN2", "GN2", "PN2", stage.gate_mim_side_um("n")))
    lines.append(_mim("CP1", "GP1", "PP1", stage.gate_mim_side_um("p")))
    lines.append(_mim("CP2", "GP2", "PP2", stage.gate_mim_side_um("p")))
    return lines


def stage_subckt(stage, name="pump5v_stage"):
    """The stage as a .subckt in its topology."""
    body = _four_phase(stage) if stage.topology == "four_phase" else _cross_coupled(stage)
    lines = [f".subckt {name} {' '.join(stage_ports(stage))}"] + body + [f".ends {name}"]
    return "\n".join(lines) + "\n"


def stage_netlist(stage, name="pump5v_stage"):
    return f"* {name}, written by aleps netlist\n" + stage_subckt(stage, name)


def header_subckt(header, name="pump5v_header"):
    """EN-gated transmission gate from the soft-start rail VP to the stage 1 input."""
    length = header.length
    lines = [f".subckt {name} {' '.join(HEADER_PORTS)}"]

    lines.append("* enable inverter")
    lines += _fet("MI1", PFET_LV, "ENB", "EN", "VDD", "VDD", header.inverter_width, length, 1)
    lines += _fet("MI2", NFET_LV, "ENB", "EN", "VSS", "VSS", header.inverter_width / 2, length, 1)

    lines.append("* transmission gate, low threshold so that it conducts over the whole ramp")
    lines += _fet("MT1", NFET_LVT, "VIN", "EN", "VP", "VSS", header.switch_nmos_width, length, 1)
    lines += _fet("MT2", PFET_LVT, "VIN", "ENB", "VP", "VDD", header.switch_pmos_width, length, 1)

    lines.append("* idle pull-down")
    lines += _fet("MD1", NFET_LV, "VIN", "ENB", "VSS", "VSS", header.pulldown_width, length, 1)

    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def header_netlist(header, name="pump5v_header"):
    return f"* {name}, written by aleps netlist\n" + header_subckt(header, name)


def core_ports(stage):
    return CORE_TERMINALS + stage_ports(stage)[2:]


def stage_output(index, stages):
    """Net between stage index and the next, counted from 1; the last stage drives VOUT."""
    return "VOUT" if index == stages else f"V{index}"


def core_subckt(point, name="pump5v_core", stage_name="pump5v_stage"):
    """N stages in series, every stage on the same phases, one instance each."""
    phases = " ".join(stage_ports(point.stage)[2:])
    lines = [f".subckt {name} {' '.join(core_ports(point.stage))}"]
    node_in = "VIN"
    for index in range(1, point.stages + 1):
        node_out = stage_output(index, point.stages)
        lines.append(f"XS{index} {node_in} {node_out} {phases} {stage_name}")
        node_in = node_out
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def core_netlist(point, name="pump5v_core"):
    return f"* {name}, written by aleps netlist\n" + core_subckt(point, name)
