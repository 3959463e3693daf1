#!/usr/bin/env python3
"""Types out xschem/eripa_hold.sch, the dual peak hold, from the device list below."""

import sys
from pathlib import Path

PDK = "sky130_fd_pr/"
PORTS = ["irect", "pol", "vc1", "vc2", "lost", "out", "pd", "bias_ok",
         "nbias", "ncas", "pbias", "pcas", "vdd", "vss"]

# pin offsets of the kit symbols, rotation 0
PINS = {
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "res": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    "cap": {"c0": (0, -30), "c1": (0, 30)},
}

devices = []


def nmos(name, d, g, s, w, l, why, lvt=False, nf=1, b="vss"):
    model = "nfet_01v8_lvt" if lvt else "nfet_01v8"
    devices.append(("nfet", name, model, {"D": d, "G": g, "S": s, "B": b},
                    f"L={l} W={w} nf={nf} mult=1 model={model} spiceprefix=X", why))


def pmos(name, d, g, s, w, l, why, lvt=False, nf=1, b="vdd"):
    model = "pfet_01v8_lvt" if lvt else "pfet_01v8"
    devices.append(("pfet", name, model, {"D": d, "G": g, "S": s, "B": b},
                    f"L={l} W={w} nf={nf} mult=1 model={model} spiceprefix=X", why))


def resistor(name, p, m, w, l, why):
    devices.append(("res", name, "res_high_po", {"P": p, "M": m, "B": "vss"},
                    f"W={w} L={l} model=res_high_po spiceprefix=X mult=1", why))


def mim(name, top, bottom, w, l, why):
    devices.append(("cap", name, "cap_mim_m3_1", {"c0": top, "c1": bottom},
                    f"model=cap_mim_m3_1 W={w} L={l} MF=1 spiceprefix=X", why))


def wire_load(name, node, value):
    devices.append(("capa", name, None, {"p": node, "m": "vss"}, f"value={value}",
                    "wire load, estimate"))


# LOGIC GATES, MINIMUM SIZE
def inverter(name, a, y, why, long=False, l=None):
    if l is None:
        l = 0.5 if long else 0.15
    nmos(f"MN_{name}", y, a, "vss", 0.42, l, why)
    pmos(f"MP_{name}", y, a, "vdd", 0.84, l, why)


def nand2(name, a, b, y, why):
    nmos(f"MNA_{name}", y, a, f"{name}_n", 0.84, 0.15, why)
    nmos(f"MNB_{name}", f"{name}_n", b, "vss", 0.84, 0.15, why)
    pmos(f"MPA_{name}", y, a, "vdd", 0.84, 0.15, why)
    pmos(f"MPB_{name}", y, b, "vdd", 0.84, 0.15, why)


def nor2(name, a, b, y, why):
    nmos(f"MNA_{name}", y, a, "vss", 0.42, 0.15, why)
    nmos(f"MNB_{name}", y, b, "vss", 0.42, 0.15, why)
    pmos(f"MPA_{name}", f"{name}_p", a, "vdd", 1.68, 0.15, why)
    pmos(f"MPB_{name}", y, b, f"{name}_p", 1.68, 0.15, why)


# RELEASE AFTER BIAS_OK
inverter("pdb", "pd", "pdb", "local pd buffer")
nand2("relb", "bias_ok", "pdb", "relb", "reset until bias runs")
inverter("rel", "relb", "rel", "release")

# CAPTURE DELAY
# Four inverters of L 3 delay vc1 and vc2 by about 13 to 16 ns at typical. The rectified
# current peaks 10 to 50 degrees after vid (300 to 30 mV), and the tracking loop needs
# about 10 ns more to reach it. Without the delay the output was 14 % low at 300 mV and
# 33 % low at 84 mV in the detector at tt.
for path in ("vc1", "vc2"):
    nodes = [path, f"{path}_d1", f"{path}_d2", f"{path}_d3", f"{path}d"]
    for k in range(4):
        inverter(f"{path}dl{k}", nodes[k], nodes[k + 1], "capture delay, L 3", l=3)

# HOLDER LATCH
# The latch changes state only when vc1 and vc2 have both moved, so a supply
# edge that flips one control path alone leaves the holders where they are.
inverter("vc1b", "vc1d", "vc1b", "control input")
inverter("vc2b", "vc2d", "vc2b", "control input")
nand2("set", "vc1d", "vc2b", "setb", "set: vc1 high, vc2 low")
nand2("rst", "vc1b", "vc2d", "rstb", "reset: vc1 low, vc2 high")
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
# M3 and the M1a family are lvt so that X stays below vdd - 0.35 V at the slow cold corner.
nmos("M1A", "xc", "t", "vss", 2, 2, "M1a, held current, lvt, L 2 for matching to the copies", lvt=True)
nmos("M1AC", "irect", "ncas", "xc", 2, 0.5, "M1a cascode, keeps its Vds equal to the copies'", lvt=True)
nmos("M3", "d3n", "irect", "t", 2, 0.5, "follower, charges T", lvt=True)
pmos("MLIM1", "d3n", "pbias", "vdd", 4, 1, "M3 current limit, two units", lvt=True)
pmos("MLIM2", "d3n", "pbias", "vdd", 4, 1, "M3 current limit, two units", lvt=True)

# X CLAMP
# While M3 is off, X is held a little below its engaged level so the loop re-engages within a few ns.
# The standard-Vt level shift puts the clamp about 0.4 V above T, just under M3's turn-on at a
# tenth of full scale. An lvt shift left X 0.35 V short of it, and a small signal could not slew
# X back up before the hold instant.
pmos("MCLS", "g", "pbias", "vdd", 1, 4, "clamp bias, a fraction of Iu", lvt=True)
pmos("MCLF", "vss", "t", "g", 1, 2, "level shift from T, standard Vt, W sets the clamp level", b="g")
nmos("MCLX", "vdd", "g", "irect", 0.42, 1, "clamp device, off while M3 conducts", lvt=True)

# DISCHARGE PATH
nmos("MILH", "ilh_s", "ilh", "t", 0.42, 0.15, "IL_high switch")
nmos("MIH1", "ilh_s", "nbias", "vss", 1, 4, "IL_high, two long units", )
nmos("MIH2", "ilh_s", "nbias", "vss", 1, 4, "IL_high, two long units")
nmos("MILL", "ill_s", "rel", "t", 0.42, 0.15, "IL_low switch, on after release")
nmos("MIL", "ill_s", "nbias", "vss", 0.5, 16, "IL_low, keep-alive for M3")

# HOLD CAPACITORS AND SWITCHES
# A series resistor puts a zero at about 60 MHz in the follower's load, so M1A sees T
# before the hold capacitor does. Without it the loop rings and holds 10 % high at full scale.
mim("CLA", "ca", "vss", 16, 16, "CLA, 0.5 pF")
mim("CLB", "cb", "vss", 16, 16, "CLB, 0.5 pF")
resistor("RSA", "t", "sa", 1, 15, "loop zero, about 5 kOhm, 2.5 ns with CLA")
resistor("RSB", "t", "sb", 1, 15, "loop zero, about 5 kOhm, 2.5 ns with CLB")
nmos("MSA", "sa", "ta", "ca", 0.84, 0.15, "SA, lvt for on-resistance at 0.7 V", lvt=True)
nmos("MSAD", "ca", "tab", "ca", 0.42, 0.15, "SA dummy, half size, cancels injection", lvt=True)
nmos("MSB", "sb", "tb", "cb", 0.84, 0.15, "SB, lvt for on-resistance at 0.7 V", lvt=True)
nmos("MSBD", "cb", "tbb", "cb", 0.42, 0.15, "SB dummy, half size, cancels injection", lvt=True)

# HOLDER COPIES AND STEERING
nmos("M1BA", "ca_c", "ca", "vss", 2, 2, "copy of M1a for holder A", lvt=True)
nmos("M1BAC", "da", "ncas", "ca_c", 2, 0.5, "copy cascode", lvt=True)
nmos("M1BB", "cb_c", "cb", "vss", 2, 2, "copy of M1a for holder B", lvt=True)
nmos("M1BBC", "db", "ncas", "cb_c", 2, 0.5, "copy cascode", lvt=True)
nmos("MOA", "od", "qdb", "da", 1, 0.15, "OA, A drives out while it holds", lvt=True)
nmos("MDA", "dump", "qd", "da", 1, 0.15, "A to replica while it tracks", lvt=True)
nmos("MOB", "od", "qd", "db", 1, 0.15, "OB, B drives out while it holds", lvt=True)
nmos("MDB", "dump", "qdb", "db", 1, 0.15, "B to replica while it tracks", lvt=True)
pmos("MDUMP", "dump", "dump", "vdd", 8, 1, "replica of the output diode", lvt=True)

# OUTPUT MIRROR
pmos("MOD", "odm", "od", "vdd", 8, 1, "output mirror input, wide for subthreshold matching", lvt=True)
pmos("MODC", "od", "pcas", "odm", 4, 1, "input cascode, low-voltage", lvt=True)
pmos("MOO", "o1m", "od", "vdd", 8, 1, "output mirror, 1:1", lvt=True)
pmos("MOOC", "o1", "pcas", "o1m", 4, 1, "output cascode", lvt=True)

# OUTPUT FILTER
RL_LENGTH = 112.5  # um, sets out = A at typical (3 % below the hold bench value, for the rectifier gain)
resistor("RL", "o1", "vss", 1, RL_LENGTH, "RL, sets the gain, about 38 kOhm")
mim("CO1", "o1", "vss", 30, 30, "first section, about 70 ns with RL")
resistor("R2", "o1", "out", 1, RL_LENGTH, "second section, equal to RL")
mim("CO2", "out", "vss", 19, 19, "second section, about 70 ns with the 1 pF load")

# POWER-DOWN CLAMPS
for node in ["irect", "t", "ca", "cb", "g", "o1", "out"]:
    nmos(f"MPD_{node}", node, "relb", "vss", 0.42, 0.15, "power-down clamp")
pmos("MPD_od", "od", "rel", "vdd", 0.42, 0.15, "power-down, mirror off")
pmos("MPD_d3n", "d3n", "rel", "vdd", 0.42, 0.15, "power-down, M3 off")

# WIRE LOADS
for node, value in [("irect", "20f"), ("t", "15f"), ("ca", "10f"), ("cb", "10f"),
                    ("out", "10f"), ("od", "10f")]:
    wire_load(f"CW_{node}", node, value)


def emit(path):
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             "T {Typed out by eripa_hold.py. Edit the script, not this file.} -600 -800 0 0 0.3 0.3 {}",
             ]
    for i, port in enumerate(PORTS):
        lines.append(f"C {{iopin.sym}} -600 {-600 + 20 * i} 0 0 {{name=p{i + 1} lab={port}}}")
    label = 0
    for k, (kind, name, model, pins, params, why) in enumerate(devices):
        x = 400 * (k % 12)
        y = 300 * (k // 12)
        if kind == "capa":
            lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} {params} m=1}}")
            offsets = {"p": (0, -30), "m": (0, 30)}
        else:
            sym = model if kind in ("nfet", "pfet") else model
            lines.append(f"C {{{PDK}{sym}.sym}} {x} {y} 0 0 {{name={name} {params}}}")
            offsets = PINS[kind]
        for pin, net in pins.items():
            dx, dy = offsets[pin]
            label += 1
            flip = 0 if dx < 0 else 1
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} lab={net}}}")
        lines.append(f"T {{{why}}} {x + 40} {y - 20} 0 0 0.15 0.15 {{}}")
    Path(path).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    emit(sys.argv[1] if len(sys.argv) > 1 else Path(__file__).with_suffix(".sch"))
