"""Writes xschem schematics and symbols from a device list."""

import os

HEADER = "v {xschem version=3.4.5 file_version=1.2\n}\n"
MOS_PINS = {
    "n": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "p": {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)},
}
JUNCTIONS = (
    "ad=\"'int((nf+1)/2) * W/nf * 0.29'\" "
    "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
    "as=\"'int((nf+2)/2) * W/nf * 0.29'\" "
    "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
    "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\n"
    "sa=0 sb=0 sd=0"
)


def fmt(v):
    s = ("%.4f" % v).rstrip("0").rstrip(".")
    return s


class Cell:
    def __init__(self, name, ports, columns=8):
        self.name = name
        self.ports = ports  # [(name, dir)] dir in in/out/inout
        self.items = []
        self.count = 0
        self.columns = columns
        self.labels = 0
        self.group_row = 0
        self.col = 0
        self.row = 0

    # PLACEMENT
    def section(self, title):
        if self.col:
            self.row += 1
            self.col = 0
        self.items.append("T {%s} %d %d 0 0 0.4 0.4 {}" % (title, 160, self.row * 220 + 20))

    def _slot(self):
        x = 200 + self.col * 300
        y = 120 + self.row * 220 + 40
        self.col += 1
        if self.col >= self.columns:
            self.col = 0
            self.row += 1
        return x, y

    def _label(self, x, y, net, left):
        self.labels += 1
        rot = 0 if left else 2
        self.items.append("C {devices/lab_pin.sym} %d %d %d 0 {name=l%d lab=%s}"
                          % (x, y, rot, self.labels, net))

    def _note(self, x, y, text):
        if text:
            self.items.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (text, x + 45, y + 40))

    # DEVICES
    def mos(self, kind, name, d, g, s, b, w, l, note="", model=None):
        x, y = self._slot()
        model = model or ("nfet_01v8" if kind == "n" else "pfet_01v8")
        sym = model
        self.items.append(
            "C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=%s\nL=%s\nW=%s\nnf=1\nmult=1\n%s\nmodel=%s\nspiceprefix=X\n}"
            % (sym, x, y, name, fmt(l), fmt(w), JUNCTIONS, model))
        pins = MOS_PINS[kind]
        for pin, net in (("d", d), ("g", g), ("s", s), ("b", b)):
            px, py = pins[pin]
            self._label(x + px, y + py, net, pin == "g")
        self._note(x, y, note)

    def n(self, name, d, g, s, w, l, note="", b="vss", model=None):
        self.mos("n", name, d, g, s, b, w, l, note, model)

    def p(self, name, d, g, s, w, l, note="", b="vdd", model=None):
        self.mos("p", name, d, g, s, b, w, l, note, model)

    def cap(self, name, top, bottom, w, l, note=""):
        x, y = self._slot()
        self.items.append(
            "C {sky130_fd_pr/cap_mim_m3_1.sym} %d %d 0 0 {name=%s model=cap_mim_m3_1 W=%s L=%s MF=1 spiceprefix=X}"
            % (x, y, name, fmt(w), fmt(l)))
        self._label(x, y - 30, top, False)
        self._label(x, y + 30, bottom, False)
        self._note(x, y, note)

    def res(self, name, plus, minus, l, model="res_xhigh_po_0p35", note="", body="vss"):
        x, y = self._slot()
        self.items.append(
            "C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=%s\nL=%s\nmodel=%s\nspiceprefix=X\nmult=1}"
            % (model, x, y, name, fmt(l), model))
        self._label(x, y - 30, plus, False)
        self._label(x, y + 30, minus, False)
        self._label(x - 20, y, body, True)
        self._note(x, y, note)

    def wire_cap(self, name, a, b, farads, note=""):
        x, y = self._slot()
        self.items.append("C {devices/capa.sym} %d %d 0 0 {name=%s m=1 value=%s footprint=1206 device=\"ceramic capacitor\"}"
                          % (x, y, name, farads))
        self._label(x, y - 30, a, False)
        self._label(x, y + 30, b, False)
        self._note(x, y, note)

    # GATES
    def inv(self, name, a, y, wn, wp, l=0.15, note=""):
        self.n("mn_" + name, y, a, "vss", wn, l, note)
        self.p("mp_" + name, y, a, "vdd", wp, l)

    def nand(self, name, inputs, y, wn, wp, l=0.15, note=""):
        prev = y
        for k, a in enumerate(inputs):
            below = "vss" if k == len(inputs) - 1 else "%s_%d" % (name, k)
            self.n("mn_%s_%d" % (name, k), prev, a, below, wn, l, note if k == 0 else "")
            prev = below
        for k, a in enumerate(inputs):
            width = wp[k] if isinstance(wp, (list, tuple)) else wp
            self.p("mp_%s_%d" % (name, k), y, a, "vdd", width, l)

    def nor(self, name, inputs, y, wn, wp, l=0.15, note=""):
        prev = "vdd"
        for k, a in enumerate(inputs):
            below = y if k == len(inputs) - 1 else "%s_%d" % (name, k)
            self.p("mp_%s_%d" % (name, k), below, a, prev, wp, l, note if k == 0 else "")
            prev = below
        for k, a in enumerate(inputs):
            self.n("mn_%s_%d" % (name, k), y, a, "vss", wn, l)

    def tgate(self, name, a, y, on, onb, wn, wp, l=0.15, note=""):
        self.n("mn_" + name, y, on, a, wn, l, note)
        self.p("mp_" + name, y, onb, a, wp, l)

    # OUTPUT
    def write(self, folder):
        pins = {"in": "ipin", "out": "opin", "inout": "iopin"}
        lines = [HEADER.rstrip("\n"), "G {}", "K {}", "V {}", "S {}", "E {}"]
        for k, (port, direction) in enumerate(self.ports):
            lines.append("C {devices/%s.sym} %d %d 0 0 {name=p%d lab=%s}"
                         % (pins[direction], -200, 120 + 40 * k, k + 1, port))
        lines += self.items
        with open(os.path.join(folder, self.name + ".sch"), "w") as f:
            f.write("\n".join(lines) + "\n")
        self.write_symbol(folder)

    def write_symbol(self, folder):
        left = [p for p in self.ports if p[1] == "in"]
        right = [p for p in self.ports if p[1] != "in"]
        rows = max(len(left), len(right))
        height = 20 * rows + 20
        lines = [HEADER.rstrip("\n"), "G {}",
                 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
                 "V {}", "S {}", "E {}"]
        place = {}
        for k, (port, _) in enumerate(left):
            place[port] = (-150, -height / 2 + 20 + 20 * k, "left")
        for k, (port, _) in enumerate(right):
            place[port] = (150, -height / 2 + 20 + 20 * k, "right")
        lines.append("L 4 -130 %g 130 %g {}" % (-height / 2, -height / 2))
        lines.append("L 4 -130 %g 130 %g {}" % (height / 2, height / 2))
        lines.append("L 4 -130 %g -130 %g {}" % (-height / 2, height / 2))
        lines.append("L 4 130 %g 130 %g {}" % (-height / 2, height / 2))
        for port, direction in self.ports:
            x, y, side = place[port]
            lines.append("B 5 %g %g %g %g {name=%s dir=%s}" % (x - 2.5, y - 2.5, x + 2.5, y + 2.5, port, direction))
        for port, direction in self.ports:
            x, y, side = place[port]
            if side == "left":
                lines.append("L 4 -150 %g -130 %g {}" % (y, y))
                lines.append("T {%s} -125 %g 0 0 0.2 0.2 {}" % (port, y - 6))
            else:
                lines.append("L 4 130 %g 150 %g {}" % (y, y))
                lines.append("T {%s} 125 %g 0 1 0.2 0.2 {}" % (port, y - 6))
        lines.append("T {@symname} -60 %g 0 0 0.25 0.25 {}" % (-height / 2 - 30))
        lines.append("T {@name} 135 %g 0 0 0.2 0.2 {}" % (-height / 2 - 20))
        with open(os.path.join(folder, self.name + ".sym"), "w") as f:
            f.write("\n".join(lines) + "\n")
