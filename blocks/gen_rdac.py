#!/usr/bin/env python3
# =============================================================================
# gen_rdac.py  Writes the resistor DAC netlist snarl_rdac.spice
# =============================================================================

from pathlib import Path

# -----------------------------------------------------------------------------
# Design values
# -----------------------------------------------------------------------------
X0        = 0.10      # generic share of every unit at 27 C
R0        = 2.8e6     # resistance at code 28, tt, 27 C; 1.96 Mohm over 0.7, with C at 0.7
TRIM_PART = 0.6       # trim section share of R0, the whole base

GENERIC_W = 0.5       # res_generic_po width (um); a third of the W=1 substrate capacitance, and a width
                      # tolerance that keeps the code range at the resistor corners
HIGH_CELL = "sky130_fd_pr__res_high_po_0p69"
HIGH_W    = 0.69

SWITCH_W  = 5.0       # bypass switch (um)
SWITCH_L  = 0.5
INV_W     = 0.42      # inverter devices (um)
INV_L     = 0.5

# -----------------------------------------------------------------------------
# Kit values at tt
# -----------------------------------------------------------------------------
GENERIC_RSH  = 48.2       # ohm/sq
GENERIC_DW   = 0.056      # um lost from the drawn width
HIGH_RSH     = 325.0      # ohm/sq, body
HIGH_HEAD    = 345.8312   # ohm/sq, both heads over 1 um
HIGH_DW      = -0.001     # um
HIGH_DL      = 0.247      # um
HIGH_TC1     = 0.514e-3
HIGH_TC2     = 0.122e-5
HIGH_TNOM    = 30.0
T_DESIGN     = 27.0

# -----------------------------------------------------------------------------
# Poly over field, the kit's Magic extraction rules
# -----------------------------------------------------------------------------
# The kit's res_generic_po is a bare resistor, while res_high_po carries its
# own capacitance to the substrate. Each generic piece therefore gets an
# estimate from its drawn area and edge, split over its two ends. The values
# are the nominal poly-to-substrate rules of sky130A.tech (extract style
# ngspice: defaultareacap and defaultperimeter of *poly over active). Magic
# leaves resistor layers out of its extraction, so the estimate stays beside
# the pieces until the DAC is drawn with its own rule for them.
POLY_AREA_CAP  = 106.13e-18   # F/um2
POLY_EDGE_CAP  = 55.27e-18    # F/um

UNIT = 0.9 / 63 * R0
TRIM = TRIM_PART * R0 / 15


def generic_length(ohms):
    return ohms * (GENERIC_W - GENERIC_DW) / GENERIC_RSH


def high_length(ohms):
    # body TC is referred to 30 C, so take the body at 27 C
    weff  = HIGH_W + HIGH_DW
    head  = HIGH_HEAD / (weff + 0.1558)
    dt    = T_DESIGN - HIGH_TNOM
    scale = 1 + HIGH_TC1 * dt + HIGH_TC2 * dt * dt
    return (ohms - head) / (HIGH_RSH * scale / weff) - HIGH_DL


def generic_capacitance(length, width=GENERIC_W):
    """Estimated capacitance of a drawn generic piece to the substrate (F)."""
    return POLY_AREA_CAP * width * length + POLY_EDGE_CAP * 2 * (width + length)


def mos(name, kind, d, g, s, b, w, l):
    diff = 0.29
    return (f"{name} {d} {g} {s} {b} sky130_fd_pr__{kind}_01v8 W={w:g} L={l:g} nf=1\n"
            f"+ ad={diff * w:.4g} as={diff * w:.4g} "
            f"pd={2 * (w + diff):.4g} ps={2 * (w + diff):.4g}")


class Netlist:
    def __init__(self):
        self.lines = []
        self.generic_total = 0.0
        self.generic_unit = round(generic_length(X0 * UNIT), 2)
        self.high_unit    = round(high_length((1 - X0) * UNIT), 2)
        self.generic_trim = round(generic_length(TRIM), 2)
        self.high_trim    = round(high_length(TRIM), 2)

    def add(self, text=""):
        self.lines.append(text)

    def generic(self, name, a, b, length):
        half = generic_capacitance(length) / 2
        self.generic_total += 2 * half
        self.add(f"{name} {a} {b} sky130_fd_pr__res_generic_po w={GENERIC_W:g} l={length:g}")
        self.add(f"C{name[1:]}a {a} vss {half * 1e15:.4g}f")
        self.add(f"C{name[1:]}b {b} vss {half * 1e15:.4g}f")

    def high(self, name, a, b, length):
        self.add(f"{name} {a} {b} vss {HIGH_CELL} l={length:g}")

    def units(self, tag, count, a, b):
        # one unit is a generic piece and a high piece in series
        node = a
        for index in range(count):
            mid  = f"{tag}_{index}m"
            last = b if index == count - 1 else f"{tag}_{index + 1}"
            self.generic(f"XRG{tag}_{index}", node, mid, self.generic_unit)
            self.high(f"XRH{tag}_{index}", mid, last, self.high_unit)
            node = last

    def chain(self, kind, tag, count, a, b):
        node = a
        for index in range(count):
            last = b if index == count - 1 else f"{tag}_{index + 1}"
            if kind == "generic":
                self.generic(f"XRG{tag}_{index}", node, last, self.generic_trim)
            else:
                self.high(f"XRH{tag}_{index}", node, last, self.high_trim)
            node = last

    def inverter(self, tag, inp, out):
        self.add(mos(f"XMN{tag}", "nfet", out, inp, "vss", "vss", INV_W, INV_L))
        self.add(mos(f"XMP{tag}", "pfet", out, inp, "vdd", "vdd", INV_W, INV_L))

    def switch(self, tag, a, b, gate):
        self.add(mos(f"XSW{tag}", "nfet", a, gate, b, "vss", SWITCH_W, SWITCH_L))

    def build(self):
        rule = "* " + "=" * 77
        sub  = "* " + "-" * 77
        self.add(rule)
        self.add("* snarl_rdac.spice  Beta-multiplier resistor DAC, generated by gen_rdac.py")
        self.add(rule)
        self.add()
        self.add(".subckt snarl_rdac vdd vss top code0 code1 code2 code3 code4 code5 "
                 "tc0 tc1 tc2 tc3")
        self.add()
        self.add(f"* Every unit is {UNIT / 1e3:.3f} kohm at 27 C with a generic share of "
                 f"{X0:g}. Edit gen_rdac.py, never this file.")
        self.add("* Each generic piece carries its estimated capacitance to the substrate, "
                 "half at each end")
        total_line = len(self.lines)
        self.add()

        node = "top"
        self.add(sub)
        self.add("* Binary segments")
        self.add(sub)
        self.add(f"* {SWITCH_W:g}/{SWITCH_L:g} switches keep the five closing at the "
                 "31 to 32 carry under 0.1 unit at ss_cold,")
        self.add("* and L holds the off leakage of the whole DAC under 10 pA at ff_hot.")
        for bit in (5, 4, 3, 2, 1, 0):
            last = "trim" if bit == 0 else f"seg{bit - 1}"
            self.add()
            self.add(f"* code{bit}, {1 << bit} unit{'s' if bit else ''}")
            self.units(f"C{bit}", 1 << bit, node, last)
            self.switch(f"C{bit}", node, last, f"code{bit}_n")
            self.inverter(f"C{bit}", f"code{bit}", f"code{bit}_n")
            node = last

        # The trim section holds most of the generic poly. At the ground end
        # its capacitance sees a small share of Vr and loads the bias loop least.
        self.add()
        self.add(sub)
        self.add("* TC trim section")
        self.add(sub)
        self.add(f"* Each pair is {TRIM / 1e3:g} kohm generic and {TRIM / 1e3:g} kohm high "
                 "poly per step. tcN high shorts the high poly,")
        self.add("* so the generic piece carries the current. The resistance holds and "
                 "only the TC moves.")
        for bit in (3, 2, 1, 0):
            count = 1 << bit
            mid   = f"trim{bit}m"
            last  = "vss" if bit == 0 else f"trim{bit}b"
            self.add()
            self.add(f"* tc{bit}, {count}/15 of the section")
            self.chain("generic", f"T{bit}", count, node, mid)
            self.chain("high", f"T{bit}H", count, mid, last)
            self.switch(f"G{bit}", node, mid, f"tc{bit}_n")
            self.switch(f"H{bit}", mid, last, f"tc{bit}_p")
            self.inverter(f"T{bit}A", f"tc{bit}", f"tc{bit}_n")
            self.inverter(f"T{bit}B", f"tc{bit}_n", f"tc{bit}_p")
            node = last

        self.lines.insert(total_line, f"* ({self.generic_total * 1e12:.3f} pF in all).")
        self.add()
        self.add(".ends snarl_rdac")
        return "\n".join(self.lines) + "\n"


if __name__ == "__main__":
    target = Path(__file__).with_name("snarl_rdac.spice")
    target.write_text(Netlist().build())
