#!/usr/bin/env python3
"""Types out xschem/eripa_hold.sch, the dual peak hold, from the device list below."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from typeout import Schematic  # noqa: E402

sch = Schematic(["irect", "pol", "vc1", "vc2", "lost", "out", "pd", "bias_ok",
                 "nbias", "ncas", "pbias", "pcas", "vdd", "vss"])
nmos, pmos, resistor, mim = sch.nmos, sch.pmos, sch.resistor, sch.mim

# LOGIC GATES
# L 0.25 instead of the minimum, because minimum-length gates leak about 0.15 uA each at
# ff hot and the block drew 1.2 uA in power-down. The track switch still opens within
# 1.4 ns of the control edge at ss.
LOGIC_L = 0.25


def inverter(name, a, y, why, long=False):
    sch.inverter(name, a, y, why, l=0.5 if long else LOGIC_L)


def nand2(name, a, b, y, why):
    sch.nand2(name, a, b, y, why, l=LOGIC_L)


def nor2(name, a, b, y, why):
    sch.nor2(name, a, b, y, why, l=LOGIC_L)


# RELEASE AFTER BIAS_OK
inverter("pdb", "pd", "pdb", "local pd buffer")
nand2("relb", "bias_ok", "pdb", "relb", "reset until bias runs")
inverter("rel", "relb", "rel", "release")

# HOLDER LATCH
# The latch changes state only when vc1 and vc2 have both moved, so a supply
# edge that flips one control path alone leaves the holders where they are.
inverter("vc1b", "vc1", "vc1b", "control input")
inverter("vc2b", "vc2", "vc2b", "control input")
nand2("set", "vc1", "vc2b", "setb", "set: vc1 high, vc2 low")
nand2("rst", "vc1b", "vc2", "rstb", "reset: vc1 low, vc2 high")
nand2("q", "setb", "qb", "q", "latch")
nand2("qb", "rstb", "q", "qb", "latch")

# NON-OVERLAP DELAY
inverter("d1", "q", "d1", "non-overlap delay, L 0.5", long=True)
inverter("d2", "d1", "qd", "non-overlap delay, L 0.5", long=True)
inverter("d3", "qd", "d3", "non-overlap delay, L 0.5", long=True)
inverter("d4", "d3", "qdd", "non-overlap delay, L 0.5", long=True)
inverter("qdb", "qd", "qdb", "output steering phase")

# TRACK PHASES, BOTH DURING LOST
nor2("ta0", "qb", "d3", "ta0", "A tracks after q and qdd high")
nor2("tb0", "q", "qdd", "tb0", "B tracks after q and qdd low")
nor2("tab", "ta0", "lost", "tab", "lost joins both holders")
nor2("tbb", "tb0", "lost", "tbb", "lost joins both holders")
inverter("ta", "tab", "ta", "switch drive")
inverter("tb", "tbb", "tb", "switch drive")

# IL_HIGH WINDOW, TRACK START TO ZERO CROSSING
inverter("polb", "pol", "polb", "pol buffer")
nand2("x1", "q", "polb", "x1", "q xor pol")
nand2("x2", "qb", "pol", "x2", "q xor pol")
nand2("win", "x1", "x2", "win", "q xor pol")
nor2("wl", "win", "lost", "wlb", "window or lost")
nor2("ilh", "wlb", "relb", "ilh", "IL_high enable")

# TRACKING LOOP
# M3 and the M1a family are lvt and wide so that X stays below vdd - 0.35 V at the slow cold
# corner. W2 devices put X at 1.47 V at ss (hold bench); W16 puts T at 0.58 V at full scale and X
# at 1.22 V.
nmos("M1A", "xc", "t", "vss", 16, 2, "M1a, held current, W 16 for headroom at ss", lvt=True)
nmos("M1AC", "irect", "ncas", "xc", 2, 0.5, "M1a cascode, keeps its Vds equal to the copies'", lvt=True)
nmos("M3", "d3n", "irect", "t", 16, 0.5, "follower, charges T, W 16 for headroom at ss", lvt=True)
pmos("MLIM1", "d3n", "pbias", "vdd", 4, 1, "M3 current limit, two units", lvt=True)
pmos("MLIM2", "d3n", "pbias", "vdd", 4, 1, "M3 current limit, two units", lvt=True)

# X COMPENSATION
# RZ and CZ make X resistive above about 5 MHz, so the loop crosses as one integrator at a tenth of
# full scale, where M3 runs at IL_low. Without them the loop is two integrators there and rings, and
# the held value moved by 70 % between 5 and 35 degrees of lateness.
resistor("RZ", "irect", "xz", 0.69, 196.14, "loop zero at X, about 100 kOhm")
mim("CZ", "xz", "vss", 13.4, 13.4, "loop zero at X, about 0.35 pF, seven times the X node")

# X CLAMP
# While M3 is off, X is held below its engaged level so the loop can re-engage. The level shift
# is lvt, because a standard-Vt shift sits above M3's turn-on at ff hot (0.54 uA into X at a tenth
# of full scale) and is pinned at vdd at ss. The lvt clamp leaks about 30 nA at ff hot and 0.3 nA
# at tt, and it holds X 0.15 to 0.25 V below its engaged level.
pmos("MCLS", "g", "pbias", "vdd", 1, 1.5, "clamp bias, a sixth of Iu, sets the level with MCLF", lvt=True)
pmos("MCLF", "vss", "t", "g", 1, 2, "level shift from T, W sets the clamp level", lvt=True, b="g")
nmos("MCLX", "vdd", "g", "irect", 0.42, 1, "clamp device, off while M3 conducts", lvt=True)

# DISCHARGE PATH
nmos("MILH", "ilh_s", "ilh", "t", 0.42, 0.15, "IL_high switch")
nmos("MIH1", "ilh_s", "nbias", "vss", 1, 4, "IL_high, four long units, sized at ss for release")
nmos("MIH2", "ilh_s", "nbias", "vss", 1, 4, "IL_high, four long units, sized at ss for release")
nmos("MIH3", "ilh_s", "nbias", "vss", 1, 4, "IL_high, four long units, sized at ss for release")
nmos("MIH4", "ilh_s", "nbias", "vss", 1, 4, "IL_high, four long units, sized at ss for release")
nmos("MILL", "ill_s", "rel", "t", 0.42, 0.15, "IL_low switch, on after release")
nmos("MIL1", "ill_s", "nbias", "vss", 0.5, 16, "IL_low, four units, sets gm3 at the peak")
nmos("MIL2", "ill_s", "nbias", "vss", 0.5, 16, "IL_low, four units, sets gm3 at the peak")
nmos("MIL3", "ill_s", "nbias", "vss", 0.5, 16, "IL_low, four units, sets gm3 at the peak")
nmos("MIL4", "ill_s", "nbias", "vss", 0.5, 16, "IL_low, four units, sets gm3 at the peak")

# HOLD CAPACITORS AND SWITCHES
# A series resistor puts a zero at about 60 MHz in the follower's load, so M1A sees T
# before the hold capacitor does. Without it the loop rings and holds 10 % high at full scale.
# Keep R times CL near 2.5 ns. A 50 kOhm resistor with 1 pF gave more phase margin, but the
# capacitor then lagged T at the peak and the output came out 35 % low.
mim("CLA", "ca", "vss", 16, 16, "CLA, 0.5 pF")
mim("CLB", "cb", "vss", 16, 16, "CLB, 0.5 pF")
resistor("RSA", "t", "sa", 0.69, 9.65, "loop zero, about 5 kOhm, 2.5 ns with CLA")
resistor("RSB", "t", "sb", 0.69, 9.65, "loop zero, about 5 kOhm, 2.5 ns with CLB")
nmos("MSA", "sa", "ta", "ca", 0.84, 0.15, "SA, lvt for on-resistance at 0.7 V", lvt=True)
nmos("MSAD", "ca", "tab", "ca", 0.42, 0.15, "SA dummy, half size, cancels injection", lvt=True)
nmos("MSB", "sb", "tb", "cb", 0.84, 0.15, "SB, lvt for on-resistance at 0.7 V", lvt=True)
nmos("MSBD", "cb", "tbb", "cb", 0.42, 0.15, "SB dummy, half size, cancels injection", lvt=True)

# HOLDER COPIES AND STEERING
nmos("M1BA", "ca_c", "ca", "vss", 16, 2, "copy of M1a for holder A, same W and L", lvt=True)
nmos("M1BAC", "da", "ncas", "ca_c", 2, 0.5, "copy cascode", lvt=True)
nmos("M1BB", "cb_c", "cb", "vss", 16, 2, "copy of M1a for holder B, same W and L", lvt=True)
nmos("M1BBC", "db", "ncas", "cb_c", 2, 0.5, "copy cascode", lvt=True)
nmos("MOA", "od", "qdb", "da", 1, 0.15, "OA, A drives out while it holds", lvt=True)
nmos("MDA", "dump", "qd", "da", 1, 0.15, "A to replica while it tracks", lvt=True)
nmos("MOB", "od", "qd", "db", 1, 0.15, "OB, B drives out while it holds", lvt=True)
nmos("MDB", "dump", "qdb", "db", 1, 0.15, "B to replica while it tracks", lvt=True)
pmos("MDUMP", "dump", "dump", "vdd", 8, 1, "replica of the output diode", lvt=True)

# OUTPUT MIRROR
# L 3 for the ff hot corner. At L 1 MOO gave 5 % more than MOD at full scale and 13 % more at a
# tenth there, which put +16 % on the capture at a tenth. L 3 raises Vsg and brings that to +9 %.
pmos("MOD", "odm", "od", "vdd", 8, 3, "output mirror input, wide for subthreshold matching, L 3", lvt=True)
pmos("MODC", "od", "pcas", "odm", 4, 1, "input cascode, low-voltage", lvt=True)
pmos("MOO", "o1m", "od", "vdd", 8, 3, "output mirror, 1:1", lvt=True)
pmos("MOOC", "o1", "pcas", "o1m", 4, 1, "output cascode", lvt=True)

# OUTPUT FILTER
RL_LENGTH = 80.2  # um, sets out = A at typical with the OTA, rectifier and control paths as they stand
resistor("RL", "o1", "vss", 0.69, RL_LENGTH, "RL, sets the gain, about 38 kOhm")
mim("CO1", "o1", "vss", 30, 30, "first section, about 70 ns with RL")
resistor("R2", "o1", "out", 0.69, RL_LENGTH, "second section, equal to RL")
mim("CO2", "out", "vss", 19, 19, "second section, about 70 ns with the 1 pF load")

# POWER-DOWN CLAMPS
for node in ["irect", "t", "ca", "cb", "g", "o1", "out"]:
    nmos(f"MPD_{node}", node, "relb", "vss", 0.42, 0.15, "power-down clamp")
pmos("MPD_od", "od", "rel", "vdd", 0.42, 0.15, "power-down, mirror off")
pmos("MPD_d3n", "d3n", "rel", "vdd", 0.42, 0.15, "power-down, M3 off")

if __name__ == "__main__":
    sch.write(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).with_suffix(".sch"), "eripa_hold.py")
