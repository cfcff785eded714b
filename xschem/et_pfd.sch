v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 120 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} -200 160 0 0 {name=p2 lab=fb}
C {devices/ipin.sym} -200 200 0 0 {name=p3 lab=run}
C {devices/ipin.sym} -200 240 0 0 {name=p4 lab=open}
C {devices/ipin.sym} -200 280 0 0 {name=p5 lab=ok}
C {devices/opin.sym} -200 320 0 0 {name=p6 lab=up}
C {devices/opin.sym} -200 360 0 0 {name=p7 lab=upb}
C {devices/opin.sym} -200 400 0 0 {name=p8 lab=dn}
C {devices/opin.sym} -200 440 0 0 {name=p9 lab=dnb}
C {devices/iopin.sym} -200 480 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -200 520 0 0 {name=p11 lab=vss}
T {UP FLIP-FLOP, D HIGH} 160 20 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=mn_uset_0
L=0.15
W=2.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 130 2 0 {name=l1 lab=uset}
C {devices/lab_pin.sym} 180 160 0 0 {name=l2 lab=ref}
C {devices/lab_pin.sym} 220 190 2 0 {name=l3 lab=uset_0}
C {devices/lab_pin.sym} 220 160 2 0 {name=l4 lab=vss}
T {clock on top, equal load on ref and fb} 245 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 160 0 0 {name=mn_uset_1
L=0.15
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 130 2 0 {name=l5 lab=uset_0}
C {devices/lab_pin.sym} 480 160 0 0 {name=l6 lab=uarm}
C {devices/lab_pin.sym} 520 190 2 0 {name=l7 lab=uset_1}
C {devices/lab_pin.sym} 520 160 2 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 160 0 0 {name=mn_uset_2
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 130 2 0 {name=l9 lab=uset_1}
C {devices/lab_pin.sym} 780 160 0 0 {name=l10 lab=clearb}
C {devices/lab_pin.sym} 820 190 2 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 160 2 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 160 0 0 {name=mp_uset_0
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 130 2 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1080 160 0 0 {name=l14 lab=ref}
C {devices/lab_pin.sym} 1120 190 2 0 {name=l15 lab=uset}
C {devices/lab_pin.sym} 1120 160 2 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 160 0 0 {name=mp_uset_1
L=0.15
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 130 2 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1380 160 0 0 {name=l18 lab=uarm}
C {devices/lab_pin.sym} 1420 190 2 0 {name=l19 lab=uset}
C {devices/lab_pin.sym} 1420 160 2 0 {name=l20 lab=vdd}
T {ends the set pulse} 1445 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 160 0 0 {name=mp_uset_2
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 130 2 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1680 160 0 0 {name=l22 lab=clearb}
C {devices/lab_pin.sym} 1720 190 2 0 {name=l23 lab=uset}
C {devices/lab_pin.sym} 1720 160 2 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 160 0 0 {name=mn_uarm_0
L=0.15
W=0.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 130 2 0 {name=l25 lab=uarm}
C {devices/lab_pin.sym} 1980 160 0 0 {name=l26 lab=ref}
C {devices/lab_pin.sym} 2020 190 2 0 {name=l27 lab=uarm_0}
C {devices/lab_pin.sym} 2020 160 2 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 160 0 0 {name=mn_uarm_1
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 130 2 0 {name=l29 lab=uarm_0}
C {devices/lab_pin.sym} 2280 160 0 0 {name=l30 lab=uarmb}
C {devices/lab_pin.sym} 2320 190 2 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 2320 160 2 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 380 0 0 {name=mp_uarm_0
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 350 2 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 180 380 0 0 {name=l34 lab=ref}
C {devices/lab_pin.sym} 220 410 2 0 {name=l35 lab=uarm}
C {devices/lab_pin.sym} 220 380 2 0 {name=l36 lab=vdd}
T {An edge that comes during the clear stays armed and sets the flop when the clear ends.} 245 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 380 0 0 {name=mp_uarm_1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 350 2 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 480 380 0 0 {name=l38 lab=uarmb}
C {devices/lab_pin.sym} 520 410 2 0 {name=l39 lab=uarm}
C {devices/lab_pin.sym} 520 380 2 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 380 0 0 {name=mn_uarmb_0
L=0.15
W=0.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 350 2 0 {name=l41 lab=uarmb}
C {devices/lab_pin.sym} 780 380 0 0 {name=l42 lab=uarm}
C {devices/lab_pin.sym} 820 410 2 0 {name=l43 lab=uarmb_0}
C {devices/lab_pin.sym} 820 380 2 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 380 0 0 {name=mn_uarmb_1
L=0.15
W=0.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 350 2 0 {name=l45 lab=uarmb_0}
C {devices/lab_pin.sym} 1080 380 0 0 {name=l46 lab=uset}
C {devices/lab_pin.sym} 1120 410 2 0 {name=l47 lab=uarmb_1}
C {devices/lab_pin.sym} 1120 380 2 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 380 0 0 {name=mn_uarmb_2
L=0.15
W=0.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 350 2 0 {name=l49 lab=uarmb_1}
C {devices/lab_pin.sym} 1380 380 0 0 {name=l50 lab=enable}
C {devices/lab_pin.sym} 1420 410 2 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1420 380 2 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 380 0 0 {name=mp_uarmb_0
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 350 2 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1680 380 0 0 {name=l54 lab=uarm}
C {devices/lab_pin.sym} 1720 410 2 0 {name=l55 lab=uarmb}
C {devices/lab_pin.sym} 1720 380 2 0 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 380 0 0 {name=mp_uarmb_1
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 350 2 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1980 380 0 0 {name=l58 lab=uset}
C {devices/lab_pin.sym} 2020 410 2 0 {name=l59 lab=uarmb}
C {devices/lab_pin.sym} 2020 380 2 0 {name=l60 lab=vdd}
T {set pulse disarms} 2045 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 380 0 0 {name=mp_uarmb_2
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 350 2 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 2280 380 0 0 {name=l62 lab=enable}
C {devices/lab_pin.sym} 2320 410 2 0 {name=l63 lab=uarmb}
C {devices/lab_pin.sym} 2320 380 2 0 {name=l64 lab=vdd}
T {an edge while disabled is used up} 2345 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=mn_uq_0
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 570 2 0 {name=l65 lab=uq}
C {devices/lab_pin.sym} 180 600 0 0 {name=l66 lab=uset}
C {devices/lab_pin.sym} 220 630 2 0 {name=l67 lab=uq_0}
C {devices/lab_pin.sym} 220 600 2 0 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=mn_uq_1
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 570 2 0 {name=l69 lab=uq_0}
C {devices/lab_pin.sym} 480 600 0 0 {name=l70 lab=uqb}
C {devices/lab_pin.sym} 520 630 2 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 520 600 2 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=mp_uq_0
L=0.15
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 570 2 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 780 600 0 0 {name=l74 lab=uset}
C {devices/lab_pin.sym} 820 630 2 0 {name=l75 lab=uq}
C {devices/lab_pin.sym} 820 600 2 0 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 600 0 0 {name=mp_uq_1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 570 2 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l78 lab=uqb}
C {devices/lab_pin.sym} 1120 630 2 0 {name=l79 lab=uq}
C {devices/lab_pin.sym} 1120 600 2 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=mn_uqb_0
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 570 2 0 {name=l81 lab=uqb}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l82 lab=uq}
C {devices/lab_pin.sym} 1420 630 2 0 {name=l83 lab=uqb_0}
C {devices/lab_pin.sym} 1420 600 2 0 {name=l84 lab=vss}
T {holds q after the set pulse} 1445 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 600 0 0 {name=mn_uqb_1
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 570 2 0 {name=l85 lab=uqb_0}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l86 lab=clearb}
C {devices/lab_pin.sym} 1720 630 2 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1720 600 2 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=mp_uqb_0
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 570 2 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l90 lab=uq}
C {devices/lab_pin.sym} 2020 630 2 0 {name=l91 lab=uqb}
C {devices/lab_pin.sym} 2020 600 2 0 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2300 600 0 0 {name=mp_uqb_1
L=0.15
W=2.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 570 2 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 2280 600 0 0 {name=l94 lab=clearb}
C {devices/lab_pin.sym} 2320 630 2 0 {name=l95 lab=uqb}
C {devices/lab_pin.sym} 2320 600 2 0 {name=l96 lab=vdd}
T {clear acts here} 2345 640 0 0 0.2 0.2 {}
T {UP OUTPUTS} 160 700 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 840 0 0 {name=mn_up_0
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 810 2 0 {name=l97 lab=up}
C {devices/lab_pin.sym} 180 840 0 0 {name=l98 lab=uset}
C {devices/lab_pin.sym} 220 870 2 0 {name=l99 lab=up_0}
C {devices/lab_pin.sym} 220 840 2 0 {name=l100 lab=vss}
T {copy of q for the pump and monitor} 245 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 840 0 0 {name=mn_up_1
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 810 2 0 {name=l101 lab=up_0}
C {devices/lab_pin.sym} 480 840 0 0 {name=l102 lab=uqb}
C {devices/lab_pin.sym} 520 870 2 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 520 840 2 0 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 840 0 0 {name=mp_up_0
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 810 2 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 780 840 0 0 {name=l106 lab=uset}
C {devices/lab_pin.sym} 820 870 2 0 {name=l107 lab=up}
C {devices/lab_pin.sym} 820 840 2 0 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 840 0 0 {name=mp_up_1
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 810 2 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 1080 840 0 0 {name=l110 lab=uqb}
C {devices/lab_pin.sym} 1120 870 2 0 {name=l111 lab=up}
C {devices/lab_pin.sym} 1120 840 2 0 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 840 0 0 {name=mn_upb
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 810 2 0 {name=l113 lab=upb}
C {devices/lab_pin.sym} 1380 840 0 0 {name=l114 lab=uq}
C {devices/lab_pin.sym} 1420 870 2 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1420 840 2 0 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 840 0 0 {name=mp_upb
L=0.15
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 810 2 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 1680 840 0 0 {name=l118 lab=uq}
C {devices/lab_pin.sym} 1720 870 2 0 {name=l119 lab=upb}
C {devices/lab_pin.sym} 1720 840 2 0 {name=l120 lab=vdd}
C {devices/capa.sym} 200 980 0 0 {name=cw_up m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 950 2 0 {name=l121 lab=up}
C {devices/lab_pin.sym} 200 1010 2 0 {name=l122 lab=vss}
T {20 um to the pump} 245 1020 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 980 0 0 {name=cw_upb m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 500 950 2 0 {name=l123 lab=upb}
C {devices/lab_pin.sym} 500 1010 2 0 {name=l124 lab=vss}
T {20 um to the pump} 545 1020 0 0 0.2 0.2 {}
T {DN FLIP-FLOP, D HIGH} 160 1060 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=mn_dset_0
L=0.15
W=2.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1170 2 0 {name=l125 lab=dset}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l126 lab=fb}
C {devices/lab_pin.sym} 220 1230 2 0 {name=l127 lab=dset_0}
C {devices/lab_pin.sym} 220 1200 2 0 {name=l128 lab=vss}
T {clock on top, equal load on ref and fb} 245 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1200 0 0 {name=mn_dset_1
L=0.15
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 1170 2 0 {name=l129 lab=dset_0}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l130 lab=darm}
C {devices/lab_pin.sym} 520 1230 2 0 {name=l131 lab=dset_1}
C {devices/lab_pin.sym} 520 1200 2 0 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=mn_dset_2
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1170 2 0 {name=l133 lab=dset_1}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l134 lab=clearb}
C {devices/lab_pin.sym} 820 1230 2 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 820 1200 2 0 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1200 0 0 {name=mp_dset_0
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 1170 2 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 1080 1200 0 0 {name=l138 lab=fb}
C {devices/lab_pin.sym} 1120 1230 2 0 {name=l139 lab=dset}
C {devices/lab_pin.sym} 1120 1200 2 0 {name=l140 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1200 0 0 {name=mp_dset_1
L=0.15
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 1170 2 0 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l142 lab=darm}
C {devices/lab_pin.sym} 1420 1230 2 0 {name=l143 lab=dset}
C {devices/lab_pin.sym} 1420 1200 2 0 {name=l144 lab=vdd}
T {ends the set pulse} 1445 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1200 0 0 {name=mp_dset_2
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 1170 2 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 1680 1200 0 0 {name=l146 lab=clearb}
C {devices/lab_pin.sym} 1720 1230 2 0 {name=l147 lab=dset}
C {devices/lab_pin.sym} 1720 1200 2 0 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=mn_darm_0
L=0.15
W=0.8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 1170 2 0 {name=l149 lab=darm}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l150 lab=fb}
C {devices/lab_pin.sym} 2020 1230 2 0 {name=l151 lab=darm_0}
C {devices/lab_pin.sym} 2020 1200 2 0 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1200 0 0 {name=mn_darm_1
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 1170 2 0 {name=l153 lab=darm_0}
C {devices/lab_pin.sym} 2280 1200 0 0 {name=l154 lab=darmb}
C {devices/lab_pin.sym} 2320 1230 2 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 2320 1200 2 0 {name=l156 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1420 0 0 {name=mp_darm_0
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1390 2 0 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 180 1420 0 0 {name=l158 lab=fb}
C {devices/lab_pin.sym} 220 1450 2 0 {name=l159 lab=darm}
C {devices/lab_pin.sym} 220 1420 2 0 {name=l160 lab=vdd}
T {An edge that comes during the clear stays armed and sets the flop when the clear ends.} 245 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1420 0 0 {name=mp_darm_1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 1390 2 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 480 1420 0 0 {name=l162 lab=darmb}
C {devices/lab_pin.sym} 520 1450 2 0 {name=l163 lab=darm}
C {devices/lab_pin.sym} 520 1420 2 0 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1420 0 0 {name=mn_darmb_0
L=0.15
W=0.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1390 2 0 {name=l165 lab=darmb}
C {devices/lab_pin.sym} 780 1420 0 0 {name=l166 lab=darm}
C {devices/lab_pin.sym} 820 1450 2 0 {name=l167 lab=darmb_0}
C {devices/lab_pin.sym} 820 1420 2 0 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1420 0 0 {name=mn_darmb_1
L=0.15
W=0.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 1390 2 0 {name=l169 lab=darmb_0}
C {devices/lab_pin.sym} 1080 1420 0 0 {name=l170 lab=dset}
C {devices/lab_pin.sym} 1120 1450 2 0 {name=l171 lab=darmb_1}
C {devices/lab_pin.sym} 1120 1420 2 0 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1420 0 0 {name=mn_darmb_2
L=0.15
W=0.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 1390 2 0 {name=l173 lab=darmb_1}
C {devices/lab_pin.sym} 1380 1420 0 0 {name=l174 lab=enable}
C {devices/lab_pin.sym} 1420 1450 2 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 1420 1420 2 0 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1420 0 0 {name=mp_darmb_0
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 1390 2 0 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 1680 1420 0 0 {name=l178 lab=darm}
C {devices/lab_pin.sym} 1720 1450 2 0 {name=l179 lab=darmb}
C {devices/lab_pin.sym} 1720 1420 2 0 {name=l180 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1420 0 0 {name=mp_darmb_1
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 1390 2 0 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 1980 1420 0 0 {name=l182 lab=dset}
C {devices/lab_pin.sym} 2020 1450 2 0 {name=l183 lab=darmb}
C {devices/lab_pin.sym} 2020 1420 2 0 {name=l184 lab=vdd}
T {set pulse disarms} 2045 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1420 0 0 {name=mp_darmb_2
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 1390 2 0 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 2280 1420 0 0 {name=l186 lab=enable}
C {devices/lab_pin.sym} 2320 1450 2 0 {name=l187 lab=darmb}
C {devices/lab_pin.sym} 2320 1420 2 0 {name=l188 lab=vdd}
T {an edge while disabled is used up} 2345 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1640 0 0 {name=mn_dq_0
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1610 2 0 {name=l189 lab=dq}
C {devices/lab_pin.sym} 180 1640 0 0 {name=l190 lab=dset}
C {devices/lab_pin.sym} 220 1670 2 0 {name=l191 lab=dq_0}
C {devices/lab_pin.sym} 220 1640 2 0 {name=l192 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 1640 0 0 {name=mn_dq_1
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 1610 2 0 {name=l193 lab=dq_0}
C {devices/lab_pin.sym} 480 1640 0 0 {name=l194 lab=dqb}
C {devices/lab_pin.sym} 520 1670 2 0 {name=l195 lab=vss}
C {devices/lab_pin.sym} 520 1640 2 0 {name=l196 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1640 0 0 {name=mp_dq_0
L=0.15
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1610 2 0 {name=l197 lab=vdd}
C {devices/lab_pin.sym} 780 1640 0 0 {name=l198 lab=dset}
C {devices/lab_pin.sym} 820 1670 2 0 {name=l199 lab=dq}
C {devices/lab_pin.sym} 820 1640 2 0 {name=l200 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1640 0 0 {name=mp_dq_1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 1610 2 0 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 1080 1640 0 0 {name=l202 lab=dqb}
C {devices/lab_pin.sym} 1120 1670 2 0 {name=l203 lab=dq}
C {devices/lab_pin.sym} 1120 1640 2 0 {name=l204 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1640 0 0 {name=mn_dqb_0
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 1610 2 0 {name=l205 lab=dqb}
C {devices/lab_pin.sym} 1380 1640 0 0 {name=l206 lab=dq}
C {devices/lab_pin.sym} 1420 1670 2 0 {name=l207 lab=dqb_0}
C {devices/lab_pin.sym} 1420 1640 2 0 {name=l208 lab=vss}
T {holds q after the set pulse} 1445 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1640 0 0 {name=mn_dqb_1
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 1610 2 0 {name=l209 lab=dqb_0}
C {devices/lab_pin.sym} 1680 1640 0 0 {name=l210 lab=clearb}
C {devices/lab_pin.sym} 1720 1670 2 0 {name=l211 lab=vss}
C {devices/lab_pin.sym} 1720 1640 2 0 {name=l212 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1640 0 0 {name=mp_dqb_0
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 1610 2 0 {name=l213 lab=vdd}
C {devices/lab_pin.sym} 1980 1640 0 0 {name=l214 lab=dq}
C {devices/lab_pin.sym} 2020 1670 2 0 {name=l215 lab=dqb}
C {devices/lab_pin.sym} 2020 1640 2 0 {name=l216 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1640 0 0 {name=mp_dqb_1
L=0.15
W=2.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 1610 2 0 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 2280 1640 0 0 {name=l218 lab=clearb}
C {devices/lab_pin.sym} 2320 1670 2 0 {name=l219 lab=dqb}
C {devices/lab_pin.sym} 2320 1640 2 0 {name=l220 lab=vdd}
T {clear acts here} 2345 1680 0 0 0.2 0.2 {}
T {DN OUTPUTS} 160 1740 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1880 0 0 {name=mn_dn_0
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1850 2 0 {name=l221 lab=dn}
C {devices/lab_pin.sym} 180 1880 0 0 {name=l222 lab=dset}
C {devices/lab_pin.sym} 220 1910 2 0 {name=l223 lab=dn_0}
C {devices/lab_pin.sym} 220 1880 2 0 {name=l224 lab=vss}
T {copy of q for the pump and monitor} 245 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1880 0 0 {name=mn_dn_1
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 1850 2 0 {name=l225 lab=dn_0}
C {devices/lab_pin.sym} 480 1880 0 0 {name=l226 lab=dqb}
C {devices/lab_pin.sym} 520 1910 2 0 {name=l227 lab=vss}
C {devices/lab_pin.sym} 520 1880 2 0 {name=l228 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 1880 0 0 {name=mp_dn_0
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1850 2 0 {name=l229 lab=vdd}
C {devices/lab_pin.sym} 780 1880 0 0 {name=l230 lab=dset}
C {devices/lab_pin.sym} 820 1910 2 0 {name=l231 lab=dn}
C {devices/lab_pin.sym} 820 1880 2 0 {name=l232 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1880 0 0 {name=mp_dn_1
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 1850 2 0 {name=l233 lab=vdd}
C {devices/lab_pin.sym} 1080 1880 0 0 {name=l234 lab=dqb}
C {devices/lab_pin.sym} 1120 1910 2 0 {name=l235 lab=dn}
C {devices/lab_pin.sym} 1120 1880 2 0 {name=l236 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1880 0 0 {name=mn_dnb
L=0.15
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 1850 2 0 {name=l237 lab=dnb}
C {devices/lab_pin.sym} 1380 1880 0 0 {name=l238 lab=dq}
C {devices/lab_pin.sym} 1420 1910 2 0 {name=l239 lab=vss}
C {devices/lab_pin.sym} 1420 1880 2 0 {name=l240 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1880 0 0 {name=mp_dnb
L=0.15
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 1850 2 0 {name=l241 lab=vdd}
C {devices/lab_pin.sym} 1680 1880 0 0 {name=l242 lab=dq}
C {devices/lab_pin.sym} 1720 1910 2 0 {name=l243 lab=dnb}
C {devices/lab_pin.sym} 1720 1880 2 0 {name=l244 lab=vdd}
C {devices/capa.sym} 200 2020 0 0 {name=cw_dn m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 1990 2 0 {name=l245 lab=dn}
C {devices/lab_pin.sym} 200 2050 2 0 {name=l246 lab=vss}
T {20 um to the pump} 245 2060 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 2020 0 0 {name=cw_dnb m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 500 1990 2 0 {name=l247 lab=dnb}
C {devices/lab_pin.sym} 500 2050 2 0 {name=l248 lab=vss}
T {20 um to the pump} 545 2060 0 0 0.2 0.2 {}
T {RESET} 160 2100 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2240 0 0 {name=mn_disable_0
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 2210 2 0 {name=l249 lab=disable}
C {devices/lab_pin.sym} 180 2240 0 0 {name=l250 lab=run}
C {devices/lab_pin.sym} 220 2270 2 0 {name=l251 lab=disable_0}
C {devices/lab_pin.sym} 220 2240 2 0 {name=l252 lab=vss}
T {static, small} 245 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2240 0 0 {name=mn_disable_1
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 2210 2 0 {name=l253 lab=disable_0}
C {devices/lab_pin.sym} 480 2240 0 0 {name=l254 lab=open}
C {devices/lab_pin.sym} 520 2270 2 0 {name=l255 lab=disable_1}
C {devices/lab_pin.sym} 520 2240 2 0 {name=l256 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 2240 0 0 {name=mn_disable_2
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 2210 2 0 {name=l257 lab=disable_1}
C {devices/lab_pin.sym} 780 2240 0 0 {name=l258 lab=ok}
C {devices/lab_pin.sym} 820 2270 2 0 {name=l259 lab=vss}
C {devices/lab_pin.sym} 820 2240 2 0 {name=l260 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2240 0 0 {name=mp_disable_0
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 2210 2 0 {name=l261 lab=vdd}
C {devices/lab_pin.sym} 1080 2240 0 0 {name=l262 lab=run}
C {devices/lab_pin.sym} 1120 2270 2 0 {name=l263 lab=disable}
C {devices/lab_pin.sym} 1120 2240 2 0 {name=l264 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2240 0 0 {name=mp_disable_1
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 2210 2 0 {name=l265 lab=vdd}
C {devices/lab_pin.sym} 1380 2240 0 0 {name=l266 lab=open}
C {devices/lab_pin.sym} 1420 2270 2 0 {name=l267 lab=disable}
C {devices/lab_pin.sym} 1420 2240 2 0 {name=l268 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 2240 0 0 {name=mp_disable_2
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 2210 2 0 {name=l269 lab=vdd}
C {devices/lab_pin.sym} 1680 2240 0 0 {name=l270 lab=ok}
C {devices/lab_pin.sym} 1720 2270 2 0 {name=l271 lab=disable}
C {devices/lab_pin.sym} 1720 2240 2 0 {name=l272 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2240 0 0 {name=mn_enable
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 2210 2 0 {name=l273 lab=enable}
C {devices/lab_pin.sym} 1980 2240 0 0 {name=l274 lab=disable}
C {devices/lab_pin.sym} 2020 2270 2 0 {name=l275 lab=vss}
C {devices/lab_pin.sym} 2020 2240 2 0 {name=l276 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 2240 0 0 {name=mp_enable
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 2210 2 0 {name=l277 lab=vdd}
C {devices/lab_pin.sym} 2280 2240 0 0 {name=l278 lab=disable}
C {devices/lab_pin.sym} 2320 2270 2 0 {name=l279 lab=enable}
C {devices/lab_pin.sym} 2320 2240 2 0 {name=l280 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 2460 0 0 {name=mn_clear_0
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 2430 2 0 {name=l281 lab=clearb}
C {devices/lab_pin.sym} 180 2460 0 0 {name=l282 lab=uq}
C {devices/lab_pin.sym} 220 2490 2 0 {name=l283 lab=clear_0}
C {devices/lab_pin.sym} 220 2460 2 0 {name=l284 lab=vss}
T {clears once both are set} 245 2500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2460 0 0 {name=mn_clear_1
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 2430 2 0 {name=l285 lab=clear_0}
C {devices/lab_pin.sym} 480 2460 0 0 {name=l286 lab=dq}
C {devices/lab_pin.sym} 520 2490 2 0 {name=l287 lab=vss}
C {devices/lab_pin.sym} 520 2460 2 0 {name=l288 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 2460 0 0 {name=mn_clear_2
L=0.15
W=0.6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 2430 2 0 {name=l289 lab=clearb}
C {devices/lab_pin.sym} 780 2460 0 0 {name=l290 lab=disable}
C {devices/lab_pin.sym} 820 2490 2 0 {name=l291 lab=vss}
C {devices/lab_pin.sym} 820 2460 2 0 {name=l292 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2460 0 0 {name=mp_clear_0
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 2430 2 0 {name=l293 lab=vdd}
C {devices/lab_pin.sym} 1080 2460 0 0 {name=l294 lab=uq}
C {devices/lab_pin.sym} 1120 2490 2 0 {name=l295 lab=clear_p}
C {devices/lab_pin.sym} 1120 2460 2 0 {name=l296 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2460 0 0 {name=mp_clear_1
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 2430 2 0 {name=l297 lab=vdd}
C {devices/lab_pin.sym} 1380 2460 0 0 {name=l298 lab=dq}
C {devices/lab_pin.sym} 1420 2490 2 0 {name=l299 lab=clear_p}
C {devices/lab_pin.sym} 1420 2460 2 0 {name=l300 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 2460 0 0 {name=mp_clear_2
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 2430 2 0 {name=l301 lab=clear_p}
C {devices/lab_pin.sym} 1680 2460 0 0 {name=l302 lab=disable}
C {devices/lab_pin.sym} 1720 2490 2 0 {name=l303 lab=clearb}
C {devices/lab_pin.sym} 1720 2460 2 0 {name=l304 lab=vdd}
C {devices/capa.sym} 200 2600 0 0 {name=cw_clearb m=1 value=6f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 2570 2 0 {name=l305 lab=clearb}
C {devices/lab_pin.sym} 200 2630 2 0 {name=l306 lab=vss}
T {30 um across both flops} 245 2640 0 0 0.2 0.2 {}
