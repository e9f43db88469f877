"""Bench copy of the stage netlist, with probe ports, drain/source junctions and well diodes."""

import re

SUBCKT = "pump5v_stage"
PROBE_PORTS = ("X1", "X2", "PW", "NW")

# Diffusion length of one unshared finger end, as in the kit's schematic symbols
DIFFUSION_UM = 0.29

# p-well and deep n-well pocket of the first stage cell, um2 and um
PWELL_AREA, PWELL_PERIMETER = 180, 54
DNWELL_AREA, DNWELL_PERIMETER = 750, 110


def junction_terms(width):
    area = width * DIFFUSION_UM
    perimeter = 2 * (width + DIFFUSION_UM)
    return f" ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def with_junctions(line):
    device = re.match(r"^(X\S+) .* w=(\S+) l=(\S+)$", line)
    if not device:
        raise ValueError(f"transistor line without trailing w= l=: {line}")
    return line + junction_terms(float(device.group(2)))


def junction_copy(text):
    """Every transistor of a netlist with its drain and source junctions."""
    return "\n".join(with_junctions(line) if line.startswith("XM") else line
                     for line in text.splitlines()) + "\n"


def well_diodes(pwell, nwell):
    # the schematic has no p-well to deep n-well or deep n-well to substrate junction
    return [f"DPW {pwell} {nwell} well_pw2dn area={PWELL_AREA} pj={PWELL_PERIMETER}",
            f"DNW VSS {nwell} well_ps2dn area={DNWELL_AREA} pj={DNWELL_PERIMETER}"]


def stage_copy(text, junctions=True, selector_width=None, selector_length=None, probes=True,
               wells=None):
    if not re.search(rf"(?m)^\.subckt {SUBCKT} ", text):
        raise ValueError(f"no .subckt {SUBCKT} in the netlist")
    lines = []
    for line in text.splitlines():
        if line.startswith(f".subckt {SUBCKT} ") and probes:
            line = line + " " + " ".join(PROBE_PORTS)
        if line == f".ends {SUBCKT}" and wells is not None:
            lines += well_diodes(*wells)
        device = re.match(r"^(XM\S+) .* w=(\S+) l=(\S+)$", line)
        if line.startswith("XM") and not device:
            raise ValueError(f"transistor line without trailing w= l=: {line}")
        if device and device.group(1).startswith("XMB"):
            if selector_width is not None:
                line = re.sub(r" w=\S+", f" w={selector_width:g}", line)
            if selector_length is not None:
                line = re.sub(r" l=\S+", f" l={selector_length:g}", line)
        if device and junctions:
            line = with_junctions(line)
        lines.append(line)
    return "\n".join(lines) + "\n"
