v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 120 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} -200 160 0 0 {name=p2 lab=start}
C {devices/ipin.sym} -200 200 0 0 {name=p3 lab=clk}
C {devices/opin.sym} -200 240 0 0 {name=p4 lab=out}
C {devices/opin.sym} -200 280 0 0 {name=p5 lab=open}
C {devices/opin.sym} -200 320 0 0 {name=p6 lab=run}
C {devices/iopin.sym} -200 360 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -200 400 0 0 {name=p8 lab=vss}
T {CLOCK AND RESET} 160 20 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=mn_refb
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
C {devices/lab_pin.sym} 220 130 2 0 {name=l1 lab=refb}
C {devices/lab_pin.sym} 180 160 0 0 {name=l2 lab=ref}
C {devices/lab_pin.sym} 220 190 2 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 220 160 2 0 {name=l4 lab=vss}
T {one gate load on ref} 245 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 160 0 0 {name=mp_refb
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
C {devices/lab_pin.sym} 520 190 2 0 {name=l5 lab=refb}
C {devices/lab_pin.sym} 480 160 0 0 {name=l6 lab=ref}
C {devices/lab_pin.sym} 520 130 2 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 520 160 2 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 160 0 0 {name=mn_refi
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
C {devices/lab_pin.sym} 820 130 2 0 {name=l9 lab=refi}
C {devices/lab_pin.sym} 780 160 0 0 {name=l10 lab=refb}
C {devices/lab_pin.sym} 820 190 2 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 820 160 2 0 {name=l12 lab=vss}
T {drives eight gates} 845 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 160 0 0 {name=mp_refi
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 190 2 0 {name=l13 lab=refi}
C {devices/lab_pin.sym} 1080 160 0 0 {name=l14 lab=refb}
C {devices/lab_pin.sym} 1120 130 2 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1120 160 2 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 160 0 0 {name=mn_reset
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
C {devices/lab_pin.sym} 1420 130 2 0 {name=l17 lab=reset}
C {devices/lab_pin.sym} 1380 160 0 0 {name=l18 lab=start}
C {devices/lab_pin.sym} 1420 190 2 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1420 160 2 0 {name=l20 lab=vss}
T {clears both slaves at once} 1445 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 160 0 0 {name=mp_reset
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 190 2 0 {name=l21 lab=reset}
C {devices/lab_pin.sym} 1680 160 0 0 {name=l22 lab=start}
C {devices/lab_pin.sym} 1720 130 2 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1720 160 2 0 {name=l24 lab=vdd}
T {FLOP 1, FALLING EDGE} 160 240 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 380 0 0 {name=mn_m1_in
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
C {devices/lab_pin.sym} 220 350 2 0 {name=l25 lab=m1}
C {devices/lab_pin.sym} 180 380 0 0 {name=l26 lab=refi}
C {devices/lab_pin.sym} 220 410 2 0 {name=l27 lab=start}
C {devices/lab_pin.sym} 220 380 2 0 {name=l28 lab=vss}
T {minimum} 245 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 380 0 0 {name=mp_m1_in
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
C {devices/lab_pin.sym} 520 410 2 0 {name=l29 lab=m1}
C {devices/lab_pin.sym} 480 380 0 0 {name=l30 lab=refb}
C {devices/lab_pin.sym} 520 350 2 0 {name=l31 lab=start}
C {devices/lab_pin.sym} 520 380 2 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 380 0 0 {name=mn_m1_0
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
C {devices/lab_pin.sym} 820 350 2 0 {name=l33 lab=m1b}
C {devices/lab_pin.sym} 780 380 0 0 {name=l34 lab=m1}
C {devices/lab_pin.sym} 820 410 2 0 {name=l35 lab=m1_0}
C {devices/lab_pin.sym} 820 380 2 0 {name=l36 lab=vss}
T {master, cleared by start} 845 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 380 0 0 {name=mn_m1_1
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
C {devices/lab_pin.sym} 1120 350 2 0 {name=l37 lab=m1_0}
C {devices/lab_pin.sym} 1080 380 0 0 {name=l38 lab=start}
C {devices/lab_pin.sym} 1120 410 2 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1120 380 2 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 380 0 0 {name=mp_m1_0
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
C {devices/lab_pin.sym} 1420 410 2 0 {name=l41 lab=m1b}
C {devices/lab_pin.sym} 1380 380 0 0 {name=l42 lab=m1}
C {devices/lab_pin.sym} 1420 350 2 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 1420 380 2 0 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 380 0 0 {name=mp_m1_1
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
C {devices/lab_pin.sym} 1720 410 2 0 {name=l45 lab=m1b}
C {devices/lab_pin.sym} 1680 380 0 0 {name=l46 lab=start}
C {devices/lab_pin.sym} 1720 350 2 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1720 380 2 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 380 0 0 {name=mn_m1_fb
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
C {devices/lab_pin.sym} 2020 350 2 0 {name=l49 lab=m1f}
C {devices/lab_pin.sym} 1980 380 0 0 {name=l50 lab=m1b}
C {devices/lab_pin.sym} 2020 410 2 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 2020 380 2 0 {name=l52 lab=vss}
T {keeper} 2045 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 380 0 0 {name=mp_m1_fb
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
C {devices/lab_pin.sym} 2320 410 2 0 {name=l53 lab=m1f}
C {devices/lab_pin.sym} 2280 380 0 0 {name=l54 lab=m1b}
C {devices/lab_pin.sym} 2320 350 2 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 2320 380 2 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=mn_m1_hold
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
C {devices/lab_pin.sym} 220 570 2 0 {name=l57 lab=m1}
C {devices/lab_pin.sym} 180 600 0 0 {name=l58 lab=refb}
C {devices/lab_pin.sym} 220 630 2 0 {name=l59 lab=m1f}
C {devices/lab_pin.sym} 220 600 2 0 {name=l60 lab=vss}
T {minimum} 245 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=mp_m1_hold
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
C {devices/lab_pin.sym} 520 630 2 0 {name=l61 lab=m1}
C {devices/lab_pin.sym} 480 600 0 0 {name=l62 lab=refi}
C {devices/lab_pin.sym} 520 570 2 0 {name=l63 lab=m1f}
C {devices/lab_pin.sym} 520 600 2 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=mn_s1_in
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
C {devices/lab_pin.sym} 820 570 2 0 {name=l65 lab=s1}
C {devices/lab_pin.sym} 780 600 0 0 {name=l66 lab=refb}
C {devices/lab_pin.sym} 820 630 2 0 {name=l67 lab=m1b}
C {devices/lab_pin.sym} 820 600 2 0 {name=l68 lab=vss}
T {minimum} 845 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 600 0 0 {name=mp_s1_in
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
C {devices/lab_pin.sym} 1120 630 2 0 {name=l69 lab=s1}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l70 lab=refi}
C {devices/lab_pin.sym} 1120 570 2 0 {name=l71 lab=m1b}
C {devices/lab_pin.sym} 1120 600 2 0 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=mp_s1_0
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 630 2 0 {name=l73 lab=s1_0}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l74 lab=s1}
C {devices/lab_pin.sym} 1420 570 2 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1420 600 2 0 {name=l76 lab=vdd}
T {slave, cleared by start} 1445 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 600 0 0 {name=mp_s1_1
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 630 2 0 {name=l77 lab=q1}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l78 lab=reset}
C {devices/lab_pin.sym} 1720 570 2 0 {name=l79 lab=s1_0}
C {devices/lab_pin.sym} 1720 600 2 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=mn_s1_0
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
C {devices/lab_pin.sym} 2020 570 2 0 {name=l81 lab=q1}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l82 lab=s1}
C {devices/lab_pin.sym} 2020 630 2 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 2020 600 2 0 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 600 0 0 {name=mn_s1_1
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
C {devices/lab_pin.sym} 2320 570 2 0 {name=l85 lab=q1}
C {devices/lab_pin.sym} 2280 600 0 0 {name=l86 lab=reset}
C {devices/lab_pin.sym} 2320 630 2 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 2320 600 2 0 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 820 0 0 {name=mn_s1_fb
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
C {devices/lab_pin.sym} 220 790 2 0 {name=l89 lab=s1f}
C {devices/lab_pin.sym} 180 820 0 0 {name=l90 lab=q1}
C {devices/lab_pin.sym} 220 850 2 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 220 820 2 0 {name=l92 lab=vss}
T {keeper} 245 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 820 0 0 {name=mp_s1_fb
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
C {devices/lab_pin.sym} 520 850 2 0 {name=l93 lab=s1f}
C {devices/lab_pin.sym} 480 820 0 0 {name=l94 lab=q1}
C {devices/lab_pin.sym} 520 790 2 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 520 820 2 0 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 820 0 0 {name=mn_s1_hold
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
C {devices/lab_pin.sym} 820 790 2 0 {name=l97 lab=s1}
C {devices/lab_pin.sym} 780 820 0 0 {name=l98 lab=refi}
C {devices/lab_pin.sym} 820 850 2 0 {name=l99 lab=s1f}
C {devices/lab_pin.sym} 820 820 2 0 {name=l100 lab=vss}
T {minimum} 845 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 820 0 0 {name=mp_s1_hold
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
C {devices/lab_pin.sym} 1120 850 2 0 {name=l101 lab=s1}
C {devices/lab_pin.sym} 1080 820 0 0 {name=l102 lab=refb}
C {devices/lab_pin.sym} 1120 790 2 0 {name=l103 lab=s1f}
C {devices/lab_pin.sym} 1120 820 2 0 {name=l104 lab=vdd}
T {FLOP 2, FALLING EDGE} 160 900 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1040 0 0 {name=mn_m2_in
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
C {devices/lab_pin.sym} 220 1010 2 0 {name=l105 lab=m2}
C {devices/lab_pin.sym} 180 1040 0 0 {name=l106 lab=refi}
C {devices/lab_pin.sym} 220 1070 2 0 {name=l107 lab=q1}
C {devices/lab_pin.sym} 220 1040 2 0 {name=l108 lab=vss}
T {minimum} 245 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1040 0 0 {name=mp_m2_in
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
C {devices/lab_pin.sym} 520 1070 2 0 {name=l109 lab=m2}
C {devices/lab_pin.sym} 480 1040 0 0 {name=l110 lab=refb}
C {devices/lab_pin.sym} 520 1010 2 0 {name=l111 lab=q1}
C {devices/lab_pin.sym} 520 1040 2 0 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1040 0 0 {name=mn_m2_0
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
C {devices/lab_pin.sym} 820 1010 2 0 {name=l113 lab=m2b}
C {devices/lab_pin.sym} 780 1040 0 0 {name=l114 lab=m2}
C {devices/lab_pin.sym} 820 1070 2 0 {name=l115 lab=m2_0}
C {devices/lab_pin.sym} 820 1040 2 0 {name=l116 lab=vss}
T {master, cleared by start} 845 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1040 0 0 {name=mn_m2_1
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
C {devices/lab_pin.sym} 1120 1010 2 0 {name=l117 lab=m2_0}
C {devices/lab_pin.sym} 1080 1040 0 0 {name=l118 lab=start}
C {devices/lab_pin.sym} 1120 1070 2 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1120 1040 2 0 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1040 0 0 {name=mp_m2_0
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
C {devices/lab_pin.sym} 1420 1070 2 0 {name=l121 lab=m2b}
C {devices/lab_pin.sym} 1380 1040 0 0 {name=l122 lab=m2}
C {devices/lab_pin.sym} 1420 1010 2 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 1420 1040 2 0 {name=l124 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1040 0 0 {name=mp_m2_1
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
C {devices/lab_pin.sym} 1720 1070 2 0 {name=l125 lab=m2b}
C {devices/lab_pin.sym} 1680 1040 0 0 {name=l126 lab=start}
C {devices/lab_pin.sym} 1720 1010 2 0 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 1720 1040 2 0 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1040 0 0 {name=mn_m2_fb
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
C {devices/lab_pin.sym} 2020 1010 2 0 {name=l129 lab=m2f}
C {devices/lab_pin.sym} 1980 1040 0 0 {name=l130 lab=m2b}
C {devices/lab_pin.sym} 2020 1070 2 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 2020 1040 2 0 {name=l132 lab=vss}
T {keeper} 2045 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1040 0 0 {name=mp_m2_fb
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
C {devices/lab_pin.sym} 2320 1070 2 0 {name=l133 lab=m2f}
C {devices/lab_pin.sym} 2280 1040 0 0 {name=l134 lab=m2b}
C {devices/lab_pin.sym} 2320 1010 2 0 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 2320 1040 2 0 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1260 0 0 {name=mn_m2_hold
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
C {devices/lab_pin.sym} 220 1230 2 0 {name=l137 lab=m2}
C {devices/lab_pin.sym} 180 1260 0 0 {name=l138 lab=refb}
C {devices/lab_pin.sym} 220 1290 2 0 {name=l139 lab=m2f}
C {devices/lab_pin.sym} 220 1260 2 0 {name=l140 lab=vss}
T {minimum} 245 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1260 0 0 {name=mp_m2_hold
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
C {devices/lab_pin.sym} 520 1290 2 0 {name=l141 lab=m2}
C {devices/lab_pin.sym} 480 1260 0 0 {name=l142 lab=refi}
C {devices/lab_pin.sym} 520 1230 2 0 {name=l143 lab=m2f}
C {devices/lab_pin.sym} 520 1260 2 0 {name=l144 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1260 0 0 {name=mn_s2_in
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
C {devices/lab_pin.sym} 820 1230 2 0 {name=l145 lab=s2}
C {devices/lab_pin.sym} 780 1260 0 0 {name=l146 lab=refb}
C {devices/lab_pin.sym} 820 1290 2 0 {name=l147 lab=m2b}
C {devices/lab_pin.sym} 820 1260 2 0 {name=l148 lab=vss}
T {minimum} 845 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1260 0 0 {name=mp_s2_in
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
C {devices/lab_pin.sym} 1120 1290 2 0 {name=l149 lab=s2}
C {devices/lab_pin.sym} 1080 1260 0 0 {name=l150 lab=refi}
C {devices/lab_pin.sym} 1120 1230 2 0 {name=l151 lab=m2b}
C {devices/lab_pin.sym} 1120 1260 2 0 {name=l152 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1260 0 0 {name=mp_s2_0
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 1290 2 0 {name=l153 lab=s2_0}
C {devices/lab_pin.sym} 1380 1260 0 0 {name=l154 lab=s2}
C {devices/lab_pin.sym} 1420 1230 2 0 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 1420 1260 2 0 {name=l156 lab=vdd}
T {slave, cleared by start} 1445 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1260 0 0 {name=mp_s2_1
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 1290 2 0 {name=l157 lab=q2}
C {devices/lab_pin.sym} 1680 1260 0 0 {name=l158 lab=reset}
C {devices/lab_pin.sym} 1720 1230 2 0 {name=l159 lab=s2_0}
C {devices/lab_pin.sym} 1720 1260 2 0 {name=l160 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1260 0 0 {name=mn_s2_0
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
C {devices/lab_pin.sym} 2020 1230 2 0 {name=l161 lab=q2}
C {devices/lab_pin.sym} 1980 1260 0 0 {name=l162 lab=s2}
C {devices/lab_pin.sym} 2020 1290 2 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 2020 1260 2 0 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1260 0 0 {name=mn_s2_1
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
C {devices/lab_pin.sym} 2320 1230 2 0 {name=l165 lab=q2}
C {devices/lab_pin.sym} 2280 1260 0 0 {name=l166 lab=reset}
C {devices/lab_pin.sym} 2320 1290 2 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 2320 1260 2 0 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1480 0 0 {name=mn_s2_fb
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
C {devices/lab_pin.sym} 220 1450 2 0 {name=l169 lab=s2f}
C {devices/lab_pin.sym} 180 1480 0 0 {name=l170 lab=q2}
C {devices/lab_pin.sym} 220 1510 2 0 {name=l171 lab=vss}
C {devices/lab_pin.sym} 220 1480 2 0 {name=l172 lab=vss}
T {keeper} 245 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1480 0 0 {name=mp_s2_fb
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
C {devices/lab_pin.sym} 520 1510 2 0 {name=l173 lab=s2f}
C {devices/lab_pin.sym} 480 1480 0 0 {name=l174 lab=q2}
C {devices/lab_pin.sym} 520 1450 2 0 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 520 1480 2 0 {name=l176 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1480 0 0 {name=mn_s2_hold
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
C {devices/lab_pin.sym} 820 1450 2 0 {name=l177 lab=s2}
C {devices/lab_pin.sym} 780 1480 0 0 {name=l178 lab=refi}
C {devices/lab_pin.sym} 820 1510 2 0 {name=l179 lab=s2f}
C {devices/lab_pin.sym} 820 1480 2 0 {name=l180 lab=vss}
T {minimum} 845 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1480 0 0 {name=mp_s2_hold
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
C {devices/lab_pin.sym} 1120 1510 2 0 {name=l181 lab=s2}
C {devices/lab_pin.sym} 1080 1480 0 0 {name=l182 lab=refb}
C {devices/lab_pin.sym} 1120 1450 2 0 {name=l183 lab=s2f}
C {devices/lab_pin.sym} 1120 1480 2 0 {name=l184 lab=vdd}
T {RELEASE FLOP, RISING EDGE OF THE PFD REF NET} 160 1560 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1700 0 0 {name=mn_clkb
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
C {devices/lab_pin.sym} 220 1670 2 0 {name=l185 lab=clkb}
C {devices/lab_pin.sym} 180 1700 0 0 {name=l186 lab=clk}
C {devices/lab_pin.sym} 220 1730 2 0 {name=l187 lab=vss}
C {devices/lab_pin.sym} 220 1700 2 0 {name=l188 lab=vss}
T {one gate load on the ref net} 245 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1700 0 0 {name=mp_clkb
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
C {devices/lab_pin.sym} 520 1730 2 0 {name=l189 lab=clkb}
C {devices/lab_pin.sym} 480 1700 0 0 {name=l190 lab=clk}
C {devices/lab_pin.sym} 520 1670 2 0 {name=l191 lab=vdd}
C {devices/lab_pin.sym} 520 1700 2 0 {name=l192 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1700 0 0 {name=mn_clki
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
C {devices/lab_pin.sym} 820 1670 2 0 {name=l193 lab=clki}
C {devices/lab_pin.sym} 780 1700 0 0 {name=l194 lab=clkb}
C {devices/lab_pin.sym} 820 1730 2 0 {name=l195 lab=vss}
C {devices/lab_pin.sym} 820 1700 2 0 {name=l196 lab=vss}
T {drives four gates} 845 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1700 0 0 {name=mp_clki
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
C {devices/lab_pin.sym} 1120 1730 2 0 {name=l197 lab=clki}
C {devices/lab_pin.sym} 1080 1700 0 0 {name=l198 lab=clkb}
C {devices/lab_pin.sym} 1120 1670 2 0 {name=l199 lab=vdd}
C {devices/lab_pin.sym} 1120 1700 2 0 {name=l200 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1700 0 0 {name=mn_r_in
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
C {devices/lab_pin.sym} 1420 1670 2 0 {name=l201 lab=rm}
C {devices/lab_pin.sym} 1380 1700 0 0 {name=l202 lab=clkb}
C {devices/lab_pin.sym} 1420 1730 2 0 {name=l203 lab=q2}
C {devices/lab_pin.sym} 1420 1700 2 0 {name=l204 lab=vss}
T {minimum} 1445 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1700 0 0 {name=mp_r_in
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
C {devices/lab_pin.sym} 1720 1730 2 0 {name=l205 lab=rm}
C {devices/lab_pin.sym} 1680 1700 0 0 {name=l206 lab=clki}
C {devices/lab_pin.sym} 1720 1670 2 0 {name=l207 lab=q2}
C {devices/lab_pin.sym} 1720 1700 2 0 {name=l208 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1700 0 0 {name=mn_rm_0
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
C {devices/lab_pin.sym} 2020 1670 2 0 {name=l209 lab=rmb}
C {devices/lab_pin.sym} 1980 1700 0 0 {name=l210 lab=rm}
C {devices/lab_pin.sym} 2020 1730 2 0 {name=l211 lab=rm_0}
C {devices/lab_pin.sym} 2020 1700 2 0 {name=l212 lab=vss}
T {master, cleared by start} 2045 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1700 0 0 {name=mn_rm_1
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
C {devices/lab_pin.sym} 2320 1670 2 0 {name=l213 lab=rm_0}
C {devices/lab_pin.sym} 2280 1700 0 0 {name=l214 lab=start}
C {devices/lab_pin.sym} 2320 1730 2 0 {name=l215 lab=vss}
C {devices/lab_pin.sym} 2320 1700 2 0 {name=l216 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1920 0 0 {name=mp_rm_0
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
C {devices/lab_pin.sym} 220 1950 2 0 {name=l217 lab=rmb}
C {devices/lab_pin.sym} 180 1920 0 0 {name=l218 lab=rm}
C {devices/lab_pin.sym} 220 1890 2 0 {name=l219 lab=vdd}
C {devices/lab_pin.sym} 220 1920 2 0 {name=l220 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 1920 0 0 {name=mp_rm_1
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
C {devices/lab_pin.sym} 520 1950 2 0 {name=l221 lab=rmb}
C {devices/lab_pin.sym} 480 1920 0 0 {name=l222 lab=start}
C {devices/lab_pin.sym} 520 1890 2 0 {name=l223 lab=vdd}
C {devices/lab_pin.sym} 520 1920 2 0 {name=l224 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1920 0 0 {name=mn_rm_fb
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
C {devices/lab_pin.sym} 820 1890 2 0 {name=l225 lab=rmf}
C {devices/lab_pin.sym} 780 1920 0 0 {name=l226 lab=rmb}
C {devices/lab_pin.sym} 820 1950 2 0 {name=l227 lab=vss}
C {devices/lab_pin.sym} 820 1920 2 0 {name=l228 lab=vss}
T {keeper} 845 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1920 0 0 {name=mp_rm_fb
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
C {devices/lab_pin.sym} 1120 1950 2 0 {name=l229 lab=rmf}
C {devices/lab_pin.sym} 1080 1920 0 0 {name=l230 lab=rmb}
C {devices/lab_pin.sym} 1120 1890 2 0 {name=l231 lab=vdd}
C {devices/lab_pin.sym} 1120 1920 2 0 {name=l232 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1920 0 0 {name=mn_rm_hold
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
C {devices/lab_pin.sym} 1420 1890 2 0 {name=l233 lab=rm}
C {devices/lab_pin.sym} 1380 1920 0 0 {name=l234 lab=clki}
C {devices/lab_pin.sym} 1420 1950 2 0 {name=l235 lab=rmf}
C {devices/lab_pin.sym} 1420 1920 2 0 {name=l236 lab=vss}
T {minimum} 1445 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1920 0 0 {name=mp_rm_hold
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
C {devices/lab_pin.sym} 1720 1950 2 0 {name=l237 lab=rm}
C {devices/lab_pin.sym} 1680 1920 0 0 {name=l238 lab=clkb}
C {devices/lab_pin.sym} 1720 1890 2 0 {name=l239 lab=rmf}
C {devices/lab_pin.sym} 1720 1920 2 0 {name=l240 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1920 0 0 {name=mn_rs_in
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
C {devices/lab_pin.sym} 2020 1890 2 0 {name=l241 lab=rs}
C {devices/lab_pin.sym} 1980 1920 0 0 {name=l242 lab=clki}
C {devices/lab_pin.sym} 2020 1950 2 0 {name=l243 lab=rmb}
C {devices/lab_pin.sym} 2020 1920 2 0 {name=l244 lab=vss}
T {minimum} 2045 1960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1920 0 0 {name=mp_rs_in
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
C {devices/lab_pin.sym} 2320 1950 2 0 {name=l245 lab=rs}
C {devices/lab_pin.sym} 2280 1920 0 0 {name=l246 lab=clkb}
C {devices/lab_pin.sym} 2320 1890 2 0 {name=l247 lab=rmb}
C {devices/lab_pin.sym} 2320 1920 2 0 {name=l248 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 2140 0 0 {name=mp_rs_0
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 2170 2 0 {name=l249 lab=rs_0}
C {devices/lab_pin.sym} 180 2140 0 0 {name=l250 lab=rs}
C {devices/lab_pin.sym} 220 2110 2 0 {name=l251 lab=vdd}
C {devices/lab_pin.sym} 220 2140 2 0 {name=l252 lab=vdd}
T {slave, cleared by start} 245 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 2140 0 0 {name=mp_rs_1
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 2170 2 0 {name=l253 lab=run}
C {devices/lab_pin.sym} 480 2140 0 0 {name=l254 lab=reset}
C {devices/lab_pin.sym} 520 2110 2 0 {name=l255 lab=rs_0}
C {devices/lab_pin.sym} 520 2140 2 0 {name=l256 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 2140 0 0 {name=mn_rs_0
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
C {devices/lab_pin.sym} 820 2110 2 0 {name=l257 lab=run}
C {devices/lab_pin.sym} 780 2140 0 0 {name=l258 lab=rs}
C {devices/lab_pin.sym} 820 2170 2 0 {name=l259 lab=vss}
C {devices/lab_pin.sym} 820 2140 2 0 {name=l260 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2140 0 0 {name=mn_rs_1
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
C {devices/lab_pin.sym} 1120 2110 2 0 {name=l261 lab=run}
C {devices/lab_pin.sym} 1080 2140 0 0 {name=l262 lab=reset}
C {devices/lab_pin.sym} 1120 2170 2 0 {name=l263 lab=vss}
C {devices/lab_pin.sym} 1120 2140 2 0 {name=l264 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 2140 0 0 {name=mn_rs_fb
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
C {devices/lab_pin.sym} 1420 2110 2 0 {name=l265 lab=rsf}
C {devices/lab_pin.sym} 1380 2140 0 0 {name=l266 lab=run}
C {devices/lab_pin.sym} 1420 2170 2 0 {name=l267 lab=vss}
C {devices/lab_pin.sym} 1420 2140 2 0 {name=l268 lab=vss}
T {keeper} 1445 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 2140 0 0 {name=mp_rs_fb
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
C {devices/lab_pin.sym} 1720 2170 2 0 {name=l269 lab=rsf}
C {devices/lab_pin.sym} 1680 2140 0 0 {name=l270 lab=run}
C {devices/lab_pin.sym} 1720 2110 2 0 {name=l271 lab=vdd}
C {devices/lab_pin.sym} 1720 2140 2 0 {name=l272 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2140 0 0 {name=mn_rs_hold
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
C {devices/lab_pin.sym} 2020 2110 2 0 {name=l273 lab=rs}
C {devices/lab_pin.sym} 1980 2140 0 0 {name=l274 lab=clkb}
C {devices/lab_pin.sym} 2020 2170 2 0 {name=l275 lab=rsf}
C {devices/lab_pin.sym} 2020 2140 2 0 {name=l276 lab=vss}
T {minimum} 2045 2180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 2140 0 0 {name=mp_rs_hold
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
C {devices/lab_pin.sym} 2320 2170 2 0 {name=l277 lab=rs}
C {devices/lab_pin.sym} 2280 2140 0 0 {name=l278 lab=clki}
C {devices/lab_pin.sym} 2320 2110 2 0 {name=l279 lab=rsf}
C {devices/lab_pin.sym} 2320 2140 2 0 {name=l280 lab=vdd}
T {GATE} 160 2220 0 0 0.4 0.4 {}
C {devices/capa.sym} 200 2360 0 0 {name=cw_open m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 200 2330 2 0 {name=l281 lab=q2}
C {devices/lab_pin.sym} 200 2390 2 0 {name=l282 lab=vss}
T {10 um} 245 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 2360 0 0 {name=mn_openb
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
C {devices/lab_pin.sym} 520 2330 2 0 {name=l283 lab=openb}
C {devices/lab_pin.sym} 480 2360 0 0 {name=l284 lab=q2}
C {devices/lab_pin.sym} 520 2390 2 0 {name=l285 lab=vss}
C {devices/lab_pin.sym} 520 2360 2 0 {name=l286 lab=vss}
T {keeps the port load off the flop} 545 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2360 0 0 {name=mp_openb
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
C {devices/lab_pin.sym} 820 2390 2 0 {name=l287 lab=openb}
C {devices/lab_pin.sym} 780 2360 0 0 {name=l288 lab=q2}
C {devices/lab_pin.sym} 820 2330 2 0 {name=l289 lab=vdd}
C {devices/lab_pin.sym} 820 2360 2 0 {name=l290 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2360 0 0 {name=mn_open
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
C {devices/lab_pin.sym} 1120 2330 2 0 {name=l291 lab=open}
C {devices/lab_pin.sym} 1080 2360 0 0 {name=l292 lab=openb}
C {devices/lab_pin.sym} 1120 2390 2 0 {name=l293 lab=vss}
C {devices/lab_pin.sym} 1120 2360 2 0 {name=l294 lab=vss}
T {release flop, monitor and wire} 1145 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2360 0 0 {name=mp_open
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 2390 2 0 {name=l295 lab=open}
C {devices/lab_pin.sym} 1380 2360 0 0 {name=l296 lab=openb}
C {devices/lab_pin.sym} 1420 2330 2 0 {name=l297 lab=vdd}
C {devices/lab_pin.sym} 1420 2360 2 0 {name=l298 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 2360 0 0 {name=mn_gate_0
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 2330 2 0 {name=l299 lab=gateb}
C {devices/lab_pin.sym} 1680 2360 0 0 {name=l300 lab=ref}
C {devices/lab_pin.sym} 1720 2390 2 0 {name=l301 lab=gate_0}
C {devices/lab_pin.sym} 1720 2360 2 0 {name=l302 lab=vss}
T {2x stack drives output inverter} 1745 2400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 2360 0 0 {name=mn_gate_1
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 2330 2 0 {name=l303 lab=gate_0}
C {devices/lab_pin.sym} 1980 2360 0 0 {name=l304 lab=q2}
C {devices/lab_pin.sym} 2020 2390 2 0 {name=l305 lab=vss}
C {devices/lab_pin.sym} 2020 2360 2 0 {name=l306 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2300 2360 0 0 {name=mp_gate_0
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 2390 2 0 {name=l307 lab=gateb}
C {devices/lab_pin.sym} 2280 2360 0 0 {name=l308 lab=ref}
C {devices/lab_pin.sym} 2320 2330 2 0 {name=l309 lab=vdd}
C {devices/lab_pin.sym} 2320 2360 2 0 {name=l310 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 2580 0 0 {name=mp_gate_1
L=0.15
W=1.26
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 2610 2 0 {name=l311 lab=gateb}
C {devices/lab_pin.sym} 180 2580 0 0 {name=l312 lab=q2}
C {devices/lab_pin.sym} 220 2550 2 0 {name=l313 lab=vdd}
C {devices/lab_pin.sym} 220 2580 2 0 {name=l314 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 2580 0 0 {name=mn_out
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 2550 2 0 {name=l315 lab=out}
C {devices/lab_pin.sym} 480 2580 0 0 {name=l316 lab=gateb}
C {devices/lab_pin.sym} 520 2610 2 0 {name=l317 lab=vss}
C {devices/lab_pin.sym} 520 2580 2 0 {name=l318 lab=vss}
T {drives stage 0 input, 2/0.3 N and 4/0.3 P} 545 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2580 0 0 {name=mp_out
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
C {devices/lab_pin.sym} 820 2610 2 0 {name=l319 lab=out}
C {devices/lab_pin.sym} 780 2580 0 0 {name=l320 lab=gateb}
C {devices/lab_pin.sym} 820 2550 2 0 {name=l321 lab=vdd}
C {devices/lab_pin.sym} 820 2580 2 0 {name=l322 lab=vdd}
