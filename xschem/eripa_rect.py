#!/usr/bin/env python3
"""Types out xschem/eripa_rect.sch, the commutated current-mode rectifier."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from typeout import Schematic  # noqa: E402

sch = Schematic(["ip", "in", "irect", "pol", "pd", "nbias", "ncas", "pbias", "pcas", "vdd", "vss"])

# PD BUFFER
sch.section("PD BUFFER")
sch.pmos("M_pdbp", "pdb", "pd", "vdd", 1, 0.5, "local pd inverter, L 0.5 against leakage at 125 C")
sch.nmos("M_pdbn", "pdb", "pd", "vss", 0.5, 0.5, "local pd inverter")

# CASCODE LINE
sch.section("CASCODE LINE")
sch.pmos("M_ncls", "ncl", "pbias", "vdd", 1, 1, "about 1.3 uA", lvt=True)
sch.nmos("M_ncl", "ncl", "ncl", "vss", 1, 4, "narrow long diode for the nfet cascodes", lvt=True)
sch.nmos("M_ncloff", "ncl", "pd", "vss", 0.42, 0.15, "off switch")

# INPUT STAGE BIAS
# Iq = Iu in each class-AB input, from the width ratio of M_b1src to the pbias unit.
sch.section("INPUT STAGE BIAS")
sch.pmos("M_b1src", "t1", "pbias", "vdd", 4, 1, "Iq from pbias, about 4 uA at tt", lvt=True)
sch.nmos("M_b1n", "t1", "t1", "mid1", 12, 0.5, "replica of the nfet followers", lvt=True)
sch.pmos("M_b1p", "b1", "b1", "mid1", 24, 0.5, "replica of the pfet followers", lvt=True, b="mid1")
sch.resistor("R_b1", "b1", "vss", 0.69, 133.21, "Iq*R rises with temperature as the pfet Vsg falls, so the rest voltage stays near 0.8 V")
sch.nmos("M_t1off", "t1", "pd", "vss", 0.42, 0.15, "off switch")
sch.nmos("M_b1off", "b1", "pd", "vss", 0.42, 0.15, "off switch, empties C_b1 before irect is judged off")
sch.mim("C_t1", "t1", "vss", 16, 16, "0.5 pF, without it t1 and b1 rang with r1 and r2 at ff and -40 C")
sch.mim("C_b1", "b1", "vss", 16, 16, "0.5 pF, as C_t1")

# COMMUTATOR
# pol puts the OTA output that carries the positive half-wave on r1 and the other on r2,
# so both half-waves pass the same r1 stage and output mirror.
sch.section("COMMUTATOR")
for name, source, target, on, off in (("p1", "ip", "r1", "pol", "polb"), ("p2", "ip", "r2", "polb", "pol"),
                                      ("n1", "in", "r1", "polb", "pol"), ("n2", "in", "r2", "pol", "polb")):
    sch.nmos(f"M_swn_{name}", source, on, target, 4, 0.15, "transmission gate, small for little charge at each edge", lvt=True)
    sch.pmos(f"M_swp_{name}", source, off, target, 8, 0.35, "transmission gate, carries the top of the swing at ss", lvt=True)

for k in ("1", "2"):
    r, gn, gp = f"r{k}", f"gn{k}", f"gp{k}"
    sch.section(f"CLASS-AB INPUT R{k}")
    sch.nmos(f"M_nf{k}", gn, "t1", r, 12, 0.5, "takes current pulled from the input, wide for low excursion", lvt=True)
    sch.pmos(f"M_pf{k}", gp, "b1", r, 24, 0.5, "takes current pushed into the input, wide for low excursion", lvt=True, b=r)
    for i in range(2):
        sch.pmos(f"M_un{k}d{i}", gn, gn, "vdd", 2, 1, "pull diode unit", lvt=True)
    for i in range(2):
        sch.nmos(f"M_vp{k}d{i}", f"vp{k}x", gp, "vss", 2, 0.5, "push diode unit", lvt=True)
        sch.nmos(f"M_vp{k}c{i}", gp, "ncl", f"vp{k}x", 4, 1, "cascode, L 1 against DIBL", lvt=True)
    sch.wire_load(f"C_{r}", r, "10f")
    sch.wire_load(f"C_{gn}", gn, "3f")
    sch.wire_load(f"C_{gp}", gp, "3f")
    sch.nmos(f"M_{gp}off", gp, "pd", "vss", 0.42, 0.15, "off switch")

# NET CURRENT OF R1
# Push less pull is exactly the input current, positive while the commutator is right.
sch.section("NET CURRENT OF R1")
for i in range(2):
    sch.nmos(f"M_vo{i}", f"vo{i}", "gp1", "vss", 2, 0.5, "push copy unit, 1:1", lvt=True)
    sch.nmos(f"M_vk{i}", "q", "ncl", f"vo{i}", 4, 1, "cascode, as M_vp1c", lvt=True)
for i in range(2):
    sch.pmos(f"M_uo{i}", "q", "gn1", "vdd", 2, 1, "pull copy unit, 1:1, no cascode because q sits one Vsg below vdd", lvt=True)

# OUTPUT MIRROR
# The cascode gates sit a fixed drop below q, the keep-alive current in R_q, so both
# cascodes stay saturated whatever the mirror's Vsg at that corner and current.
sch.section("OUTPUT MIRROR")
sch.pmos("M_qd", "qx", "q", "vdd", 2, 1, "output mirror diode, near the pull diodes' density at rest", lvt=True)
sch.pmos("M_qc", "q", "pcl", "qx", 8, 1, "cascode, a quarter of the density", lvt=True)
sch.resistor("R_q", "q", "pcl", 0.69, 49.02, "about 0.12 V at ff hot and 0.07 V at tt with the keep-alive")
sch.pmos("M_qo", "qy", "q", "vdd", 2, 1, "output unit, 1:1", lvt=True)
sch.pmos("M_qk", "qz", "pcl", "qy", 8, 1, "output cascode, as M_qc", lvt=True)
sch.pmos("M_qsw", "irect", "pd", "qz", 16, 0.15, "standard-Vt series switch, wide for a small drop, because the lvt pair leaks 40 nA at 125 C in power-down")
sch.nmos("M_qzoff", "qz", "pd", "vss", 0.42, 0.5, "takes the mirror's leakage in power-down")
sch.pmos("M_qoff", "q", "pdb", "vdd", 0.42, 0.15, "off switch")
sch.nmos("M_qka", "qka", "nbias", "vss", 4, 2, "keep-alive Iu/2 through R_q, keeps the mirror biased at the zero crossing")
sch.nmos("M_qkac", "pcl", "ncl", "qka", 4, 1, "cascode, so both keep-alive units see the same Vds", lvt=True)
# On a supply edge q must follow vdd, and M_qd would carry the charge for the ground
# capacitance at q and pcl, which M_qo copies onto irect. C_qka takes part of that charge
# out of the keep-alive current instead, because qka is held by its cascode. More than
# about 10 fF adds lag at 30 mV at ss.
sch.mim("C_qka", "qka", "vdd", 2.25, 2.25, "10 fF, a quarter of the ground capacitance at q and pcl")
sch.nmos("M_qkb", "qkb", "nbias", "vss", 3.86, 2, "takes 96.5 % of the keep-alive back, so the rest current stays positive at ss")
sch.nmos("M_qkbc", "qz", "ncl", "qkb", 4, 1, "cascode, as M_qkac", lvt=True)
sch.wire_load("C_q", "q", "5f")

# POLARITY COMPARATOR
# Compares the voltages of ip and in, which follow the sign of their currents whichever
# input stage they are on.
sch.section("POLARITY COMPARATOR")
for i in range(2):
    sch.nmos(f"M_ct{i}", "ct", "nbias", "vss", 4, 1, "tail unit, Iu")
sch.nmos("M_ca", "cd", "in", "ct", 4, 1, "pair, W 4 L 1 for offset", lvt=True)
sch.nmos("M_cb", "c1", "ip", "ct", 4, 1, "pair", lvt=True)
sch.pmos("M_cla", "cd", "cd", "vdd", 2, 0.5, "load diode", lvt=True)
sch.pmos("M_clb", "c1", "cd", "vdd", 2, 0.5, "load mirror", lvt=True)
sch.pmos("M_cs", "c2", "c1", "vdd", 2, 0.5, "second stage, trips at the load's balance", lvt=True)
sch.nmos("M_css", "c2", "nbias", "vss", 4, 1, "second stage load, half the tail as M_cs carries at balance")
sch.pmos("M_c1off", "c1", "pdb", "vdd", 0.42, 0.15, "off switch")
sch.nmos("M_c2off", "c2", "pd", "vss", 0.42, 0.15, "off switch")
sch.pmos("M_c3p", "c3", "c2", "vdd", 0.84, 0.15, "inverter")
sch.nmos("M_c3n", "c3", "c2", "vss", 0.42, 0.15, "inverter")
# Cross-coupled, so that each phase rises only after the other has fallen and the
# commutator never joins ip and in.
sch.pmos("M_polp1", "polx", "pd", "vdd", 2.52, 0.15, "NOR3 with pd and polb")
sch.pmos("M_polp2", "poly", "polb", "polx", 2.52, 0.15, "NOR3 with pd and polb")
sch.pmos("M_polp3", "pol", "c3", "poly", 2.52, 0.15, "NOR3 with pd and polb")
sch.nmos("M_poln1", "pol", "c3", "vss", 0.42, 0.15, "NOR3 with pd and polb")
sch.nmos("M_poln2", "pol", "pd", "vss", 0.42, 0.15, "NOR3 with pd and polb")
sch.nmos("M_poln3", "pol", "polb", "vss", 0.42, 0.15, "NOR3 with pd and polb")
sch.pmos("M_pbp1", "polbx", "pd", "vdd", 2.52, 0.15, "NOR3 with pd and pol, both switch phases off in power-down")
sch.pmos("M_pbp2", "polby", "pol", "polbx", 2.52, 0.15, "NOR3 with pd and pol")
sch.pmos("M_pbp3", "polb", "c2", "polby", 2.52, 0.15, "NOR3 with pd and pol")
sch.nmos("M_pbn1", "polb", "c2", "vss", 0.42, 0.15, "NOR3 with pd and pol")
sch.nmos("M_pbn2", "polb", "pd", "vss", 0.42, 0.15, "NOR3 with pd and pol")
sch.nmos("M_pbn3", "polb", "pol", "vss", 0.42, 0.15, "NOR3 with pd and pol")
sch.wire_load("C_c1", "c1", "2f")
sch.wire_load("C_c2", "c2", "2f")

sch.write(Path(__file__).with_suffix(".sch"), "eripa_rect.py")
