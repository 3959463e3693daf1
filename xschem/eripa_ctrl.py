#!/usr/bin/env python3
"""Types out xschem/eripa_ctrl.sch, the two control paths and the carrier-loss timer."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from typeout import Schematic  # noqa: E402

sch = Schematic(["inp", "inn", "vc1", "vc2", "lost", "pd", "nbias", "ncas", "pbias", "pcas", "vdd", "vss"])

# PD BUFFER
sch.section("PD BUFFER")
sch.nmos("MPD1N", "pdb", "pd", "vss", 0.42, 0.15, "pd buffer")
sch.pmos("MPD1P", "pdb", "pd", "vdd", 0.42, 0.5, "pd buffer, L 0.5 because it is off in pd at 125 C")
sch.nmos("MPD2N", "pdi", "pdb", "vss", 0.42, 0.5, "pd buffer, L 0.5 because it is off in pd at 125 C")
sch.pmos("MPD2P", "pdi", "pdb", "vdd", 0.84, 0.15, "pd buffer")
sch.mim("CPB", "vdd", "pbias", 15, 15, "0.45 pF, holds pbias to vdd against load edges")

# FILTERED LOAD LINE
# Stages 1 and 2 take their loads from pbf, a 0.3 us copy of pbias. With no carrier
# the DC-coupled chain rests at its trip, and at ff -40 C the kicks that the switching
# stages put on the shared bias lines came back through these loads and kept both paths
# oscillating near 30 MHz. On the drawn block 0.5 pF on pbf was not enough: the wiring
# couples every vc edge onto pbf, and 1 mV there moves o2 by about 50 mV. With 3 pF the
# paths are quiet at ff -40 C on the extracted block; 2 pF still pulsed there. A longer
# time constant slowed wake-up at ss past the ripple and timing benches' settling.
sch.section("FILTERED LOAD LINE")
# RPF is drawn over an n-well at vdd, so that its body capacitance holds pbf to vdd
# and not to ground; with the body at vss a supply edge moved the 30 mV edges twice as far.
sch.resistor("RPF", "pbias", "pbf", 0.35, 91.31, "100 kOhm, with CPF and CPFB 0.3 us, carries no DC current, body at vdd",
             body="vdd")
sch.mim("CPF", "vdd", "pbf", 16, 16, "0.5 pF to vdd, pbf follows a supply edge")
sch.mim("CPFB", "pbf", "vdd", 35.78, 35.78, "2.5 pF more, drawn as five 16 x 16 units with the vdd plate below")
sch.pmos("MPF", "pbf", "pdb", "vdd", 0.42, 0.5, "pbf to vdd in pd, L 0.5 because it is off at 125 C")


# CONTROL PATHS
# Each stage is an nfet at the unit current Iu from a pbias load, so its gm follows
# Iu, which the constant-gm reference keeps proportional to 1/R. CC into the input
# resistance of stage 1 sets the lag, a ratio of MIM and res_high_po to that gm.
# Stage 2 is DC-coupled and equal to stage 1, so its trip is stage 1's rest point.
# A supply edge puts a kick on o1 through the load's drain-well and gate-drain
# capacitance. MD1, an off copy of the load on a1, puts the same charge on the
# input, and stage 1 answers it with the opposite step on o1.
def path(tag, source, out):
    a1, o1, o2, o3, c3, n4 = (f"{node}_{tag}" for node in ("a1", "o1", "o2", "o3", "pc3", "n4"))
    upper = tag.upper()
    sch.section(f"PATH {upper}")
    sch.mim(f"CC{upper}", source, a1, 7.4, 7.4, "CC 110 fF, with the stage 1 input resistance sets the lag")
    sch.nmos(f"MN1{upper}", o1, a1, "vss", 2, 1, "W 2 L 1 at Iu, near weak inversion so gm follows Iu, area for the trip match to stage 2; "
             "two fingers, so the drain on o1 is shared", nf=2)
    sch.pmos(f"ML1{upper}1", o1, "pbf", "vdd", 4, 1, "unit pbias device on pbf, stage current Iu, two fingers for less o1 drain", lvt=True, nf=2)
    sch.resistor(f"RF{upper}", o1, a1, 0.35, 655.29, "RF 690 kOhm, 55 mV peak at o1 for 30 mV input")
    sch.pmos(f"MD1{upper}", a1, "vdd", "vdd", 4, 1,
             "off copy of the load geometry on a1, standard Vt because an lvt copy leaked into RF at 125 C", nf=2)
    sch.nmos(f"MN2{upper}", o2, o1, "vss", 2, 1,
             "same device and current as stage 1, so its trip is the stage 1 rest point", nf=2)
    sch.pmos(f"ML2{upper}1", o2, "pbf", "vdd", 4, 1, "unit pbias device on pbf, same load as stage 1", lvt=True, nf=2)
    sch.nmos(f"MN3{upper}", o3, o2, "vss", 0.42, 0.35, "small load on o2, its offset is divided by the stage 2 gain")
    sch.pmos(f"ML3{upper}1", c3, "pbias", "vdd", 4, 1, "unit pbias device, Iu", lvt=True)
    sch.pmos(f"MC3{upper}", o3, "pcas", c3, 4, 1, "unit cascode from pcas, keeps the o3 swing off pbias, two fingers for less o3 drain",
             lvt=True, nf=2)
    sch.nmos(f"MNL{upper}", o2, "pdi", "vss", 0.42, 0.15, "o2 low in pd")
    sch.pmos(f"MPH{upper}", o3, "pdb", "vdd", 0.42, 0.15, "o3 high in pd, so both NOR pull-ups are off")
    sch.nmos(f"MN4{upper}", out, o3, "vss", 0.84, 0.15, "NOR, drives 30 fF in under 1 ns")
    sch.nmos(f"MN5{upper}", out, "pdi", "vss", 0.42, 0.15, "holds the output low in pd")
    sch.pmos(f"MP5{upper}", n4, "pdi", "vdd", 1.68, 0.15, "NOR, in series with MP4")
    sch.pmos(f"MP4{upper}", out, o3, n4, 1.68, 0.15, "NOR, drives 30 fF in under 1 ns")


path("a", "inp", "vc1")
path("b", "inn", "vc2")

# CARRIER-LOSS TIMER
# Each timer is reset high by its own edge and discharged from nbias. A timer that
# charged from pbias moved that line when it was reset and toggled the DC-coupled
# chain with no carrier at ff hot.
sch.section("CARRIER-LOSS TIMER")
sch.nmos("MN11", "vc1h", "vc1", "vss", 0.42, 4, "high trip, weak pull-down")
sch.pmos("MP11", "vc1h", "vc1", "vdd", 1, 0.35, "high trip, vc1h low only for a full high", lvt=True)
for tag, reset in (("A", "vc1h"), ("B", "vc1")):
    timer, sense, flag = f"t{tag.lower()}", f"e{tag.lower()}", f"n{tag.lower()}"
    sch.nmos(f"MNT{tag}", timer, "nbias", "vss", 4, 16, "unit width, L 16 from nbias, about Iu/16")
    sch.pmos(f"MPR{tag}", timer, reset, "vdd", 0.42, 0.15, "reset switch")
    sch.pmos(f"MPQ{tag}", timer, "pdb", "vdd", 0.42, 0.15, "preset in pd")
    sch.mim(f"CT{tag}", timer, "vss", 6.24, 6.24, "timer 78 fF, with Iu/16 about 0.2 us to the trip")
    sch.nmos(f"MN7{tag}", sense, timer, "vss", 0.42, 2, "long L, slow ramp input")
    sch.pmos(f"MP7{tag}", sense, timer, "vdd", 0.42, 2, "long L, slow ramp input", lvt=True)
    sch.nmos(f"MN13{tag}", flag, sense, "vss", 0.42, 0.5, "buffer")
    sch.pmos(f"MP13{tag}", flag, sense, "vdd", 0.84, 0.5, "buffer")

# LOST
sch.nmos("MN8", "lost", "na", "x8", 0.42, 1, "AOI21")
sch.nmos("MN9", "x8", "nb", "vss", 0.42, 1, "AOI21")
sch.nmos("MN10", "lost", "pdi", "vss", 0.42, 0.15, "holds lost low in pd")
sch.pmos("MP8", "y8", "pdi", "vdd", 1, 0.15, "AOI21")
sch.pmos("MP9", "lost", "na", "y8", 0.42, 1, "AOI21", lvt=True)
sch.pmos("MP10", "lost", "nb", "y8", 0.42, 1, "AOI21", lvt=True)

if __name__ == "__main__":
    sch.write(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).with_suffix(".sch"), "eripa_ctrl.py")
