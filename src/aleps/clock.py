"""pump5v_clock: slot registers on one pulse, a tapped RC delay line, drivers and recycling."""

from dataclasses import dataclass

from aleps.netlist import NFET, NFET_LV, NFET_LVT, PFET, PFET_LV, PFET_LVT, RES_XHIGH

CELL = "pump5v_clock"
PORTS = ("CLK", "EN", "FIRE", "RUN", "PH1", "PH2", "PN1", "PN2", "PP1", "PP2", "VP", "VDD", "VSS")
PHASES = ("PH1", "PH2", "PN1", "PN2", "PP1", "PP2")

# Gate sizes as (NMOS width, PMOS width, length) in um
X1 = (0.42, 0.84, 0.15)
X2 = (0.84, 1.68, 0.15)
X3 = (1.26, 2.52, 0.15)
X4 = (1.68, 3.36, 0.15)
X6 = (2.52, 5.04, 0.15)
# The delay line's receivers have a longer NMOS, which keeps the crowbar current of their slow
# inputs small and their threshold near mid-rail; a long PMOS would pull it to 0.75 V, and an
# NMOS of 1 um made the line 2.5 times slower at ss_low_cold than at tt.
# (NMOS width, PMOS width, NMOS length, PMOS length)
RECEIVER = (0.42, 0.42, 0.5, 0.15)
# off devices whose drains clamp the delay line's RC nodes, (width, length)
CLAMP = (0.42, 0.5)

# Delay line: each stage is a resistor of high-resistance poly into a receiver and a buffer.
# Taps after a CLK edge: gate drivers back at 1, pump share at 2, pump drivers at 3, gate
# share at 4 and gate drivers at 5. Lengths in um, for the extracted cell: its wiring about
# doubles the capacitance of the RC nodes, so the schematic's delays are about half as long.
DELAY_LENGTHS = (16.0, 44.0, 18.0, 36.0, 12.0)

# Timers: the idle clear after a long EN low, and the header hold after the run request falls
IDLE_LENGTH = 65.0
IDLE_CAP = (10.0, 12.0)
HOLD_LENGTH = 80.0
HOLD_CAP = (8.0, 12.0)

# Last stages; the gate capacitors kick the gate phase outputs past the rails, so those are
# of 5 V devices (Design review, S6)
GATE_NMOS = (3.0, 2, 0.5)       # finger width, fingers, length
GATE_PMOS = (6.0, 2, 0.5)
SHARE_GATE = (4.0, 8.0, 0.5)
SHARE_PUMP = (4.0, 8.0, 0.15)
PUMP_PMOS = (6.0, 2, 0.35)
PUMP_FOLLOWER = (3.0, 2, 0.15)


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


@dataclass(frozen=True)
class Resistor:
    name: str
    first: str
    second: str
    body: str
    length: float
    model: str = RES_XHIGH

    def line(self):
        return f"X{self.name} {self.first} {self.second} {self.body} {self.model} l={self.length:g}"


@dataclass(frozen=True)
class Instance:
    """One leaf cell of the layout: its kind, sizes, nets by port and its devices."""
    name: str
    kind: str
    size: tuple
    nets: dict
    devices: tuple


class Builder:
    """Leaf instances of the cell; the netlist is their devices, flat."""

    def __init__(self):
        self.instances = []
        self._devices = []

    def _leaf(self, name, kind, size, nets, build):
        self._devices = []
        build()
        self.instances.append(Instance(name, kind, size, dict(nets), tuple(self._devices)))

    @property
    def devices(self):
        return [device for instance in self.instances for device in instance.devices]

    # devices

    def _fet(self, name, model, drain, gate, source, body, width, length, fingers=1):
        for index in range(1, fingers + 1):
            label = name if fingers == 1 else f"{name}_{index}"
            self._devices.append(Fet(label, model, drain, gate, source, body, width, length))

    def _n(self, name, drain, gate, source, width, length):
        self._fet(name, NFET_LV, drain, gate, source, "VSS", width, length)

    def _p(self, name, drain, gate, source, width, length):
        self._fet(name, PFET_LV, drain, gate, source, "VDD", width, length)

    # logic leaves

    def inverter(self, name, a, y, size=X1):
        wn, wp, length_n, length_p = size if len(size) == 4 else size + size[2:]

        def build():
            self._p(f"{name}P", y, a, "VDD", wp, length_p)
            self._n(f"{name}N", y, a, "VSS", wn, length_n)
        self._leaf(name, "inv", size, {"A": a, "Y": y}, build)

    def nand(self, name, a, b, y, size=X1):
        wn, wp, length = size

        def build():
            self._p(f"{name}PA", y, a, "VDD", wp, length)
            self._p(f"{name}PB", y, b, "VDD", wp, length)
            self._n(f"{name}NA", y, a, f"{name}_S", 2 * wn, length)
            self._n(f"{name}NB", f"{name}_S", b, "VSS", 2 * wn, length)
        self._leaf(name, "nand2", size, {"A": a, "B": b, "Y": y}, build)

    def nand3(self, name, a, b, c, y, size=X1):
        wn, wp, length = size

        def build():
            self._p(f"{name}PA", y, a, "VDD", wp, length)
            self._p(f"{name}PB", y, b, "VDD", wp, length)
            self._p(f"{name}PC", y, c, "VDD", wp, length)
            self._n(f"{name}NA", y, a, f"{name}_S1", 3 * wn, length)
            self._n(f"{name}NB", f"{name}_S1", b, f"{name}_S2", 3 * wn, length)
            self._n(f"{name}NC", f"{name}_S2", c, "VSS", 3 * wn, length)
        self._leaf(name, "nand3", size, {"A": a, "B": b, "C": c, "Y": y}, build)

    def nor(self, name, a, b, y, size=X1):
        wn, wp, length = size

        def build():
            self._n(f"{name}NA", y, a, "VSS", wn, length)
            self._n(f"{name}NB", y, b, "VSS", wn, length)
            self._p(f"{name}PA", y, a, f"{name}_S", 2 * wp, length)
            self._p(f"{name}PB", f"{name}_S", b, "VDD", 2 * wp, length)
        self._leaf(name, "nor2", size, {"A": a, "B": b, "Y": y}, build)

    def nor3(self, name, a, b, c, y, size=X1):
        wn, wp, length = size

        def build():
            self._n(f"{name}NA", y, a, "VSS", wn, length)
            self._n(f"{name}NB", y, b, "VSS", wn, length)
            self._n(f"{name}NC", y, c, "VSS", wn, length)
            self._p(f"{name}PA", y, a, f"{name}_S1", 3 * wp, length)
            self._p(f"{name}PB", f"{name}_S1", b, f"{name}_S2", 3 * wp, length)
            self._p(f"{name}PC", f"{name}_S2", c, "VDD", 3 * wp, length)
        self._leaf(name, "nor3", size, {"A": a, "B": b, "C": c, "Y": y}, build)

    def mux(self, name, a0, a1, s, sb, y, size=X1):
        """y is a1 while s is high and a0 while it is low, through two transmission gates."""
        wn, wp, length = size

        def build():
            self._n(f"{name}N0", y, sb, a0, wn, length)
            self._p(f"{name}P0", y, s, a0, wp, length)
            self._n(f"{name}N1", y, s, a1, wn, length)
            self._p(f"{name}P1", y, sb, a1, wp, length)
        self._leaf(name, "mux2", size, {"A0": a0, "A1": a1, "S": s, "SB": sb, "Y": y}, build)

    def latch(self, name, d, g, gb, q, clear=None, size=X1):
        """Transparent while g is high, q the complement of d; clear high holds q low.

        The store is held through a feedback gate that opens only while the latch is opaque, so
        the input never fights it; a weak jam feedback could not be overwritten at ss_low_cold.
        """
        wn, wp, length = size
        store, back = f"{name}_M", f"{name}_F"

        def build():
            self._n(f"{name}TN", store, g, d, wn, length)
            self._p(f"{name}TP", store, gb, d, wp, length)
            if clear is None:
                self._p(f"{name}IP", q, store, "VDD", wp, length)
                self._n(f"{name}IN", q, store, "VSS", wn, length)
            else:
                self._n(f"{name}INA", q, store, "VSS", wn, length)
                self._n(f"{name}INB", q, clear, "VSS", wn, length)
                self._p(f"{name}IPA", q, store, f"{name}_S", 2 * wp, length)
                self._p(f"{name}IPB", f"{name}_S", clear, "VDD", 2 * wp, length)
            self._p(f"{name}FP", back, q, "VDD", wp, length)
            self._n(f"{name}FN", back, q, "VSS", wn, length)
            self._n(f"{name}KN", store, gb, back, wn, length)
            self._p(f"{name}KP", store, g, back, wp, length)
        nets = {"D": d, "G": g, "GB": gb, "Q": q}
        if clear is not None:
            nets["CLR"] = clear
        self._leaf(name, "latch" if clear is None else "latch_clear", size, nets, build)

    def flop(self, name, d, q, clock, clock_bar, clear=None):
        """Takes d at the rising edge of clock: the master is open while clock is low."""
        self.latch(f"{name}M", d, clock_bar, clock, f"{name}_MQ")
        self.latch(f"{name}S", f"{name}_MQ", clock, clock_bar, q, clear=clear)

    def schmitt(self, name, a, y, size=X1):
        """Inverting Schmitt trigger."""
        wn, wp, length = size

        def build():
            self._p(f"{name}P1", f"{name}_U", a, "VDD", wp, length)
            self._p(f"{name}P2", y, a, f"{name}_U", wp, length)
            self._n(f"{name}N2", y, a, f"{name}_D", wn, length)
            self._n(f"{name}N1", f"{name}_D", a, "VSS", wn, length)
            self._p(f"{name}P3", "VSS", y, f"{name}_U", wp, length)
            self._n(f"{name}N3", "VDD", y, f"{name}_D", wn, length)
        self._leaf(name, "schmitt", size, {"A": a, "Y": y}, build)

    # passive and single-device leaves

    def resistor(self, name, a, b, length):
        def build():
            self._devices.append(Resistor(f"{name}R", a, b, "VSS", length))
        self._leaf(name, "res", (length,), {"A": a, "B": b}, build)

    def capacitor(self, name, a, width, length):
        def build():
            self._n(f"{name}C", "VSS", a, "VSS", width, length)
        self._leaf(name, "cap", (width, length), {"A": a}, build)

    def single(self, name, model, drain, gate, source, body, width, length):
        def build():
            self._fet(f"{name}M", model, drain, gate, source, body, width, length)
        self._leaf(name, "fet", (model, body, width, length),
                   {"D": drain, "G": gate, "S": source}, build)

    # drivers

    def gate_driver(self, name, up, down, y):
        """5 V last stage of a gate phase: up low pulls y to VDD, down high pulls it to VSS."""
        def build():
            width, fingers, length = GATE_PMOS
            self._fet(f"{name}U", PFET, y, up, "VDD", "VDD", width, length, fingers)
            width, fingers, length = GATE_NMOS
            self._fet(f"{name}D", NFET, y, down, "VSS", "VSS", width, length, fingers)
        self._leaf(name, "gate_driver", GATE_PMOS + GATE_NMOS, {"UP": up, "DN": down, "Y": y},
                   build)

    def pump_driver(self, name, up, follow, down, y):
        """Last stage of a pump phase on VP: low-threshold pull-ups in their own n-well on VP
        and an NMOS follower from VP, which pulls up while VP is too low for the PMOS."""
        def build():
            width, fingers, length = PUMP_PMOS
            self._fet(f"{name}U", PFET_LVT, y, up, "VP", "VP", width, length, fingers)
            width, fingers, length = PUMP_FOLLOWER
            self._fet(f"{name}F", NFET_LVT, "VP", follow, y, "VSS", width, length, fingers)
            self._fet(f"{name}D", NFET_LV, y, down, "VSS", "VSS", self.pump_nmos, 0.15)
        self._leaf(name, "pump_driver", PUMP_PMOS + PUMP_FOLLOWER + (self.pump_nmos,),
                   {"UP": up, "FOL": follow, "DN": down, "Y": y}, build)

    def share(self, name, a, b, on, on_bar, thick):
        """Recycling switch between a pair of phases, on while on is high."""
        wn, wp, length = SHARE_GATE if thick else SHARE_PUMP
        nmos, pmos = (NFET, PFET) if thick else (NFET_LV, PFET_LV)

        def build():
            self._fet(f"{name}N", nmos, a, on, b, "VSS", wn, length)
            self._fet(f"{name}P", pmos, a, on_bar, b, "VDD", wp, length)
        self._leaf(name, "share_gate" if thick else "share_pump", (wn, wp, length),
                   {"A": a, "B": b, "ON": on, "ONB": on_bar}, build)


def _delay_line(cell):
    """CLK buffered, then five RC stages; tap k gives Y<k> in CLK's sense and X<k> inverted."""
    cell.inverter("BC1", "CLK", "X0")
    cell.inverter("BC2", "X0", "Y0")
    for stage, length in enumerate(DELAY_LENGTHS, 1):
        cell.resistor(f"RD{stage}", f"X{stage - 1}", f"N{stage}", length)
        # The kit's model of this resistor has a spurious branch of negative resistance some
        # hundred volts out, and an RC node that only gates load fell into it at ss_low_cold
        # (to -16 V in the transient, to -2.6 MV in an operating point); the drains of two off
        # devices clamp the node to the rails, as an antenna diode would
        cell.single(f"DN{stage}", NFET_LV, f"N{stage}", "VSS", "VSS", "VSS", *CLAMP)
        cell.single(f"DP{stage}", PFET_LV, f"N{stage}", "VDD", "VDD", "VDD", *CLAMP)
        cell.inverter(f"DR{stage}", f"N{stage}", f"Y{stage}", RECEIVER)
        cell.inverter(f"DB{stage}", f"Y{stage}", f"X{stage}")


def _masks(cell):
    """The gate windows are fully open outside tap 0 to tap 5 of each CLK edge and half open
    outside tap 1 to tap 4, each an XNOR of two taps as a mux, so neither has a stack whose
    inner node floats; the slot pulse runs from tap 2 to tap 3."""
    cell.mux("XO", "X5", "Y5", "Y0", "X0", "OPEN")
    cell.mux("XH", "X4", "Y4", "Y1", "X1", "HALF")
    # The slot pulse is made of static gates on the taps' buffered copies: a mux of a slow
    # receiver output gave runts
    cell.inverter("XP2", "X2", "Y2S")
    cell.inverter("XP3", "X3", "Y3S")
    cell.nor("XPR", "X2", "Y3S", "PR")
    cell.nor("XPF", "Y2S", "X3", "PF")
    cell.nor("XPB", "PR", "PF", "PB", X2)
    cell.inverter("BP2", "PB", "P", X2)


def _registers(cell):
    # EN taken at tap 4 after a CLK falling edge, so the first slot after a start opens window A
    cell.flop("FR", "EN", "RQ", "X4", "Y4", clear="IDLE")
    cell.inverter("FRI", "RQ", "RQB")

    # the slot fires, and which pump phase is high; both low while the run is off
    cell.nand("GF", "RQ", "FIRE", "FNB")
    cell.inverter("GFI", "FNB", "FN")
    cell.mux("M1", "P1B", "P1", "FN", "FNB", "Z1")
    cell.nor("G1", "RQB", "Z1", "D1")
    cell.mux("M2", "P2B", "P1B", "FN", "FNB", "Z2")
    cell.nor("G2", "RQB", "Z2", "D2")
    # The slot registers' clock is gated off while slots are skipped with the last one skipped
    # too, so a skipping pump does not switch their clock inputs; the enable is taken while P
    # is low, so the gated pulse is whole
    cell.nor3("GCE", "RQB", "F", "FN", "CEB")
    cell.latch("GCL", "CEB", "PB", "P", "CE")
    cell.nand("GCN", "P", "CE", "PGB", X2)
    cell.inverter("GCI", "PGB", "PG", X2)
    cell.flop("FF", "FN", "F", "PG", "PGB", clear="IDLE")
    cell.flop("FP1", "D1", "P1", "PG", "PGB", clear="IDLE")
    cell.flop("FP2", "D2", "P2", "PG", "PGB", clear="IDLE")
    cell.inverter("FP1I", "P1", "P1B")
    cell.inverter("FP2I", "P2", "P2B")


def _windows(cell):
    """A window's drivers are on while it is fully open and off while it is not even half open."""
    for window, level in (("A", "P1"), ("B", "P2")):
        cell.nand3(f"W{window}U", "F", level, "OPEN", f"U{window}")
        cell.nand3(f"W{window}D", "F", level, "HALF", f"D{window}")


def _gate_pair(cell, window, rising, falling):
    """rising follows the window and falling is its complement; the pair is shorted while its
    drivers are off."""
    up, down = f"U{window}", f"D{window}"
    cell.inverter(f"Q{window}U1", up, f"{up}1", X2)
    cell.inverter(f"Q{window}U2", f"{up}1", f"{up}2", X4)
    cell.inverter(f"Q{window}D1", down, f"{down}1", X3)
    cell.inverter(f"Q{window}D2", f"{down}1", f"{down}2", X2)
    cell.gate_driver(f"L{rising}", f"{up}2", f"{down}2", rising)
    cell.gate_driver(f"L{falling}", f"{down}1", f"{up}1", falling)

    share, share_bar = f"S{window}", f"S{window}B"
    cell.nand(f"Q{window}S", f"{up}2", f"{down}1", share_bar, X2)
    cell.inverter(f"Q{window}SI", share_bar, share, X3)
    cell.share(f"R{window}", falling, rising, share, share_bar, thick=True)


def _pump_phase(cell, phase, level):
    up, down = f"U{phase}", f"D{phase}"
    cell.nand(f"Q{phase}U", level, "SHB", up)
    cell.nor(f"Q{phase}D", level, "SH", down, X2)
    cell.inverter(f"Q{phase}U1", up, f"{up}1", X3)
    cell.inverter(f"Q{phase}U2", f"{up}1", f"{up}2", X6)
    cell.pump_driver(f"L{phase}", f"{up}2", f"{up}1", down, phase)


def _drivers(cell):
    _gate_pair(cell, "A", "PN2", "PP1")
    _gate_pair(cell, "B", "PN1", "PP2")

    # the pump pair is shorted from tap 2 to tap 3 of a fired slot, with its drivers off
    # SH drives the pump share switch, whose overlap with the pump phases kicks a weak SH
    cell.nand("QSH", "P", "FN", "SHB", X2)
    cell.inverter("QSHI", "SHB", "SH", X3)
    _pump_phase(cell, "PH1", "P1")
    _pump_phase(cell, "PH2", "P2")
    cell.share("RP", "PH1", "PH2", "SH", "SHB", thick=False)


def _timers(cell):
    # Idle clear: while EN is low the idle node charges through a poly resistor, and IDLE
    # rises about 200 ns later, after the stop boundary at every corner; at power-up the node
    # charges the same way
    cell.single("TIU", PFET_LV, "NIR", "EN", "VDD", "VDD", 0.42, 0.15)
    cell.resistor("TIR", "NIR", "NI", IDLE_LENGTH)
    cell.single("TID", NFET_LV, "NI", "EN", "VSS", "VSS", 0.42, 0.15)
    cell.capacitor("TIC", "NI", *IDLE_CAP)
    cell.inverter("TIB", "NI", "IDLEB")
    cell.inverter("TIA", "IDLEB", "IDLE")

    # Header hold: the hold node is held at VDD while the run request is high; after it falls,
    # the half of each slot pulse after a CLK rising edge lets a little of its charge out
    # through a poly resistor, so RUN stays high for some microseconds without a counter, and
    # nothing of it switches while running. The leak goes on after RUN falls, so the node
    # does not stop at the inverter's threshold.
    cell.single("THU", PFET_LV, "NH", "RQB", "VDD", "VDD", 0.42, 0.15)
    cell.single("THA", NFET_LV, "NH", "HA", "NS", "VSS", 0.42, 0.15)
    cell.resistor("THR", "NS", "VSS", HOLD_LENGTH)
    cell.capacitor("THC", "NH", *HOLD_CAP)
    cell.inverter("THS", "NH", "HSB")
    cell.nand("THG", "PR", "RQB", "HAB")
    cell.inverter("THGI", "HAB", "HA")
    cell.nand("GR", "RQB", "HSB", "RUN", X2)


def clock_builder(point):
    drive = point.drive
    if drive is None:
        raise ValueError("the point has no [drive] table for the clock cell")
    cell = Builder()
    cell.pump_nmos = drive.pump_driver_nmos
    _delay_line(cell)
    _masks(cell)
    _registers(cell)
    _windows(cell)
    _drivers(cell)
    _timers(cell)
    return cell


def clock_instances(point):
    return clock_builder(point).instances


def clock_devices(point):
    return clock_builder(point).devices


def transistor_count(point):
    return sum(isinstance(device, Fet) for device in clock_devices(point))


def clock_subckt(point, name=CELL):
    lines = [f".subckt {name} {' '.join(PORTS)}"]
    lines += [device.line() for device in clock_devices(point)]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def clock_netlist(point, name=CELL):
    return f"* {name}, written by aleps netlist\n" + clock_subckt(point, name)
