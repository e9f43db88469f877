"""pump5v_clock: the slot logic, delay elements, phase drivers and recycling switches.

CLK is delayed twice by the edge delay. The slot registers are clocked by a short pulse at
each edge of the first delayed copy, so a pump edge follows each CLK edge by about one
delay, and the gate windows are closed from each CLK edge to the second delayed copy.
EN is synchronised on the second copy, so the phases start and stop at a CLK rising edge.
"""

from dataclasses import dataclass

from aleps.netlist import NFET, NFET_LV, NFET_LVT, PFET, PFET_LV, PFET_LVT

CELL = "pump5v_clock"
PORTS = ("CLK", "EN", "FIRE", "RUN", "PH1", "PH2", "PN1", "PN2", "PP1", "PP2", "VP", "VDD", "VSS")
PHASES = ("PH1", "PH2", "PN1", "PN2", "PP1", "PP2")

# Logic of 1.8 V devices (W, L in um)
LOGIC = (0.42, 0.84, 0.15)
BUFFER = (1.0, 2.0, 0.15)

# Delay elements: inverters of long channels, loaded by the next one and by a MOS capacitor
DELAY = (0.42, 0.84, 0.65)
DELAY_STAGES = 4
DELAY_LOAD = (1.0, 1.0)
SHARE_DELAY = (0.42, 0.84, 0.5)
SHARE_STAGES = 2
PULSE_DELAY = (0.42, 0.84, 0.5)
PULSE_STAGES = 4
# EN low for longer than this chain's delay clears the registers, which also sets them at power-up
IDLE_DELAY = (0.42, 0.84, 4.0)
IDLE_STAGES = 6
IDLE_LOAD = (4.0, 4.0)
# bits of the counter that holds VIN on the rail after the run request falls
HOLD_BITS = 8

# Drivers: pre-drivers of 1.8 V devices; the gate phases' last stage of 5 V devices, whose
# outputs the gate capacitors kick past the rails
PRE_DRIVER = (1.0, 2.0, 0.15)
GATE_NMOS = (3.0, 2, 0.5)       # finger width, fingers, length
GATE_PMOS = (6.0, 2, 0.5)
SHARE_GATE = (4.0, 8.0, 0.5)
SHARE_PUMP = (4.0, 8.0, 0.15)


@dataclass(frozen=True)
class Fet:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width: float
    length: float

    @property
    def kind(self):
        return "p" if "pfet" in self.model else "n"

    def line(self):
        return (f"X{self.name} {self.drain} {self.gate} {self.source} {self.body} {self.model} "
                f"w={self.width:g} l={self.length:g}")


class Builder:
    """Flat transistor list of the cell, gate by gate."""

    def __init__(self):
        self.fets = []
        self.comments = []

    def fet(self, name, model, drain, gate, source, body, width, length, fingers=1):
        for index in range(1, fingers + 1):
            label = name if fingers == 1 else f"{name}_{index}"
            self.fets.append(Fet(label, model, drain, gate, source, body, width, length))

    def nmos(self, name, drain, gate, source, width, length, fingers=1):
        self.fet(name, NFET_LV, drain, gate, source, "VSS", width, length, fingers)

    def pmos(self, name, drain, gate, source, width, length, fingers=1):
        self.fet(name, PFET_LV, drain, gate, source, "VDD", width, length, fingers)

    def inverter(self, name, a, y, size=LOGIC):
        wn, wp, length = size
        self.pmos(f"{name}P", y, a, "VDD", wp, length)
        self.nmos(f"{name}N", y, a, "VSS", wn, length)

    def nand(self, name, inputs, y, size=LOGIC):
        wn, wp, length = size
        stack = len(inputs)
        node = "VSS"
        for index, a in enumerate(inputs, 1):
            self.pmos(f"{name}P{index}", y, a, "VDD", wp, length)
            upper = y if index == stack else f"{name}_S{index}"
            self.nmos(f"{name}N{index}", upper, a, node, wn * stack, length)
            node = upper

    def nor(self, name, inputs, y, size=LOGIC):
        wn, wp, length = size
        stack = len(inputs)
        node = "VDD"
        for index, a in enumerate(inputs, 1):
            self.nmos(f"{name}N{index}", y, a, "VSS", wn, length)
            lower = y if index == stack else f"{name}_S{index}"
            self.pmos(f"{name}P{index}", lower, a, node, wp * stack, length)
            node = lower

    def xor(self, name, a, b, y, size=LOGIC):
        """y = a xor b as a complex gate on both polarities of its inputs."""
        wn, wp, length = size
        ab, bb = f"{name}_AB", f"{name}_BB"
        self.inverter(f"{name}IA", a, ab, size)
        self.inverter(f"{name}IB", b, bb, size)
        # pull-up conducts for (a, not b) and (not a, b), pull-down for equal inputs
        self.pmos(f"{name}P1", f"{name}_U1", a, "VDD", 2 * wp, length)
        self.pmos(f"{name}P2", y, bb, f"{name}_U1", 2 * wp, length)
        self.pmos(f"{name}P3", f"{name}_U2", ab, "VDD", 2 * wp, length)
        self.pmos(f"{name}P4", y, b, f"{name}_U2", 2 * wp, length)
        self.nmos(f"{name}N1", y, a, f"{name}_D1", 2 * wn, length)
        self.nmos(f"{name}N2", f"{name}_D1", b, "VSS", 2 * wn, length)
        self.nmos(f"{name}N3", y, ab, f"{name}_D2", 2 * wn, length)
        self.nmos(f"{name}N4", f"{name}_D2", bb, "VSS", 2 * wn, length)

    def switch(self, name, a, y, on_n, on_p, size=LOGIC):
        """Transmission gate of 1.8 V devices, on while on_n is high and on_p low."""
        wn, wp, length = size
        self.nmos(f"{name}N", y, on_n, a, wn, length)
        self.pmos(f"{name}P", y, on_p, a, wp, length)

    def flop(self, name, d, q, clock, clock_bar, clear=None):
        """Static master-slave register, taking d at the rising edge of clock; clear holds q low."""
        master, held, slave, back = (f"{name}_M", f"{name}_MB", f"{name}_S", f"{name}_SB")
        self.switch(f"{name}T1", d, master, clock_bar, clock)
        self.inverter(f"{name}I1", master, held)
        self.inverter(f"{name}I2", held, f"{name}_MF")
        self.switch(f"{name}T2", f"{name}_MF", master, clock, clock_bar)
        self.switch(f"{name}T3", held, slave, clock, clock_bar)
        if clear is None:
            self.inverter(f"{name}I3", slave, q)
        else:
            self.nor(f"{name}I3", (slave, clear), q)
        self.inverter(f"{name}I4", q, back)
        self.switch(f"{name}T4", back, slave, clock_bar, clock)

    def chain(self, name, a, y, size, stages, load=None):
        """Inverters in series; y is the last output, and odd stages invert."""
        node = a
        for index in range(1, stages + 1):
            out = y if index == stages else f"{name}_{index}"
            self.inverter(f"{name}I{index}", node, out, size)
            if load:
                width, length = load
                self.nmos(f"{name}C{index}", "VSS", out, "VSS", width, length)
            node = out


def _tristate(cell, name, data, share, share_bar, out, pull_up, pull_down, follower=None):
    """Inverting last stage behind a NAND and a NOR, with both devices off while share is high.

    pull_up and pull_down are (model, body, finger width, fingers, length) of the last stage.
    """
    up, down = f"{name}_PG", f"{name}_NG"
    cell.nand(f"{name}A", (data, share_bar), up, PRE_DRIVER)
    cell.nor(f"{name}O", (data, share), down, PRE_DRIVER)
    model, body, width, fingers, length = pull_up
    supply = "VP" if body == "VP" else "VDD"
    cell.fet(f"{name}U", model, out, up, supply, body, width, length, fingers)
    model, body, width, fingers, length = pull_down
    cell.fet(f"{name}D", model, out, down, "VSS", body, width, length, fingers)
    if follower:
        # an NMOS follower on the true phase pulls up while VP is too low for the PMOS
        high = f"{name}_H"
        cell.inverter(f"{name}H", up, high, PRE_DRIVER)
        width, fingers, length = follower
        cell.fet(f"{name}F", NFET_LVT, "VP", high, out, "VSS", width, length, fingers)


def clock_builder(point):
    drive = point.drive
    if drive is None:
        raise ValueError("the point has no [drive] table for the clock cell")
    cell = Builder()

    # clock buffer and its two delayed copies
    cell.inverter("BC1", "CLK", "C0B", BUFFER)
    cell.inverter("BC2", "C0B", "C0", BUFFER)
    cell.chain("DA", "C0", "C1", DELAY, DELAY_STAGES, DELAY_LOAD)
    cell.chain("DB", "C1", "C2", DELAY, DELAY_STAGES, DELAY_LOAD)
    cell.inverter("BC3", "C2", "C2B")

    # slot clock: a pulse at each edge of C1
    cell.chain("DP", "C1", "C1D", PULSE_DELAY, PULSE_STAGES)
    cell.xor("XT", "C1", "C1D", "TK", BUFFER)
    cell.inverter("BT", "TK", "TKB", BUFFER)

    # EN synchronised on C2: taken at the rising edge, passed on at the falling edge
    cell.chain("DI", "EN", "ENL", IDLE_DELAY, IDLE_STAGES, IDLE_LOAD)
    cell.nor("GI", ("EN", "ENL"), "IDLE")
    cell.flop("FS1", "EN", "S1", "C2", "C2B")
    cell.flop("FS2", "S1", "RQ", "C2B", "C2", clear="IDLE")
    cell.inverter("BR1", "RQ", "RQB")

    # Header hold: a ripple counter of C2 periods, cleared while the run request is high, that
    # counts down from zero through 255 and stops at 55, so RUN stays high for 201 periods
    cell.nor("GH", ("C2B", "DONE", "RQ"), "H0R")
    cell.inverter("GHA", "H0R", "H0B", BUFFER)
    cell.inverter("GHB", "H0B", "H0", BUFFER)
    # Each bit is clocked by buffered copies of the bit before, and takes its own complement
    # through two more inverters, so that a slow or skewed clock edge cannot let a bit toggle
    # twice; without them the count skipped at ff_high_cold.
    clock, clock_bar = "H0", "H0B"
    for bit in range(HOLD_BITS):
        if bit:
            cell.inverter(f"BH{bit}A", f"Q{bit - 1}", f"K{bit}B", BUFFER)
            cell.inverter(f"BH{bit}B", f"K{bit}B", f"K{bit}", BUFFER)
            clock, clock_bar = f"K{bit}", f"K{bit}B"
        cell.chain(f"DH{bit}", f"FH{bit}_SB", f"T{bit}", LOGIC, 2)
        cell.flop(f"FH{bit}", f"T{bit}", f"Q{bit}", clock, clock_bar, clear="RQ")
    # Done at 55 (00110111). A count through zero ripples through 1, 3, 7 and so on up to 255,
    # and no such value matches, so DONE cannot glitch there.
    cell.nor("GDA", ("Q7", "Q6", "Q3"), "DA")
    cell.nor("GDB", ("FH5_SB", "FH4_SB"), "DB")
    cell.nand("GDC", ("DA", "DB"), "DONEB")
    cell.inverter("GDD", "DONEB", "DONE")
    cell.nand("GR", ("RQB", "DONE"), "RUNI")
    cell.inverter("BR2", "RUNI", "RUNB")
    cell.inverter("BR3", "RUNB", "RUN", BUFFER)

    # slot registers: fire, and the pump phase that fires in turn
    cell.nand("GF", ("RQ", "FIRE"), "FIB")
    cell.inverter("GFI", "FIB", "FI")
    cell.xor("XN", "P1", "FI", "NX")
    cell.nand("G1", ("RQ", "NX"), "D1B")
    cell.inverter("G1I", "D1B", "D1")
    cell.nor("G2", ("RQB", "NX"), "D2")
    cell.flop("FF", "FI", "F", "TK", "TKB", clear="IDLE")
    cell.flop("FP1", "D1", "P1", "TK", "TKB", clear="IDLE")
    cell.flop("FP2", "D2", "P2", "TK", "TKB", clear="IDLE")

    # gate windows: closed from each CLK edge until C2 follows it
    cell.xor("XW", "C0", "C2", "WB")
    cell.nor("GA", ("WB", "FB", "P1B"), "A1")
    cell.nor("GB", ("WB", "FB", "P2B"), "A2")
    cell.inverter("BF", "F", "FB")
    cell.inverter("BP1", "P1", "P1B")
    cell.inverter("BP2", "P2", "P2B")

    # sharing: each pair is shorted while its level and its delayed copy differ
    for pair, level in (("SP", "P1"), ("SA", "A1"), ("SB", "A2")):
        cell.chain(f"D{pair}", level, f"{level}D", SHARE_DELAY, SHARE_STAGES)
        cell.xor(f"X{pair}", level, f"{level}D", pair, BUFFER)
        cell.inverter(f"B{pair}", pair, f"{pair}B", BUFFER)
    cell.chain("DSQ", "P2", "P2D", SHARE_DELAY, SHARE_STAGES)
    cell.inverter("BA1", "A1D", "A1DB")
    cell.inverter("BA2", "A2D", "A2DB")

    # pump phase drivers on VP
    half_p = drive.pump_driver_pmos / 2
    half_n = drive.pump_driver_nmos / 2
    pump_up = (PFET_LVT, "VP", half_p, 2, 0.35)
    pump_down = (NFET_LV, "VSS", drive.pump_driver_nmos, 1, 0.15)
    for phase, data in (("PH1", "P1D"), ("PH2", "P2D")):
        _tristate(cell, f"W{phase}", data, "SP", "SPB", phase, pump_up, pump_down,
                  follower=(half_n, 2, 0.15))

    # gate phase drivers on VDD; PN follows its window, PP is its complement
    gate_up = (PFET, "VDD", GATE_PMOS[0], GATE_PMOS[1], GATE_PMOS[2])
    gate_down = (NFET, "VSS", GATE_NMOS[0], GATE_NMOS[1], GATE_NMOS[2])
    for phase, data, share in (("PN2", "A1D", "SA"), ("PP1", "A1DB", "SA"),
                               ("PN1", "A2D", "SB"), ("PP2", "A2DB", "SB")):
        _tristate(cell, f"W{phase}", data, share, f"{share}B", phase, gate_up, gate_down)

    # recycling switches; the gate pairs swing past the rails, so theirs are of 5 V devices
    wn, wp, length = SHARE_PUMP
    cell.nmos("RPN", "PH1", "SP", "PH2", wn, length)
    cell.pmos("RPP", "PH1", "SPB", "PH2", wp, length)
    wn, wp, length = SHARE_GATE
    for name, first, second, share in (("RA", "PP1", "PN2", "SA"), ("RB", "PP2", "PN1", "SB")):
        cell.fet(f"{name}N", NFET, first, share, second, "VSS", wn, length)
        cell.fet(f"{name}P", PFET, first, f"{share}B", second, "VDD", wp, length)
    return cell


def clock_devices(point):
    return clock_builder(point).fets


def clock_subckt(point, name=CELL):
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    lines += [fet.line() for fet in clock_devices(point)]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def clock_netlist(point, name=CELL):
    return f"* {name}, written by aleps netlist\n" + clock_subckt(point, name)
