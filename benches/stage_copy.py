"""Bench copy of the stage netlist, with probe ports and drain/source junctions."""

import re

SUBCKT = "pump5v_stage"
PROBE_PORTS = ("X1", "X2", "PW", "NW")

# Diffusion length of one unshared finger end, as in the kit's schematic symbols
DIFFUSION_UM = 0.29


def junction_terms(width):
    area = width * DIFFUSION_UM
    perimeter = 2 * (width + DIFFUSION_UM)
    return f" ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def stage_copy(text, junctions=True, selector_width=None, selector_length=None):
    if not re.search(rf"(?m)^\.subckt {SUBCKT} ", text):
        raise ValueError(f"no .subckt {SUBCKT} in the netlist")
    lines = []
    for line in text.splitlines():
        if line.startswith(f".subckt {SUBCKT} "):
            line = line + " " + " ".join(PROBE_PORTS)
        device = re.match(r"^(XM\S+) .* w=(\S+) l=(\S+)$", line)
        if line.startswith("XM") and not device:
            raise ValueError(f"transistor line without trailing w= l=: {line}")
        if device and device.group(1).startswith("XMB"):
            if selector_width is not None:
                line = re.sub(r" w=\S+", f" w={selector_width:g}", line)
            if selector_length is not None:
                line = re.sub(r" l=\S+", f" l={selector_length:g}", line)
        if device and junctions:
            width = float(re.search(r" w=(\S+)", line).group(1))
            line += junction_terms(width)
        lines.append(line)
    return "\n".join(lines) + "\n"
