import re

FET_PINS = {  # symbol pin offsets
    "nmos": {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)},
    "pmos": {"s": (20, -30), "g": (-20, 0), "d": (20, 30), "b": (20, 0)},
}
CAP_PINS = {"c0": (0, -30), "c1": (0, 30)}
CAP_PINS_PLAIN = {"p": (0, -30), "m": (0, 30)}
RES_PINS = {"p": (0, -30), "m": (0, 30), "b": (-20, 0)}

FET_EXPR = (
    "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\n"
    "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
    "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\n"
    "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
    "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\n"
    "sa=0 sb=0 sd=0"
)


def fmt(x):
    return ("%g" % x)


class Sch:
    def __init__(self, name, ports):
        self.name = name
        self.ports = ports  # list of (name, dir) in port order
        self.items = []     # (kind, name, params, conns, note)
        self.texts = []
        self.labels = 0

    def fet(self, kind, name, model, w, l, d, g, s, b, note):
        self.items.append(("fet", kind, name, model, w, l, {"d": d, "g": g, "s": s, "b": b}, note))

    def n(self, name, w, l, d, g, s, note, b="vss", model="nfet_01v8"):
        self.fet("nmos", name, model, w, l, d, g, s, b, note)

    def p(self, name, w, l, d, g, s, note, b="vdd", model="pfet_01v8"):
        self.fet("pmos", name, model, w, l, d, g, s, b, note)

    def cap(self, name, w, l, top, bottom, note, mf=1):
        self.items.append(("cap", name, w, l, mf, {"c0": top, "c1": bottom}, note))

    def wire(self, name, value, net, note):
        self.items.append(("wire", name, value, {"p": net, "m": "vss"}, note))

    def res(self, name, l, p, m, b, note, model="res_xhigh_po_0p35"):
        self.items.append(("res", name, model, l, {"p": p, "m": m, "b": b}, note))

    def section(self, title):
        self.items.append(("section", title))

    def _lab(self, out, x, y, net, flip=False):
        self.labels += 1
        rot = "2 0" if flip else "0 0"
        out.append("C {devices/lab_pin.sym} %d %d %s {name=l%d lab=%s}" % (x, y, rot, self.labels, net))

    def sch_text(self, cols=6):
        out = ["v {xschem version=3.4.5 file_version=1.2", "}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        # ports
        for i, (pname, pdir) in enumerate(self.ports):
            sym = {"in": "ipin", "out": "opin", "inout": "iopin"}[pdir]
            out.append("C {devices/%s.sym} %d %d 0 0 {name=p%d lab=%s}" % (sym, -200, -600 + 40 * i, i + 1, pname))
        col = 0
        row = -1
        for item in self.items:
            if item[0] == "section":
                if col or row < 0:
                    row += 1
                col = 0
                out.append("T {%s} %d %d 0 0 0.4 0.4 {}" % (item[1], 60, -500 + row * 220 - 90))
                continue
            x = 100 + col * 300
            y = -500 + row * 220
            if item[0] == "fet":
                _, kind, name, model, w, l, conns, note = item
                out.append("C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=%s\nW=%s\nL=%s\nnf=1\nmult=1\n%s\nmodel=%s\nspiceprefix=X\n}"
                           % (model, x, y, name, fmt(w), fmt(l), FET_EXPR, model))
                for pin, (dx, dy) in FET_PINS[kind].items():
                    self._lab(out, x + dx, y + dy, conns[pin], flip=(pin == "g"))
            elif item[0] == "cap":
                _, name, w, l, mf, conns, note = item
                out.append("C {sky130_fd_pr/cap_mim_m3_1.sym} %d %d 0 0 {name=%s model=cap_mim_m3_1 W=%s L=%s MF=%d spiceprefix=X}"
                           % (x, y, name, fmt(w), fmt(l), mf))
                for pin, (dx, dy) in CAP_PINS.items():
                    self._lab(out, x + dx, y + dy, conns[pin])
            elif item[0] == "wire":
                _, name, value, conns, note = item
                out.append("C {devices/capa.sym} %d %d 0 0 {name=%s m=1 value=%s footprint=1206 device=\"ceramic capacitor\"}"
                           % (x, y, name, value))
                for pin, (dx, dy) in CAP_PINS_PLAIN.items():
                    self._lab(out, x + dx, y + dy, conns[pin])
            elif item[0] == "res":
                _, name, model, l, conns, note = item
                out.append("C {sky130_fd_pr/%s.sym} %d %d 0 0 {name=%s\nL=%s\nmodel=%s\nspiceprefix=X\nmult=1}"
                           % (model, x, y, name, fmt(l), model))
                for pin, (dx, dy) in RES_PINS.items():
                    self._lab(out, x + dx, y + dy, conns[pin], flip=(pin == "b"))
            if note:
                out.append("T {%s} %d %d 0 0 0.2 0.2 {}" % (note, x + 60, y + 35))
            col += 1
            if col == cols:
                col = 0
                row += 1
        return "\n".join(out) + "\n"

    def sym_text(self):
        ins = [p for p in self.ports if p[1] == "in"]
        outs = [p for p in self.ports if p[1] != "in"]
        h = 20 * max(len(ins), len(outs)) + 20
        out = ["v {xschem version=3.4.5 file_version=1.2", "}", "G {}",
               "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}",
               "V {}", "S {}", "E {}",
               "L 4 -60 -%d 60 -%d {}" % (h // 2, h // 2),
               "L 4 -60 %d 60 %d {}" % (h // 2, h // 2),
               "L 4 -60 -%d -60 %d {}" % (h // 2, h // 2),
               "L 4 60 -%d 60 %d {}" % (h // 2, h // 2),
               "T {@symname} 0 -%d 0 0 0.3 0.3 {hcenter=true}" % (h // 2 + 30),
               "T {@name} 0 %d 0 0 0.25 0.25 {hcenter=true}" % (h // 2 + 5)]
        li = ri = 0
        for pname, pdir in self.ports:
            if pdir == "in":
                y = -h // 2 + 20 + 20 * li
                li += 1
                out.append("B 5 -82.5 %g -77.5 %g {name=%s dir=in}" % (y - 2.5, y + 2.5, pname))
                out.append("L 4 -80 %d -60 %d {}" % (y, y))
                out.append("T {%s} -55 %d 0 0 0.2 0.2 {}" % (pname, y - 6))
            else:
                y = -h // 2 + 20 + 20 * ri
                ri += 1
                out.append("B 5 77.5 %g 82.5 %g {name=%s dir=%s}" % (y - 2.5, y + 2.5, pname, pdir))
                out.append("L 4 60 %d 80 %d {}" % (y, y))
                out.append("T {%s} 55 %d 0 1 0.2 0.2 {}" % (pname, y - 6))
        return "\n".join(out) + "\n"

    def write(self, directory, cols=6):
        with open("%s/%s.sch" % (directory, self.name), "w") as f:
            f.write(self.sch_text(cols))
        with open("%s/%s.sym" % (directory, self.name), "w") as f:
            f.write(self.sym_text())


def read_netlist(path):
    """Device lines of one .subckt: (name, nets, model, params)."""
    lines = []
    for raw in open(path):
        raw = raw.rstrip("\n")
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw and not raw.startswith("*"):
            lines.append(raw)
    devices = []
    for line in lines:
        words = re.sub(r"'[^']*'", "expr", line).split()
        if words[0].startswith(".") or not words:
            continue
        name = words[0]
        pos = [w for w in words[1:] if "=" not in w and not w.startswith("'")]
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        if name[0] in "Xx":
            model = pos[-1]
            devices.append((name[1:], pos[:-1], model, params))
        elif name[0] in "Cc":
            devices.append((name, pos[:2], "capacitor", {"value": pos[2]}))
    return devices


def copy_devices(sch, devices, netmap, prefix, note, names=None):
    """Add devices to sch with their nets renamed: ports by netmap, others prefixed."""
    def net(n):
        if n in netmap:
            return netmap[n]
        return prefix + n
    for name, nets, model, params in devices:
        if names is not None and name not in names:
            continue
        new = prefix + name.lower()
        if model.endswith("fet_01v8") or model.endswith("fet_01v8_lvt"):
            kind = "nmos" if "nfet" in model else "pmos"
            d, g, s_, b = [net(n) for n in nets]
            sch.fet(kind, "M" + new, model.replace("sky130_fd_pr__", ""), float(params["W"]), float(params["L"]),
                    d, g, s_, b, note)
        elif model.endswith("cap_mim_m3_1"):
            top, bottom = [net(n) for n in nets]
            sch.cap("C" + new, float(params["W"]), float(params["L"]), top, bottom, note, mf=int(params.get("MF", 1)))
        elif model == "capacitor":
            sch.items.append(("wire", "cw_" + prefix + name[3:].lower() if name.startswith("cw_") else "cw_" + new,
                              params["value"], {"p": net(nets[0]), "m": net(nets[1])}, note))
        else:
            raise ValueError("cannot copy %s (%s)" % (name, model))
