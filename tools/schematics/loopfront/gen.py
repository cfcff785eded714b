import os
import sys

from sch import Cell

OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "..", "xschem")
LOGIC_N, LOGIC_P = 0.84, 1.26


def swallow():
    c = Cell("et_swallow", [("ref", "in"), ("start", "in"), ("clk", "in"), ("out", "out"), ("open", "out"),
                            ("run", "out"), ("vdd", "inout"), ("vss", "inout")])
    c.section("CLOCK AND RESET")
    c.inv("refb", "ref", "refb", 0.42, 0.84, note="one gate load on ref")
    c.inv("refi", "refb", "refi", 0.84, 1.26, note="drives eight gates")
    c.inv("reset", "start", "reset", 0.84, 1.68, note="clears both slaves at once")
    for k, d in ((1, "start"), (2, "q1")):
        c.section("FLOP %d, FALLING EDGE" % k)
        c.tgate("m%d_in" % k, d, "m%d" % k, "refi", "refb", 0.42, 0.42, note="minimum")
        c.nand("m%d" % k, ["m%d" % k, "start"], "m%db" % k, LOGIC_N, 0.42, note="master, cleared by start")
        c.inv("m%d_fb" % k, "m%db" % k, "m%df" % k, 0.42, 0.42, note="keeper")
        c.tgate("m%d_hold" % k, "m%df" % k, "m%d" % k, "refb", "refi", 0.42, 0.42, note="minimum")
        c.tgate("s%d_in" % k, "m%db" % k, "s%d" % k, "refb", "refi", 0.42, 0.42, note="minimum")
        c.nor("s%d" % k, ["s%d" % k, "reset"], "q%d" % k, 0.84, LOGIC_P, note="slave, cleared by start")
        c.inv("s%d_fb" % k, "q%d" % k, "s%df" % k, 0.42, 0.42, note="keeper")
        c.tgate("s%d_hold" % k, "s%df" % k, "s%d" % k, "refi", "refb", 0.42, 0.42, note="minimum")
    c.section("RELEASE FLOP, RISING EDGE OF THE PFD REF NET")
    c.inv("clkb", "clk", "clkb", 0.42, 0.84, note="one gate load on the ref net")
    c.inv("clki", "clkb", "clki", 0.42, 0.84, note="drives four gates")
    c.tgate("r_in", "q2", "rm", "clkb", "clki", 0.42, 0.42, note="minimum")
    c.nand("rm", ["rm", "start"], "rmb", LOGIC_N, 0.42, note="master, cleared by start")
    c.inv("rm_fb", "rmb", "rmf", 0.42, 0.42, note="keeper")
    c.tgate("rm_hold", "rmf", "rm", "clki", "clkb", 0.42, 0.42, note="minimum")
    c.tgate("rs_in", "rmb", "rs", "clki", "clkb", 0.42, 0.42, note="minimum")
    c.nor("rs", ["rs", "reset"], "run", 0.84, LOGIC_P, note="slave, cleared by start")
    c.inv("rs_fb", "run", "rsf", 0.42, 0.42, note="keeper")
    c.tgate("rs_hold", "rsf", "rs", "clkb", "clki", 0.42, 0.42, note="minimum")
    c.section("GATE")
    c.wire_cap("cw_open", "q2", "vss", "2f", note="10 um")
    c.inv("openb", "q2", "openb", 0.42, 0.84, note="keeps the port load off the flop")
    c.inv("open", "openb", "open", 0.84, 1.68, note="release flop, monitor and wire")
    c.nand("gate", ["ref", "q2"], "gateb", 1.26, 1.26, note="2x stack drives output inverter")
    c.inv("out", "gateb", "out", 1.0, 2.0, note="drives stage 0 input, 2/0.3 N and 4/0.3 P")
    c.write(OUT)


def pfd():
    c = Cell("et_pfd", [("ref", "in"), ("fb", "in"), ("run", "in"), ("open", "in"), ("ok", "in"),
                        ("up", "out"), ("upb", "out"), ("dn", "out"), ("dnb", "out"),
                        ("vdd", "inout"), ("vss", "inout")])
    for side, clock, out in (("u", "ref", "up"), ("d", "fb", "dn")):
        c.section("%s FLIP-FLOP, D HIGH" % out.upper())
        c.nand(side + "1", [side + "4", side + "2"], side + "1", 1, 1, note="unit gate")
        c.nand(side + "2", [clock, side + "1", "clearb"], side + "2", 1.5, [1, 1, CLEAR_P],
               note="clock input on top in both flops, equal loads")
        c.nand(side + "3", [clock, side + "2", side + "4"], side + "3", 1.5, 1, note="wider N for the three-stack")
        c.nand(side + "4", [side + "3", "clearb"], side + "4", 1, 1, note="unit gate")
        c.nand(side + "q", [side + "2", side + "qb"], side + "q", 1, 1, note="unit gate")
        c.nand(side + "qb", [side + "3", side + "q", "clearb"], side + "qb", 1.5, [1, 1, CLEAR_P],
               note="clear acts here in one gate")
        c.section("%s OUTPUTS" % out.upper())
        c.tgate(side + "match", side + "qb", side + "o1", "vdd", "vss", TG_W, TG_W,
                note="always on, matches the first inverter")
        c.inv(side + "o2", side + "o1", out, 0.84, 1.68, note="drives pump gating and wire")
        c.inv(side + "o3", side + "qb", side + "o3", Q_N, 2 * Q_N, note="small to keep load off qb")
        c.inv(side + "o4", side + "o3", out + "b", 0.84, 1.68, note="same as the true output")
        c.wire_cap("cw_" + out, out, "vss", "4f", note="20 um to the pump")
        c.wire_cap("cw_" + out + "b", out + "b", "vss", "4f", note="20 um to the pump")
    c.section("RESET")
    c.nor("both", ["uqb", "dqb"], "both", 1, BOTH_P, note="wide stack for a fast rise")
    c.nand("enable", ["run", "open", "ok"], "disable", 0.84, 0.84, note="static, small")
    c.nor("clear", ["both", "disable"], "clearb", CLEAR_N, 3, note="fans out to six gates")
    c.wire_cap("cw_clearb", "clearb", "vss", "6f", note="30 um across both flops")
    c.write(OUT)


def pump():
    c = Cell("et_pump", [("up", "in"), ("upb", "in"), ("dn", "in"), ("dnb", "in"), ("en", "in"),
                         ("ok", "in"), ("vctrl", "inout"), ("vdd", "inout"), ("vss", "inout")])
    c.section("ENABLE")
    c.nand("enb", ["en", "ok"], "enb", 0.42, 0.42, note="static, minimum")
    c.inv("eni", "enb", "eni", 0.42, 0.84, note="static, minimum")
    c.inv("okb", "ok", "okb", 0.42, 0.84, note="static, minimum")
    c.inv("oki", "okb", "oki", 0.42, 0.84, note="static, minimum")
    c.section("SWITCH DRIVE")
    c.nand("gup", ["up", "eni"], "gup", 0.84, 0.84, note="matched pair, off when disabled")
    c.nand("gupd", ["upb", "eni"], "gupd", 0.84, 0.84, note="same as gup")
    c.nor("gdn", ["dnb", "enb"], "gdn", 0.42, 1.68, note="matched pair, off when disabled")
    c.nor("gdnd", ["dn", "enb"], "gdnd", 0.42, 1.68, note="same as gdn")
    c.section("REFERENCE, 10 uA")
    c.p("mp_header", "rtop", "okb", "vdd", 1, 0.5, note="cuts the reference without a reference clock")
    c.res("r_ref", "rtop", "nref", R_REF, note="about 70 k, sets 10 uA")
    c.n("mn_ref", "nref", "nref", "vss", NW, UL, note="unit, long for output resistance, short enough to settle in 30 ns")
    c.n("mn_refoff", "nref", "okb", "vss", 0.42, 0.15, note="holds the mirror off without a reference clock")
    c.n("mn_leg", "pref", "nref", "vss", NW, UL, note="unit")
    c.p("mp_ref", "pref", "pref", "vdd", PW, UL, note="unit")
    c.p("mp_refoff", "pref", "oki", "vdd", 0.42, 0.15, note="holds the mirror off without a reference clock")
    c.section("SOURCES, 30 uA")
    for k in range(3):
        c.p("mp_up%d" % k, "pup", "pref", "vdd", PW, UL, note="three units, 30 uA" if k == 0 else "")
    for k in range(3):
        c.n("mn_dn%d" % k, "ndn", "nref", "vss", NW, UL, note="three units, 30 uA" if k == 0 else "")
    c.p("mp_upsw", "vctrl", "gup", "pup", 2, 0.3, note="long to cut hold leakage")
    c.p("mp_updump", "dump", "gupd", "pup", 2, 0.3, note="same as mp_upsw")
    c.n("mn_dnsw", "vctrl", "gdn", "ndn", 1, 0.3, note="long to cut hold leakage")
    c.n("mn_dndump", "dump", "gdnd", "ndn", 1, 0.3, note="same as mn_dnsw")
    c.p("mp_upidle", "dump", "eni", "pup", 2, 0.3, note="keeps the source running while en is low")
    c.n("mn_dnidle", "dump", "enb", "ndn", 1, 0.3, note="keeps the source running while en is low")
    c.section("DUMP FOLLOWER")
    c.n("mn_tail", "tail", "nref", "vss", NW, UL, note="one unit, 10 uA")
    c.n("mn_plus", "fold", "vctrl", "tail", 4, 0.5, model="nfet_01v8_lvt", note="lvt for 0.6 V input")
    c.n("mn_minus", "dump", "dump", "tail", 4, 0.5, model="nfet_01v8_lvt", note="pair with mn_plus")
    c.p("mp_load", "fold", "fold", "vdd", 2, 1, note="mirror load")
    c.p("mp_out", "dump", "fold", "vdd", 2, 1, note="pair with mp_load")
    c.cap("c_dump", "dump", "vss", 10, 10, note="absorbs switching imbalance")
    c.wire_cap("cw_vctrl", "vctrl", "vss", "4f", note="20 um")
    c.write(OUT)


def filter():
    c = Cell("et_filter", [("vctrl", "inout"), ("preset", "in"), ("vdd", "inout"), ("vss", "inout")])
    c.section("HOLD CAPACITOR, 2 pF")
    for k in range(4):
        c.cap("c_hold%d" % k, "vctrl", "vss", 15.6, 15.6, note="0.5 pF unit" if k == 0 else "")
    c.wire_cap("cw_vctrl", "vctrl", "vss", "10f", note="50 um to pump and bias")
    c.section("PRESET TO VMID")
    c.inv("presetb", "preset", "presetb", 0.42, 0.84, note="static, minimum")
    c.p("mp_header", "top", "presetb", "vdd", 2, 0.15, note="divider powered only in preset")
    c.res("r_top", "top", "vmid", R_TOP, note="divider about 100 k")
    c.res("r_bottom", "vmid", "vss", R_BOTTOM, note="with r_top sets 0.85 V")
    c.tgate("preset", "vmid", "vctrl", "preset", "presetb", 1, 2, l=0.5, note="long to cut hold leakage")
    c.write(OUT)


DELAY_PAIRS = 0
CLEAR_P = 3
CLEAR_N = 3
BOTH_P = 3
Q_N = 0.42
TG_W = 0.42
R_REF = 12.5
PW = 6
NW = 2
UL = 1
R_TOP = 9.0
R_BOTTOM = 8.3

if __name__ == "__main__":
    for name in sys.argv[1:]:
        globals()[name]()
