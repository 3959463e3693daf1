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
PFET = (8, 1)              # load and output units, lvt
CASCODE = (8, 1)           # pfet cascodes, lvt
SEGMENT = (1.41, 41.1)     # nfet degeneration segment, res_high_po_1p41
PSEGMENT = (1.41, 50)      # pfet degeneration segment, res_high_po_1p41
PLINE_DIODE = (1, 1)       # pfet cascode line, lvt
NLINE_DIODE = (0.42, 1.1)  # nfet cascode line, standard Vt
LEAD_SIDE = 4              # MIM across R_deg
SHUNT_SIDE = 6.3           # MIM from each pair source to vdd
MIRROR_LEAD_SIDE = 8       # MIMs between the output degeneration nodes

sch = Schematic(["inp", "inn", "ip", "in", "pd", "nbias", "ncas", "pbias", "pcas", "vdd", "vss"])
nw, nl = NFET
pw, pl = PFET
cw, cl = CASCODE


def parallel(name, top, bottom, why, segment=SEGMENT):
    """Degeneration of a group of eight units, two segments side by side."""
    for index in range(2):
        sch.resistor(f"{name}{index}", top, bottom, *segment, why)


def series(name, top, bottom, why, segment=SEGMENT):
    """Degeneration of two units, two segments in a row."""
    middle = f"{name.lower()}_middle"
    sch.resistor(f"{name}0", top, middle, *segment, why)
    sch.resistor(f"{name}1", middle, bottom, *segment, why)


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
series("R_pcl", "vdd", "pcl_source", "same drop as the load units", PSEGMENT)
sch.pmos("M_pcl", "pcl", "pcl", "pcl_source", *PLINE_DIODE, "dense diode, leaves about 0.28 V on the load units at tt", lvt=True)
sch.pmos("M_pcloff", "pcl", "pdb", "vdd", 0.42, 0.15, "off switch")
series("R_ncl", "ncl_source", "vss", "same drop as the nfet units")
sch.nmos("M_ncl", "ncl", "ncl", "ncl_source", *NLINE_DIODE, "dense standard-Vt diode, sink Vds near the tail's")
sch.nmos("M_ncloff", "ncl", "pd", "vss", 0.42, 0.15, "off switch")

# SIDES
# Every unit group stands on res_high_po, about 0.12 V at tt for the nfet groups and
# 0.15 V for the pfet groups, which divides the output offset from the units' mismatch by
# two to three. The lvt pfet units set most of that offset (10.9 mV um of Vt spread
# against 3.4 for the nfet units), so they get the area. More drop costs the pair its Vds
# at ss. The sinks copy the tail line, so each output's offset is a ratio of like groups.
# C_mirror_lead_a and _b sit in antiparallel between the two output degeneration nodes.
# They give the output units more gm above a few MHz for the differential signal, which
# takes back the lag that the larger gates add at d. A supply edge moves both nodes
# together, so the common-mode kick that the commutated rectifier passes gets no such
# gain, as it would with a MIM from each node to vdd. The lead is an absolute time
# constant: on the ota bench the outputs lead the input by 3.1 degrees at ss and lag it by
# 5.7 at ff.
for side, inp, out in (("a", "inp", "ip"), ("b", "inn", "in")):
    d, sr = f"d{side}", f"s{side}"
    tail, load, mirror, sink = (f"{group}_{side}" for group in ("tail", "load", "mirror", "sink"))
    other_mirror = "mirror_b" if side == "a" else "mirror_a"
    sch.section(f"SIDE {side.upper()}")
    sch.nmos(f"M_pair_{side}", d, inp, sr, CORE_WIDTH * 8, 0.5,
             "eight core units at the core's density. Isolated p-well on deep n-well, body on source so the source follows the gate fully",
             lvt=True, nf=8, b=sr)
    for index in range(8):
        sch.nmos(f"M_tail_{side}{index}", sr, "ntd", tail, nw, nl, "tail unit, core current, no cascode for the pair's swing at ss")
    parallel(f"R_tail_{side}", tail, "vss", "tail degeneration")
    parallel(f"R_load_{side}", "vdd", load, "load degeneration", PSEGMENT)
    for index in range(8):
        sch.pmos(f"M_load_{side}{index}", f"x{side}", d, load, pw, pl, "load unit, W 8 L 1, area for the output offset, lvt for the pair's Vds at ss", lvt=True)
        sch.pmos(f"M_lcas_{side}{index}", d, "pcl", f"x{side}", cw, cl, "load cascode", lvt=True)
    parallel(f"R_mirror_{side}", "vdd", mirror, "output degeneration, as the load", PSEGMENT)
    sch.mim(f"C_mirror_lead_{side}", mirror, other_mirror, MIRROR_LEAD_SIDE, MIRROR_LEAD_SIDE,
            f"{2 * MIRROR_LEAD_SIDE ** 2} fF, differential lead for the pole at d, one of an antiparallel pair")
    for index in range(8):
        sch.pmos(f"M_mir_{side}{index}", f"y{side}", d, mirror, pw, pl, "output mirror unit, B = 1", lvt=True)
        sch.pmos(f"M_mcas_{side}{index}", out, "pcl", f"y{side}", cw, cl, "output cascode, same density as the load cascode", lvt=True)
    for index in range(8):
        sch.nmos(f"M_sink_{side}{index}", f"z{side}", "ntd", sink, nw, nl, "sink unit, same line and group as the tail")
        sch.nmos(f"M_scas_{side}{index}", out, "ncl", f"z{side}", 4, 1, "sink cascode", lvt=True)
    parallel(f"R_sink_{side}", sink, "vss", "sink degeneration")
    sch.pmos(f"M_off_{side}", d, "pdb", "vdd", 1, 0.15, "load off in power-down")
    sch.wire_load(f"C_{d}", d, "20f")
    sch.wire_load(f"C_{out}", out, "5f")

    # SUPPLY EDGE COMPENSATION
    # On a supply edge the load diode has to charge the ground capacitance at d, and the
    # output mirror copies that current onto both outputs as common mode, which the
    # commutated rectifier passes to irect. The pair's source is held by its gate, so a
    # capacitance from the source to vdd takes about the same current out of the pair
    # instead. The deep n-well under the pair must be tied to vdd, because its junction
    # is part of that capacitance.
    sch.wire_load(f"C_{sr}", sr, "40f", to="vdd", why="p-well to deep n-well junction, estimate")
    sch.mim(f"C_shunt_{side}", sr, "vdd", SHUNT_SIDE, SHUNT_SIDE,
            "80 fF, bottom plate on vdd")

# DEGENERATION
# C_lead puts a zero at about 60 MHz into Gm, which cancels most of the load mirror's
# lag at 6.78 MHz and raises |Gm| there by about 0.5 %. For the differential signal each
# source sees C_sa, C_shunt and twice C_lead, 184 fF in all. Keep that sum when C_shunt
# changes.
sch.section("DEGENERATION")
sch.resistor("R_deg", "sb", "sa", 0.69, RDEG_LENGTH, "B*Gm = 25 uS at tt with the pair's 2/gm")
sch.mim("C_lead", "sa", "sb", LEAD_SIDE, LEAD_SIDE, "32 fF, phase lead for the load mirror pole with C_shunt")

sch.write(Path(__file__).with_suffix(".sch"), "eripa_ota.py")
