"""Devices of a SPICE deck and its subcircuits, with node names as ngspice gives them."""

import math
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "src"))
from aleps.netlist import (MIM, NFET, NFET_LV, NFET_LVT, PFET, PFET_LV, PFET_LVT,  # noqa: E402
                           RES_XHIGH)
from aleps.spice import logical_lines, subckts  # noqa: E402, F401

FETS = {NFET, PFET, NFET_LV, PFET_LV, NFET_LVT, PFET_LVT}
MIMS = {MIM}
RESISTORS = {RES_XHIGH}


@dataclass(frozen=True)
class Mos:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str


def instance_words(words):
    """Nets and model of an X line: the last word before the parameters is the model."""
    line = " ".join(words)
    plain = list(words[1:])
    while plain and "=" in plain[-1]:
        plain.pop()
    if len(plain) < 2 or any("=" in word for word in plain):
        raise ValueError(f"unreadable instance line: {line}")
    return [net.lower() for net in plain[:-1]], plain[-1].lower()


def device_records(lines, cells, net, prefix="", top=False, within=()):
    """Devices of body lines with deck node names; instances of cells are expanded.

    net maps a net of these lines to its deck node. Kit transistors and MIMs become records,
    diodes become ("diode", model, anode, cathode), and C lines inside a cell are wiring.
    At the top level the sources, resistors and capacitors of the deck are passed over.
    """
    devices = []
    for words in lines:
        line = " ".join(words)
        name = prefix + words[0].lower()
        letter = words[0][0].upper()
        if letter == "X":
            nets, model = instance_words(words)
            if model in cells:
                devices += expand(cells, model, [net(node) for node in nets], name, within, line)
            elif model in FETS:
                if len(nets) != 4:
                    raise ValueError(f"a transistor needs four nets: {line}")
                devices.append(Mos(name, model, *(net(node) for node in nets)))
            elif model in MIMS:
                if len(nets) != 2:
                    raise ValueError(f"a MIM needs two nets: {line}")
                devices.append(("mim", name, net(nets[0]), net(nets[1])))
            elif model in RESISTORS:
                if len(nets) != 3:
                    raise ValueError(f"a poly resistor needs three nets: {line}")
                devices.append(("res", name, net(nets[0]), net(nets[1])))
            else:
                raise ValueError(f"no .subckt and no kit model {model}: {line}")
        elif letter == "D":
            if len(words) < 4 or "=" in "".join(words[1:4]):
                raise ValueError(f"unreadable diode line: {line}")
            devices.append(("diode", words[3].lower(), net(words[1].lower()),
                            net(words[2].lower())))
        elif letter == "C" and len(words) == 4 and not top:
            _value(words[3], line)
        elif top and letter in "VBRC":
            continue
        else:
            raise ValueError(f"unknown line: {line}")
    return devices


def _value(word, line):
    try:
        value = float(word)
    except ValueError:
        raise ValueError(f"unreadable value in: {line}") from None
    if not math.isfinite(value):
        raise ValueError(f"unreadable value in: {line}")


def expand(cells, model, nodes, name, within=(), line=""):
    """Devices of an instance name of a cell with its ports on nodes, nets named as in ngspice."""
    if model not in cells:
        raise ValueError(f"no .subckt {model}")
    if model in within:
        raise ValueError(f"{model} instantiates itself: {line or name}")
    cell = cells[model]
    if len(nodes) != len(cell["ports"]):
        raise ValueError(f"{len(nodes)} nets for the {len(cell['ports'])} ports of {model}: "
                         f"{line or name}")
    ports = dict(zip(cell["ports"], nodes))

    def net(node):
        if node in ports:
            return ports[node]
        return "0" if node == "0" else f"{name}.{node}"
    return device_records(cell["lines"], cells, net, name + ".", within=within + (model,))


def deck_devices(deck_lines, cells):
    """Devices of the whole deck, through every cell it instantiates."""
    words = [line.split() for line in logical_lines("\n".join(deck_lines))]
    return device_records(words, cells, str.lower, top=True)
