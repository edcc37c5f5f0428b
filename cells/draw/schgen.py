"""Write a leaf cell as an xschem schematic (lab_pin style) or as the SPICE xschem would give.

Devices are records: kind, name, nodes, params, note. Kinds: nfet, pfet, nfet_lvt, pfet_lvt,
res_high_po, res_xhigh_po, mim, wire (capa).
"""

FET_AREAS = {
    "ad": "'int((nf+1)/2) * W/nf * 0.29'",
    "pd": "'2*int((nf+1)/2) * (W/nf + 0.29)'",
    "as": "'int((nf+2)/2) * W/nf * 0.29'",
    "ps": "'2*int((nf+2)/2) * (W/nf + 0.29)'",
}

SYMBOL = {
    "nfet": ("sky130_fd_pr/nfet_01v8.sym", "nfet_01v8"),
    "pfet": ("sky130_fd_pr/pfet_01v8.sym", "pfet_01v8"),
    "nfet_lvt": ("sky130_fd_pr/nfet_01v8_lvt.sym", "nfet_01v8_lvt"),
    "pfet_lvt": ("sky130_fd_pr/pfet_01v8_lvt.sym", "pfet_01v8_lvt"),
    "res_high_po": ("sky130_fd_pr/res_high_po.sym", "res_high_po"),
    "res_xhigh_po": ("sky130_fd_pr/res_xhigh_po.sym", "res_xhigh_po"),
    "res_generic_nd": ("sky130_fd_pr/res_generic_nd.sym", "res_generic_nd"),
    "res_generic_pd": ("sky130_fd_pr/res_generic_pd.sym", "res_generic_pd"),
    "res_iso_pw": ("sky130_fd_pr/res_iso_pw.sym", "res_iso_pw"),
    "mim": ("sky130_fd_pr/cap_mim_m3_1.sym", "cap_mim_m3_1"),
    "wire": ("devices/capa.sym", None),
}

# pin offsets from the symbol origin, in netlist order
PINS = {
    "nmos": [(20, -30), (-20, 0), (20, 30), (20, 0)],      # d g s b
    "pmos": [(20, 30), (-20, 0), (20, -30), (20, 0)],      # d g s b
    "res": [(0, 30), (0, -30), (-20, 0)],                  # m p b (netlist: r0 r1 b)
    "cap": [(0, -30), (0, 30)],                            # c0 c1
}


RESISTORS = ("res_high_po", "res_xhigh_po", "res_generic_nd", "res_generic_pd", "res_iso_pw")


class Cell:
    def __init__(self, name, title, ports):
        self.name = name
        self.title = title
        self.ports = ports          # list of (name, dir) with dir in I, O, B
        self.items = []             # ("section", text) or ("device", record)

    def section(self, text):
        self.items.append(("section", text))

    def dev(self, kind, name, nodes, note="", **params):
        self.items.append(("device", dict(kind=kind, name=name, nodes=nodes, params=params, note=note)))

    def fet(self, kind, name, d, g, s, b, W, L, nf=1, mult=1, note=""):
        self.dev(kind, name, [d, g, s, b], note, W=W, L=L, nf=nf, mult=mult)

    def devices(self):
        return [item for tag, item in self.items if tag == "device"]

    # ------------------------------------------------------------ spice
    def spice_line(self, rec):
        kind, p, n = rec["kind"], rec["params"], rec["nodes"]
        if kind in ("nfet", "pfet", "nfet_lvt", "pfet_lvt"):
            model = SYMBOL[kind][1]
            return (f"X{rec['name']} {' '.join(n)} sky130_fd_pr__{model} L={fmt(p['L'])} W={fmt(p['W'])} "
                    f"nf={p['nf']} ad={FET_AREAS['ad']} as={FET_AREAS['as']} pd={FET_AREAS['pd']} "
                    f"ps={FET_AREAS['ps']} nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 "
                    f"mult={p['mult']} m={p['mult']}")
        if kind == "res_iso_pw":
            return (f"X{rec['name']} {' '.join(n)} sky130_fd_pr__res_iso_pw W={fmt(p['W'])} L={fmt(p['L'])} "
                    f"m={p.get('mult', 1)}")
        if kind in RESISTORS:
            model = SYMBOL[kind][1]
            return (f"X{rec['name']} {' '.join(n)} sky130_fd_pr__{model} W={fmt(p['W'])} L={fmt(p['L'])} "
                    f"mult={p.get('mult', 1)} m={p.get('mult', 1)}")
        if kind == "mim":
            return (f"X{rec['name']} {' '.join(n)} sky130_fd_pr__cap_mim_m3_1 W={fmt(p['W'])} L={fmt(p['L'])} "
                    f"MF={p.get('MF', 1)} m={p.get('MF', 1)}")
        if kind == "wire":
            return f"C{rec['name']} {' '.join(n)} {p['value']} m=1"
        raise ValueError(kind)

    def spice(self):
        pins = " ".join(name for name, _ in self.ports)
        lines = [f"** {self.name} (generated prototype)", f".subckt {self.name} {pins}"]
        for rec in self.devices():
            lines.append(self.spice_line(rec))
        lines.append(".ends")
        return "\n".join(lines) + "\n"

    # ------------------------------------------------------------ xschem
    def schematic(self, columns=8, pitch_x=420, pitch_y=220):
        out = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        out.append(f"T {{{self.title}}} -600 -1400 0 0 0.6 0.6 {{}}")
        out.append(f"T {{Written by cells/draw/{self.name}.py: edit that script and rerun make draw}}"
                   " -600 -1340 0 0 0.3 0.3 {}")
        sym = {"I": "devices/ipin.sym", "O": "devices/opin.sym", "B": "devices/iopin.sym"}
        y = -1300
        for index, (name, direction) in enumerate(self.ports):
            out.append(f"C {{{sym[direction]}}} -600 {y} 0 0 {{name=p{index + 1} lab={name}}}")
            y += 20
        label = [0]

        def lab(x, yy, net):
            label[0] += 1
            out.append(f"C {{devices/lab_pin.sym}} {x} {yy} 0 0 {{name=l{label[0]} lab={net}}}")

        row_y = y + 80
        col = 0
        for tag, item in self.items:
            if tag == "section":
                if col:
                    row_y += pitch_y
                    col = 0
                out.append(f"T {{{item}}} -200 {row_y} 0 0 0.5 0.5 {{}}")
                row_y += 120
                continue
            x = col * pitch_x
            yy = row_y
            rec = item
            kind, p, n = rec["kind"], rec["params"], rec["nodes"]
            symbol, model = SYMBOL[kind]
            if kind in ("nfet", "pfet", "nfet_lvt", "pfet_lvt"):
                body = (f"name={rec['name']}\n"
                        f"L={fmt(p['L'])}\nW={fmt(p['W'])}\nnf={p['nf']}\nmult={p['mult']}\n"
                        f"ad=\"{FET_AREAS['ad']}\"\npd=\"{FET_AREAS['pd']}\"\n"
                        f"as=\"{FET_AREAS['as']}\"\nps=\"{FET_AREAS['ps']}\"\n"
                        f"nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\nsa=0 sb=0 sd=0\n"
                        f"model={model}\nspiceprefix=X\n")
                out.append(f"C {{{symbol}}} {x} {yy} 0 0 {{{body}}}")
                pins = PINS["nmos" if kind.startswith("n") else "pmos"]
            elif kind in RESISTORS:
                body = (f"name={rec['name']}\nW={fmt(p['W'])}\nL={fmt(p['L'])}\nmodel={model}\n"
                        f"spiceprefix=X\nmult={p.get('mult', 1)}")
                out.append(f"C {{{symbol}}} {x} {yy} 0 0 {{{body}}}")
                pins = PINS["res"]
            elif kind == "mim":
                body = (f"name={rec['name']}\nW={fmt(p['W'])}\nL={fmt(p['L'])}\nMF={p.get('MF', 1)}\n"
                        f"model=cap_mim_m3_1\nspiceprefix=X")
                out.append(f"C {{{symbol}}} {x} {yy} 0 0 {{{body}}}")
                pins = PINS["cap"]
            elif kind == "wire":
                body = (f"name=C{rec['name']}\nm=1\nvalue={p['value']}\nfootprint=1206\n"
                        f"device=\"ceramic capacitor\"")
                out.append(f"C {{{symbol}}} {x} {yy} 0 0 {{{body}}}")
                pins = PINS["cap"]
            for (dx, dy), net in zip(pins, n):
                lab(x + dx, yy + dy, net)
            if rec["note"]:
                out.append(f"T {{{rec['note']}}} {x + 60} {yy - 60} 0 0 0.2 0.2 {{}}")
            col += 1
            if col == columns:
                col = 0
                row_y += pitch_y
        return "\n".join(out) + "\n"


def fmt(value):
    if isinstance(value, str):
        return value
    text = f"{value:.4g}"
    return text
