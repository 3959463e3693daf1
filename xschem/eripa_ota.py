#!/usr/bin/env python3
"""Types out xschem/eripa_ota.sch, the degenerated OTA with mirrored-cascode outputs."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from typeout import Schematic  # noqa: E402

CORE_WIDTH = 20            # core unit, nfet_01v8_lvt L 0.5
CORE_RATIO = 4
RS_LENGTH = 35.46          # R_s, res_high_po_0p69
RDEG_LENGTH = 69.66        # R_deg, res_high_po_0p69
NFET = (8, 2)              # tail, sink and line units, W and L
PFET = (4, 1)              # load and output units, lvt
CASCODE = (8, 1)           # pfet cascodes, lvt
SEGMENT = (1.41, 41.1)     # degeneration segment, res_high_po_1p41
PLINE_DIODE = (1, 1)       # pfet cascode line, lvt
NLINE_DIODE = (0.42, 1.1)  # nfet cascode line, standard Vt
LEAD_SIDE = 6              # MIM across R_deg

sch = Schematic(["inp", "inn", "ip", "in", "pd", "nbias", "ncas", "pbias", "pcas", "vdd", "vss"])
nw, nl = NFET
pw, pl = PFET
cw, cl = CASCODE
sw, sl = SEGMENT


def parallel(name, top, bottom, why):
    """Degeneration of a group of eight units, two segments side by side."""
    for index in range(2):
        sch.resistor(f"{name}{index}", top, bottom, sw, sl, why)


def series(name, top, bottom, why):
    """Degeneration of two units, two segments in a row."""
    middle = f"{name.lower()}_middle"
    sch.resistor(f"{name}0", top, middle, sw, sl, why)
    sch.resistor(f"{name}1", middle, bottom, sw, sl, why)


# POWER-DOWN BUFFER
sch.section("POWER-DOWN BUFFER")
sch.nmos("M_pdn", "pdb", "pd", "vss", 0.5, 0.5, "local pd inverter")
sch.pmos("M_pdp", "pdb", "pd", "vdd", 1, 0.5, "local pd inverter, L 0.5 against leakage at 125 C")

# CONSTANT-GM CORE
sch.section("CONSTANT-GM CORE")
sch.nmos("M_c1", "nc1", "nc1", "vss", CORE_WIDTH, 0.5, "core unit, one eighth of the pair at the same density", lvt=True)
sch.nmos("M_c2", "pg", "nc1", "ncs", CORE_WIDTH * CORE_RATIO, 0.5, f"{CORE_RATIO} units, ratio 1:{CORE_RATIO}", lvt=True, nf=CORE_RATIO)
sch.resistor("R_s", "ncs", "vss", 0.69, RS_LENGTH, "sets gm of the core unit, same W as Rdeg")
sch.pmos("M_cp1", "nc1", "pg", "vdd", 4, 2, "core mirror, L 2 for output resistance", lvt=True)
sch.pmos("M_cp2", "pg", "pg", "vdd", 4, 2, "core mirror diode", lvt=True)
sch.pmos("M_cp3", "ntd", "pg", "vdd", 4, 2, "copy to the tail line", lvt=True)
sch.pmos("M_cp4", "ntd", "pg", "vdd", 4, 2, "copy to the tail line", lvt=True)
sch.pmos("M_cp5", "ncl", "pg", "vdd", 4, 2, "copy to the nfet cascode line", lvt=True)
sch.pmos("M_cp6", "ncl", "pg", "vdd", 4, 2, "copy to the nfet cascode line", lvt=True)

# TAIL LINE
sch.section("TAIL LINE")
for index in range(2):
    sch.nmos(f"M_td{index}", "ntd", "ntd", "tail_line", nw, nl, "tail line diode unit, one core current")
series("R_td", "tail_line", "vss", "four times the group's R for two units")

# CORE START-UP AND POWER-DOWN
# The weak pull-up on nsu draws pg down until the core's own copy takes nsu low.
sch.section("CORE START-UP AND POWER-DOWN")
sch.pmos("M_sup", "nsu", "pd", "vdd", 0.42, 20, "weak pull-up, about 0.5 uA")
sch.nmos("M_sun1", "nsu", "nc1", "vss", CORE_WIDTH, 0.5, "core copy, overrides the pull-up once running", lvt=True)
sch.nmos("M_sun2", "pg", "nsu", "vss", 1, 1, "start-up injection")
sch.nmos("M_suoff", "nsu", "pd", "vss", 0.42, 0.15, "off switch")
sch.pmos("M_pgoff", "pg", "pdb", "vdd", 0.42, 0.15, "off switch")
sch.nmos("M_nc1off", "nc1", "pd", "vss", 0.42, 0.15, "off switch")
sch.nmos("M_ntdoff", "ntd", "pd", "vss", 0.42, 0.15, "off switch")

# CASCODE LINES
# Each line is a dense diode on the same degeneration as the units it cascodes, so the
# units keep the diode's excess Vgs as Vds at every corner. The sink cascodes are lvt and
# their line diode standard Vt, which keeps the sink Vds within 0.1 V of the tail's over
# the corners.
sch.section("CASCODE LINES")
for index in range(2):
    sch.nmos(f"M_pls{index}", "pcl", "ntd", "pcl_sink", nw, nl, "tail line copy, one core current")
series("R_pls", "pcl_sink", "vss", "as the tail line")
series("R_pcl", "vdd", "pcl_source", "same drop as the load units")
sch.pmos("M_pcl", "pcl", "pcl", "pcl_source", *PLINE_DIODE, "dense diode, leaves about 0.28 V on the load units at tt", lvt=True)
sch.pmos("M_pcloff", "pcl", "pdb", "vdd", 0.42, 0.15, "off switch")
series("R_ncl", "ncl_source", "vss", "same drop as the nfet units")
sch.nmos("M_ncl", "ncl", "ncl", "ncl_source", *NLINE_DIODE, "dense standard-Vt diode, sink Vds near the tail's")
sch.nmos("M_ncloff", "ncl", "pd", "vss", 0.42, 0.15, "off switch")

# SIDES
# Every unit group sits on about 0.12 V of res_high_po at tt, which divides the output
# offset from the units' mismatch by about two. More drop costs the pair its Vds at ss.
# The sinks copy the tail line, so each output's offset is a ratio of like groups.
for side, inp, out in (("a", "inp", "ip"), ("b", "inn", "in")):
    d, sr = f"d{side}", f"s{side}"
    tail, load, mirror, sink = (f"{group}_{side}" for group in ("tail", "load", "mirror", "sink"))
    sch.section(f"SIDE {side.upper()}")
    sch.nmos(f"M_pair_{side}", d, inp, sr, CORE_WIDTH * 8, 0.5,
             "eight core units at the core's density. Isolated p-well on deep n-well, body on source so the source follows the gate fully",
             lvt=True, nf=8, b=sr)
    for index in range(8):
        sch.nmos(f"M_tail_{side}{index}", sr, "ntd", tail, nw, nl, "tail unit, core current, no cascode for the pair's swing at ss")
    parallel(f"R_tail_{side}", tail, "vss", "tail degeneration")
    parallel(f"R_load_{side}", "vdd", load, "load degeneration")
    for index in range(8):
        sch.pmos(f"M_load_{side}{index}", f"x{side}", d, load, pw, pl, "load unit, W 4 L 1, small so the mirror pole stays high", lvt=True)
        sch.pmos(f"M_lcas_{side}{index}", d, "pcl", f"x{side}", cw, cl, "load cascode", lvt=True)
    parallel(f"R_mirror_{side}", "vdd", mirror, "output degeneration")
    for index in range(8):
        sch.pmos(f"M_mir_{side}{index}", f"y{side}", d, mirror, pw, pl, "output mirror unit, B = 1", lvt=True)
        sch.pmos(f"M_mcas_{side}{index}", out, "pcl", f"y{side}", cw, cl, "output cascode, same density as the load cascode", lvt=True)
    for index in range(8):
        sch.nmos(f"M_sink_{side}{index}", f"z{side}", "ntd", sink, nw, nl, "sink unit, same line and group as the tail")
        sch.nmos(f"M_scas_{side}{index}", out, "ncl", f"z{side}", 4, 1, "sink cascode", lvt=True)
    parallel(f"R_sink_{side}", sink, "vss", "sink degeneration")
    sch.pmos(f"M_off_{side}", d, "pdb", "vdd", 1, 0.15, "load off in power-down")
    sch.wire_load(f"C_{d}", d, "20f")
    sch.wire_load(f"C_{sr}", sr, "40f")
    sch.wire_load(f"C_{out}", out, "5f")

# DEGENERATION
# C_lead puts a zero at about 60 MHz into Gm, which cancels most of the load mirror's
# lag at 6.78 MHz and raises |Gm| there by about 0.5 %.
sch.section("DEGENERATION")
sch.resistor("R_deg", "sb", "sa", 0.69, RDEG_LENGTH, "B*Gm = 25 uS at tt with the pair's 2/gm")
sch.mim("C_lead", "sa", "sb", LEAD_SIDE, LEAD_SIDE, "72 fF, phase lead for the load mirror pole")

sch.write(Path(__file__).with_suffix(".sch"), "eripa_ota.py")
