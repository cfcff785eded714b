"""Writes et_clkload, the clock-input replica of et_saff, as an xschem schematic and symbol."""

import os

XSCHEM = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "xschem")

# et_saff devices whose gate is the clock: tail and the four precharge devices
DEVICES = [("n", "M1", 2, "et_saff tail, clock side"), ("p", "M2", 0.6, "et_saff xa precharge"),
           ("p", "M3", 0.6, "et_saff xb precharge"), ("p", "M4", 0.42, "et_saff ia precharge"),
           ("p", "M5", 0.42, "et_saff ib precharge")]


def fet(kind, name, x, y, width, length, reason):
    model = "nfet_01v8" if kind == "n" else "pfet_01v8"
    return f'''C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}
L={length}
W={width}
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model={model}
spiceprefix=X
}}
T {{{reason}}} {x + 60} {y - 10} 0 0 0.2 0.2 {{}}
'''


def label(x, y, net, number, flip):
    return f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{number} sig_type=std_logic lab={net}}}\n"


def schematic():
    text = ("v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
            "C {devices/ipin.sym} -200 -100 0 0 {name=p1 lab=clk}\n"
            "C {devices/iopin.sym} -200 -140 0 0 {name=p2 lab=vdd}\n"
            "C {devices/iopin.sym} -200 -180 0 0 {name=p3 lab=vss}\n")
    number = 1
    for index, (kind, name, width, reason) in enumerate(DEVICES):
        x, y = 100, -100 + 150 * index
        text += fet(kind, name, x, y, width, 0.15, reason)
        rail = "vss" if kind == "n" else "vdd"
        for pin_x, pin_y, net, flip in ((x - 20, y, "clk", 0), (x + 20, y - 30, rail, 1),
                                        (x + 20, y + 30, rail, 1), (x + 20, y, rail, 1)):
            text += label(pin_x, pin_y, net, number, flip)
            number += 1
    return text


def symbol():
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {type=subcircuit",
             'format="@name @pinlist @symname"', 'template="name=x1"', "}", "V {}", "S {}", "E {}",
             "P 4 5 -60 -20 60 -20 60 60 -60 60 -60 -20 {}", "T {@symname} -50 65 0 0 0.25 0.25 {}",
             "T {@name} -50 -35 0 0 0.25 0.25 {}"]
    for index, (pin, direction) in enumerate((("clk", "in"), ("vdd", "inout"), ("vss", "inout"))):
        y = 20 * index
        lines += [f"L 7 -80 {y} -60 {y} {{}}", f"B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={pin} dir={direction}}}",
                  f"T {{{pin}}} -55 {y - 5} 0 0 0.15 0.15 {{}}"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    with open(os.path.join(XSCHEM, "et_clkload.sch"), "w") as handle:
        handle.write(schematic())
    with open(os.path.join(XSCHEM, "et_clkload.sym"), "w") as handle:
        handle.write(symbol())
