"""Device list to xschem schematic, shared by the scripts that type out eripa_ctrl and eripa_hold."""

from pathlib import Path

PDK = "sky130_fd_pr/"

RESISTOR_WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}

# pin offsets of the kit symbols, rotation 0
PINS = {
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet": {"S": (20, -30), "G": (-20, 0), "D": (20, 30), "B": (20, 0)},
    "res": {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    "cap": {"c0": (0, -30), "c1": (0, 30)},
    "capa": {"p": (0, -30), "m": (0, 30)},
}


class Schematic:
    def __init__(self, ports):
        self.ports = ports
        self.items = []

    # DEVICES
    def nmos(self, name, d, g, s, w, l, why, lvt=False, nf=1, b="vss"):
        model = "nfet_01v8_lvt" if lvt else "nfet_01v8"
        self.items.append(("nfet", name, model, {"D": d, "G": g, "S": s, "B": b},
                           f"L={l} W={w} nf={nf} mult=1 model={model} spiceprefix=X", why))

    def pmos(self, name, d, g, s, w, l, why, lvt=False, nf=1, b="vdd"):
        model = "pfet_01v8_lvt" if lvt else "pfet_01v8"
        self.items.append(("pfet", name, model, {"D": d, "G": g, "S": s, "B": b},
                           f"L={l} W={w} nf={nf} mult=1 model={model} spiceprefix=X", why))

    # The kit's layout generators draw res_high_po only at these widths.
    def resistor(self, name, p, m, w, l, why, body="vss"):
        width = RESISTOR_WIDTHS[w]
        self.items.append(("res", name, f"res_high_po_{width}", {"P": p, "M": m, "B": body},
                           f"L={l} model=res_high_po_{width} spiceprefix=X mult=1", why))

    def mim(self, name, top, bottom, w, l, why):
        self.items.append(("cap", name, "cap_mim_m3_1", {"c0": top, "c1": bottom},
                           f"model=cap_mim_m3_1 W={w} L={l} MF=1 spiceprefix=X", why))

    def wire_load(self, name, node, value, to="vss", why="wire load, estimate"):
        self.items.append(("capa", name, None, {"p": node, "m": to}, f"value={value}", why))

    def section(self, title):
        self.items.append(("section", title, None, {}, "", ""))

    # GATES, MINIMUM SIZE UNLESS GIVEN
    def inverter(self, name, a, y, why, l=0.15):
        self.nmos(f"MN_{name}", y, a, "vss", 0.42, l, why)
        self.pmos(f"MP_{name}", y, a, "vdd", 0.84, l, why)

    def nand2(self, name, a, b, y, why, l=0.15):
        self.nmos(f"MNA_{name}", y, a, f"{name}_n", 0.84, l, why)
        self.nmos(f"MNB_{name}", f"{name}_n", b, "vss", 0.84, l, why)
        self.pmos(f"MPA_{name}", y, a, "vdd", 0.84, l, why)
        self.pmos(f"MPB_{name}", y, b, "vdd", 0.84, l, why)

    def nor2(self, name, a, b, y, why, l=0.15):
        self.nmos(f"MNA_{name}", y, a, "vss", 0.42, l, why)
        self.nmos(f"MNB_{name}", y, b, "vss", 0.42, l, why)
        self.pmos(f"MPA_{name}", f"{name}_p", a, "vdd", 1.68, l, why)
        self.pmos(f"MPB_{name}", y, b, f"{name}_p", 1.68, l, why)

    # OUTPUT
    def text(self, generator):
        lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
                 f"T {{Typed out by {generator}. Edit the script, not this file.}} -600 -800 0 0 0.3 0.3 {{}}"]
        for index, port in enumerate(self.ports):
            lines.append(f"C {{iopin.sym}} -600 {-600 + 20 * index} 0 0 {{name=p{index + 1} lab={port}}}")
        label = 0
        column, row = 0, 0
        for kind, name, model, pins, params, why in self.items:
            if kind == "section":
                if column:
                    column, row = 0, row + 1
                lines.append(f"T {{{name}}} 0 {300 * row - 120} 0 0 0.3 0.3 {{}}")
                continue
            x, y = 400 * column, 300 * row
            if kind == "capa":
                lines.append(f"C {{capa.sym}} {x} {y} 0 0 {{name={name} {params} m=1}}")
            else:
                lines.append(f"C {{{PDK}{model}.sym}} {x} {y} 0 0 {{name={name} {params}}}")
            for pin, net in pins.items():
                dx, dy = PINS[kind][pin]
                label += 1
                flip = 0 if dx < 0 else 1
                lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} lab={net}}}")
            lines.append(f"T {{{why}}} {x + 40} {y - 20} 0 0 0.15 0.15 {{}}")
            column += 1
            if column == 12:
                column, row = 0, row + 1
        return "\n".join(lines) + "\n"

    def write(self, path, generator):
        Path(path).write_text(self.text(generator))
