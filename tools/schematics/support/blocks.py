import os
import sys
from gen import Sch

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "..")
XS = os.path.join(ROOT, "xschem")


def refbuf():
    s = Sch("et_refbuf", [("in", "in"), ("en", "in"), ("out", "out"), ("vdd", "inout"), ("vss", "inout")])
    s.section("GATED INPUT NAND")
    s.p("M1", 2, 0.15, "outb", "in", "vdd", "small, ref_in also feeds div8 and refdet")
    s.p("M2", 1, 0.15, "outb", "en", "vdd", "half size, only holds outb in standby")
    s.n("M3", 2, 0.15, "outb", "in", "mid", "small input load")
    s.n("M4", 2, 0.15, "mid", "en", "vss", "as M3, opens the pull-down in standby")
    s.section("OUTPUT INVERTER")
    s.p("M5", 6, 0.15, "out", "outb", "vdd", "swallow input and wire, 20 fF")
    s.n("M6", 3, 0.15, "out", "outb", "vss", "swallow input and wire, 20 fF")
    return s


BLOCKS = {"refbuf": refbuf}



def refdet():
    s = Sch("et_refdet", [("in", "in"), ("en", "in"), ("ok", "out"), ("vdd", "inout"), ("vss", "inout")])
    s.section("GATED INPUT NAND")
    s.p("M1", 0.84, 0.15, "inb", "in", "vdd", "light load on ref_in")
    s.p("M2", 0.42, 0.15, "inb", "en", "vdd", "holds inb high in standby")
    s.n("M3", 0.84, 0.15, "inb", "in", "mid", "light load on ref_in")
    s.n("M4", 0.84, 0.15, "mid", "en", "vss", "cuts the pull-down in standby")
    s.section("EDGE DELAY")
    s.p("M5", 0.84, 0.5, "d1", "inb", "vdd", "long channel sets the pulse width")
    s.n("M6", 0.42, 0.5, "d1", "inb", "vss", "long channel sets the pulse width")
    s.p("M7", 0.84, 0.5, "d2", "d1", "vdd", "long channel sets the pulse width")
    s.n("M8", 0.42, 0.5, "d2", "d1", "vss", "long channel sets the pulse width")
    s.p("M9", 0.84, 0.5, "late", "d2", "vdd", "long channel sets the pulse width")
    s.n("M10", 0.42, 0.5, "late", "d2", "vss", "long channel sets the pulse width")
    s.section("RISING EDGE PULSE")
    s.p("M11", 1.68, 0.15, "nor1", "inb", "vdd", "series pair, twice the inverter")
    s.p("M12", 1.68, 0.15, "pulse", "late", "nor1", "series pair, twice the inverter")
    s.n("M13", 0.84, 0.15, "pulse", "inb", "vss", "ends the pulse quickly")
    s.n("M14", 0.84, 0.15, "pulse", "late", "vss", "ends the pulse quickly")
    s.section("TIMING NODE")
    s.n("M15", 4, 0.15, "timer", "pulse", "vss", "empties the timing cap in one pulse")
    s.res("R1", 20, "vdd", "timer", "vss", "about 190k, 20 ns with C1")
    s.cap("C1", 7, 7, "timer", "vss", "about 100 fF")
    s.section("SCHMITT TRIGGER")
    s.p("M16", 1, 0.15, "sp", "timer", "vdd", "twice N, centres the thresholds")
    s.p("M17", 1, 0.15, "active", "timer", "sp", "twice N, centres the thresholds")
    s.n("M18", 0.5, 0.15, "active", "timer", "sn", "small gate load on the timing node")
    s.n("M19", 0.5, 0.15, "sn", "timer", "vss", "small gate load on the timing node")
    s.n("M20", 0.5, 0.15, "vdd", "active", "sn", "feedback sets the upper threshold")
    s.p("M21", 1, 0.15, "vss", "active", "sp", "feedback sets the lower threshold")
    s.section("OUTPUT GATED BY EN")
    s.p("M22", 0.84, 0.15, "okb", "active", "vdd", "light load, slow node")
    s.p("M23", 0.84, 0.15, "okb", "en", "vdd", "holds ok low in standby")
    s.n("M24", 0.84, 0.15, "okb", "active", "okn", "series pair")
    s.n("M25", 0.84, 0.15, "okn", "en", "vss", "series pair")
    s.p("M26", 1.68, 0.15, "ok", "okb", "vdd", "drives the logic input")
    s.n("M27", 0.84, 0.15, "ok", "okb", "vss", "drives the logic input")
    return s


BLOCKS["refdet"] = refdet


def tspc(s, k, clk, q):
    a, b, p1, n3 = "a%d" % k, "b%d" % k, "pa%d" % k, "nb%d" % k
    s.section("DIVIDE BY 2, STAGE %d" % k)
    s.p("M%d1" % k, 0.42, 0.15, p1, q, "vdd", "minimum, dynamic flop")
    s.p("M%d2" % k, 0.42, 0.15, a, clk, p1, "minimum clock load")
    s.n("M%d3" % k, 0.42, 0.15, a, q, "vss", "minimum, dynamic flop")
    s.p("M%d4" % k, 0.42, 0.15, b, clk, "vdd", "minimum clock load")
    s.n("M%d5" % k, 0.42, 0.15, b, a, n3, "minimum, dynamic flop")
    s.n("M%d6" % k, 0.42, 0.15, n3, clk, "vss", "minimum clock load")
    s.p("M%d7" % k, 0.42, 0.15, q, b, "vdd", "minimum, drives the next clock")
    s.n("M%d8" % k, 0.42, 0.15, q, clk, "qn%d" % k, "minimum clock load")
    s.n("M%d9" % k, 0.42, 0.15, "qn%d" % k, b, "vss", "minimum, drives the next clock")

def div8():
    s = Sch("et_div8", [("in", "in"), ("out", "out"), ("vdd", "inout"), ("vss", "inout")])
    s.section("RECEIVER")
    s.p("M1", 0.84, 0.15, "clk1", "in", "vdd", "minimum, runs in standby")
    s.n("M2", 0.42, 0.15, "clk1", "in", "vss", "minimum, runs in standby")
    tspc(s, 1, "clk1", "q1")
    tspc(s, 2, "q1", "q2")
    tspc(s, 3, "q2", "q3")
    s.section("OUTPUT")
    s.p("M3", 1.26, 0.15, "out", "q3", "vdd", "logic clock input, 20 fF")
    s.n("M4", 0.64, 0.15, "out", "q3", "vss", "logic clock input, 20 fF")
    return s


BLOCKS["div8"] = div8


def first_half(devices):
    """Devices of a stage that do not belong to its second inverter."""
    ports = {"in", "out", "b0", "b1", "pbias", "nbias", "vdd", "vss"}
    second = {d[0] for d in devices if "out" in d[1]}
    grown = True
    while grown:
        inner = {n for d in devices if d[0] in second for n in d[1]} - ports
        mid = {d[1][0] for d in devices if len(d[1]) == 4 and d[1][1] == "in"}
        inner -= mid
        more = {d[0] for d in devices if d[0] not in second and inner & set(d[1])}
        grown = bool(more)
        second |= more
    return [d for d in devices if d[0] not in second]


def datarep():
    from gen import read_netlist, copy_devices
    net = os.path.join(ROOT, "build", "xschem", "%s.spice")
    stage = read_netlist(net % "et_stage")
    tapbuf = read_netlist(net % "et_tapbuf")
    swallow = read_netlist(net % "et_swallow")
    rail = {"vdd": "vdd", "vss": "vss"}
    s = Sch("et_datarep", [("in", "in"), ("en", "in"), ("b0", "in"), ("b1", "in"), ("pbias", "in"), ("nbias", "in"),
                           ("out", "out"), ("vdd", "inout"), ("vss", "inout")])

    s.section("RECEIVER, AS THE LINE BRANCH")
    receiver = refbuf()
    for item in receiver.items:
        if item[0] == "fet":
            kind, name, model, w, l, conns, note = item[1:]
            conns = {k: {"out": "rx", "outb": "rxb", "mid": "rxm"}.get(v, v) for k, v in conns.items()}
            s.fet(kind, name.replace("M", "MR"), model, w, l, conns["d"], conns["g"], conns["s"], conns["b"], "as the line branch receiver")
    s.wire("cw_rx", "20f", "rx", "as the line branch wire")

    s.section("GATE HELD OPEN BY EN")
    gate = {"ref": "rx", "q2": "en", "out": "gated", "gateb": "gateb", "gate_0": "gaten"}
    copy_devices(s, swallow, dict(gate, **rail), "gate_", "as the swallow gate",
                 names={"mn_gate_0", "mn_gate_1", "mp_gate_0", "mp_gate_1", "mn_out", "mp_out"})
    copy_devices(s, swallow, dict({"ref": "rx", "refb": "dummy_refb"}, **rail), "clock_", "swallow clock input load",
                 names={"mn_refb", "mp_refb"})
    s.wire("cw_gated", "4f", "gated", "as the swallow to stage 0 wire")

    s.section("STAGE 0 COPY")
    ports = {"in": "gated", "out": "stage", "b0": "b0", "b1": "b1", "pbias": "pbias", "nbias": "nbias"}
    copy_devices(s, stage, dict(ports, **rail), "stage_", "as the line stage")
    s.wire("cw_stage", "8f", "stage", "as the stage output wire")

    s.section("STAGE 1 AND LOOP BUFFER LOADS")
    copy_devices(s, first_half(stage), dict({"in": "stage", "b0": "b0", "b1": "b1", "pbias": "pbias", "nbias": "nbias"}, **rail),
                 "load_", "first half of stage 1, same input load")
    copy_devices(s, tapbuf, dict({"in": "stage", "out": "dummy_loop"}, **rail), "loop_", "loop buffer input load")

    s.section("TAP BUFFER COPY")
    copy_devices(s, tapbuf, dict({"in": "stage", "out": "out"}, **rail), "tap_", "as the tap buffer")
    return s


BLOCKS["datarep"] = datarep


if __name__ == "__main__":
    for name in sys.argv[1:]:
        BLOCKS[name]().write(XS)
