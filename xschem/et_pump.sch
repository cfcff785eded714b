v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 120 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -200 160 0 0 {name=p2 lab=upb}
C {devices/ipin.sym} -200 200 0 0 {name=p3 lab=dn}
C {devices/ipin.sym} -200 240 0 0 {name=p4 lab=dnb}
C {devices/ipin.sym} -200 280 0 0 {name=p5 lab=en}
C {devices/ipin.sym} -200 320 0 0 {name=p6 lab=ok}
C {devices/iopin.sym} -200 360 0 0 {name=p7 lab=vctrl}
C {devices/iopin.sym} -200 400 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -200 440 0 0 {name=p9 lab=vss}
T {ENABLE} 160 20 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 160 0 0 {name=mn_enb_0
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
C {devices/lab_pin.sym} 220 130 2 0 {name=l1 lab=enb}
C {devices/lab_pin.sym} 180 160 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 220 190 2 0 {name=l3 lab=enb_0}
C {devices/lab_pin.sym} 220 160 2 0 {name=l4 lab=vss}
T {static, minimum} 245 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 160 0 0 {name=mn_enb_1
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
C {devices/lab_pin.sym} 520 130 2 0 {name=l5 lab=enb_0}
C {devices/lab_pin.sym} 480 160 0 0 {name=l6 lab=ok}
C {devices/lab_pin.sym} 520 190 2 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 520 160 2 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 160 0 0 {name=mp_enb_0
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
C {devices/lab_pin.sym} 820 190 2 0 {name=l9 lab=enb}
C {devices/lab_pin.sym} 780 160 0 0 {name=l10 lab=en}
C {devices/lab_pin.sym} 820 130 2 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 820 160 2 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 160 0 0 {name=mp_enb_1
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
C {devices/lab_pin.sym} 1120 190 2 0 {name=l13 lab=enb}
C {devices/lab_pin.sym} 1080 160 0 0 {name=l14 lab=ok}
C {devices/lab_pin.sym} 1120 130 2 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1120 160 2 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 160 0 0 {name=mn_eni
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
C {devices/lab_pin.sym} 1420 130 2 0 {name=l17 lab=eni}
C {devices/lab_pin.sym} 1380 160 0 0 {name=l18 lab=enb}
C {devices/lab_pin.sym} 1420 190 2 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1420 160 2 0 {name=l20 lab=vss}
T {static, minimum} 1445 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 160 0 0 {name=mp_eni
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
C {devices/lab_pin.sym} 1720 190 2 0 {name=l21 lab=eni}
C {devices/lab_pin.sym} 1680 160 0 0 {name=l22 lab=enb}
C {devices/lab_pin.sym} 1720 130 2 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1720 160 2 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 160 0 0 {name=mn_okb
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
C {devices/lab_pin.sym} 2020 130 2 0 {name=l25 lab=okb}
C {devices/lab_pin.sym} 1980 160 0 0 {name=l26 lab=ok}
C {devices/lab_pin.sym} 2020 190 2 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 2020 160 2 0 {name=l28 lab=vss}
T {static, minimum} 2045 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 160 0 0 {name=mp_okb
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
C {devices/lab_pin.sym} 2320 190 2 0 {name=l29 lab=okb}
C {devices/lab_pin.sym} 2280 160 0 0 {name=l30 lab=ok}
C {devices/lab_pin.sym} 2320 130 2 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 2320 160 2 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 380 0 0 {name=mn_oki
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
C {devices/lab_pin.sym} 220 350 2 0 {name=l33 lab=oki}
C {devices/lab_pin.sym} 180 380 0 0 {name=l34 lab=okb}
C {devices/lab_pin.sym} 220 410 2 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 220 380 2 0 {name=l36 lab=vss}
T {static, minimum} 245 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 380 0 0 {name=mp_oki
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
C {devices/lab_pin.sym} 520 410 2 0 {name=l37 lab=oki}
C {devices/lab_pin.sym} 480 380 0 0 {name=l38 lab=okb}
C {devices/lab_pin.sym} 520 350 2 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 520 380 2 0 {name=l40 lab=vdd}
T {SWITCH DRIVE} 160 460 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=mn_gup_0
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 570 2 0 {name=l41 lab=gup}
C {devices/lab_pin.sym} 180 600 0 0 {name=l42 lab=up}
C {devices/lab_pin.sym} 220 630 2 0 {name=l43 lab=gup_0}
C {devices/lab_pin.sym} 220 600 2 0 {name=l44 lab=vss}
T {short edges hold the switch window steady against vctrl, off when disabled} 245 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=mn_gup_1
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 570 2 0 {name=l45 lab=gup_0}
C {devices/lab_pin.sym} 480 600 0 0 {name=l46 lab=eni}
C {devices/lab_pin.sym} 520 630 2 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 520 600 2 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=mp_gup_0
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
C {devices/lab_pin.sym} 820 630 2 0 {name=l49 lab=gup}
C {devices/lab_pin.sym} 780 600 0 0 {name=l50 lab=up}
C {devices/lab_pin.sym} 820 570 2 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 820 600 2 0 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 600 0 0 {name=mp_gup_1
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
C {devices/lab_pin.sym} 1120 630 2 0 {name=l53 lab=gup}
C {devices/lab_pin.sym} 1080 600 0 0 {name=l54 lab=eni}
C {devices/lab_pin.sym} 1120 570 2 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1120 600 2 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=mn_gupd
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
C {devices/lab_pin.sym} 1420 570 2 0 {name=l57 lab=gupd}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l58 lab=gup}
C {devices/lab_pin.sym} 1420 630 2 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1420 600 2 0 {name=l60 lab=vss}
T {The dump switch follows its own vctrl switch one inverter late on both sides, so UP and DN steer alike.} 1445 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 600 0 0 {name=mp_gupd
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
C {devices/lab_pin.sym} 1720 630 2 0 {name=l61 lab=gupd}
C {devices/lab_pin.sym} 1680 600 0 0 {name=l62 lab=gup}
C {devices/lab_pin.sym} 1720 570 2 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1720 600 2 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=mn_dnload_0
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 570 2 0 {name=l65 lab=dnload}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l66 lab=dn}
C {devices/lab_pin.sym} 2020 630 2 0 {name=l67 lab=dnload_0}
C {devices/lab_pin.sym} 2020 600 2 0 {name=l68 lab=vss}
T {copy of the gup gate, loads dn as up is loaded} 2045 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 600 0 0 {name=mn_dnload_1
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 570 2 0 {name=l69 lab=dnload_0}
C {devices/lab_pin.sym} 2280 600 0 0 {name=l70 lab=eni}
C {devices/lab_pin.sym} 2320 630 2 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2320 600 2 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 600 0 0 {name=mp_dnload_0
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
C {devices/lab_pin.sym} 2620 630 2 0 {name=l301 lab=dnload}
C {devices/lab_pin.sym} 2580 600 0 0 {name=l302 lab=dn}
C {devices/lab_pin.sym} 2620 570 2 0 {name=l303 lab=vdd}
C {devices/lab_pin.sym} 2620 600 2 0 {name=l304 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2900 600 0 0 {name=mp_dnload_1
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
C {devices/lab_pin.sym} 2920 630 2 0 {name=l305 lab=dnload}
C {devices/lab_pin.sym} 2880 600 0 0 {name=l306 lab=eni}
C {devices/lab_pin.sym} 2920 570 2 0 {name=l307 lab=vdd}
C {devices/lab_pin.sym} 2920 600 2 0 {name=l308 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 820 0 0 {name=mp_gdn_0
L=0.15
W=3.36
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 850 2 0 {name=l73 lab=gdn_0}
C {devices/lab_pin.sym} 180 820 0 0 {name=l74 lab=dnb}
C {devices/lab_pin.sym} 220 790 2 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 220 820 2 0 {name=l76 lab=vdd}
T {edges matched to gup, off when disabled} 245 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 820 0 0 {name=mp_gdn_1
L=0.15
W=3.36
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 850 2 0 {name=l77 lab=gdn}
C {devices/lab_pin.sym} 480 820 0 0 {name=l78 lab=enb}
C {devices/lab_pin.sym} 520 790 2 0 {name=l79 lab=gdn_0}
C {devices/lab_pin.sym} 520 820 2 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 820 0 0 {name=mn_gdn_0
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
C {devices/lab_pin.sym} 820 790 2 0 {name=l81 lab=gdn}
C {devices/lab_pin.sym} 780 820 0 0 {name=l82 lab=dnb}
C {devices/lab_pin.sym} 820 850 2 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 820 820 2 0 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 820 0 0 {name=mn_gdn_1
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
C {devices/lab_pin.sym} 1120 790 2 0 {name=l85 lab=gdn}
C {devices/lab_pin.sym} 1080 820 0 0 {name=l86 lab=enb}
C {devices/lab_pin.sym} 1120 850 2 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1120 820 2 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 820 0 0 {name=mp_gdnd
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
C {devices/lab_pin.sym} 1420 850 2 0 {name=l89 lab=gdnd}
C {devices/lab_pin.sym} 1380 820 0 0 {name=l90 lab=gdn}
C {devices/lab_pin.sym} 1420 790 2 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1420 820 2 0 {name=l92 lab=vdd}
T {same as gupd} 1445 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 820 0 0 {name=mn_gdnd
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
C {devices/lab_pin.sym} 1720 790 2 0 {name=l93 lab=gdnd}
C {devices/lab_pin.sym} 1680 820 0 0 {name=l94 lab=gdn}
C {devices/lab_pin.sym} 1720 850 2 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1720 820 2 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 820 0 0 {name=mp_upbload_0
L=0.15
W=3.36
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 850 2 0 {name=l97 lab=upbload_0}
C {devices/lab_pin.sym} 1980 820 0 0 {name=l98 lab=upb}
C {devices/lab_pin.sym} 2020 790 2 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 2020 820 2 0 {name=l100 lab=vdd}
T {copy of the gdn gate, loads upb as dnb is loaded} 2045 860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 820 0 0 {name=mp_upbload_1
L=0.15
W=3.36
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 850 2 0 {name=l101 lab=upbload}
C {devices/lab_pin.sym} 2280 820 0 0 {name=l102 lab=enb}
C {devices/lab_pin.sym} 2320 790 2 0 {name=l103 lab=upbload_0}
C {devices/lab_pin.sym} 2320 820 2 0 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 820 0 0 {name=mn_upbload_0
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
C {devices/lab_pin.sym} 2620 790 2 0 {name=l309 lab=upbload}
C {devices/lab_pin.sym} 2580 820 0 0 {name=l310 lab=upb}
C {devices/lab_pin.sym} 2620 850 2 0 {name=l311 lab=vss}
C {devices/lab_pin.sym} 2620 820 2 0 {name=l312 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2900 820 0 0 {name=mn_upbload_1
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
C {devices/lab_pin.sym} 2920 790 2 0 {name=l313 lab=upbload}
C {devices/lab_pin.sym} 2880 820 0 0 {name=l314 lab=enb}
C {devices/lab_pin.sym} 2920 850 2 0 {name=l315 lab=vss}
C {devices/lab_pin.sym} 2920 820 2 0 {name=l316 lab=vss}
T {REFERENCE, A FIXED PART AND A COPY OF THE LINE BIAS} 160 900 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1040 0 0 {name=mp_header
L=0.5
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
C {devices/lab_pin.sym} 220 1070 2 0 {name=l105 lab=rtop}
C {devices/lab_pin.sym} 180 1040 0 0 {name=l106 lab=okb}
C {devices/lab_pin.sym} 220 1010 2 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 220 1040 2 0 {name=l108 lab=vdd}
T {cuts the reference without a reference clock, wide for the follower current} 245 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 500 1040 0 0 {name=r_ref
L=25
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 500 1010 2 0 {name=l109 lab=rtop}
C {devices/lab_pin.sym} 500 1070 2 0 {name=l110 lab=nref}
C {devices/lab_pin.sym} 480 1040 0 0 {name=l111 lab=vss}
T {about 140 k, the fixed part of the unit, about 4 uA} 545 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1040 0 0 {name=mn_ref
L=1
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
C {devices/lab_pin.sym} 820 1010 2 0 {name=l112 lab=nref}
C {devices/lab_pin.sym} 780 1040 0 0 {name=l113 lab=nref}
C {devices/lab_pin.sym} 820 1070 2 0 {name=l114 lab=vss}
C {devices/lab_pin.sym} 820 1040 2 0 {name=l115 lab=vss}
T {unit, long for output resistance, short enough to settle in 30 ns} 845 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1040 0 0 {name=mn_refoff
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
C {devices/lab_pin.sym} 1120 1010 2 0 {name=l116 lab=nref}
C {devices/lab_pin.sym} 1080 1040 0 0 {name=l117 lab=okb}
C {devices/lab_pin.sym} 1120 1070 2 0 {name=l118 lab=vss}
C {devices/lab_pin.sym} 1120 1040 2 0 {name=l119 lab=vss}
T {holds the mirror off without a reference clock} 1145 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1040 0 0 {name=mn_leg
L=1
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
C {devices/lab_pin.sym} 1420 1010 2 0 {name=l120 lab=pref}
C {devices/lab_pin.sym} 1380 1040 0 0 {name=l121 lab=nref}
C {devices/lab_pin.sym} 1420 1070 2 0 {name=l122 lab=vss}
C {devices/lab_pin.sym} 1420 1040 2 0 {name=l123 lab=vss}
T {unit} 1445 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1040 0 0 {name=mp_ref
L=1
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1720 1070 2 0 {name=l124 lab=pref}
C {devices/lab_pin.sym} 1680 1040 0 0 {name=l125 lab=pref}
C {devices/lab_pin.sym} 1720 1010 2 0 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 1720 1040 2 0 {name=l127 lab=vdd}
T {unit} 1745 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1040 0 0 {name=mp_refoff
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
C {devices/lab_pin.sym} 2020 1070 2 0 {name=l128 lab=pref}
C {devices/lab_pin.sym} 1980 1040 0 0 {name=l129 lab=oki}
C {devices/lab_pin.sym} 2020 1010 2 0 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 2020 1040 2 0 {name=l131 lab=vdd}
T {holds the mirror off without a reference clock} 2045 1080 0 0 0.2 0.2 {}
T {SOURCES, 30 uA} 160 1120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1260 0 0 {name=mp_up0
L=1
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 1290 2 0 {name=l132 lab=pup}
C {devices/lab_pin.sym} 180 1260 0 0 {name=l133 lab=pref}
C {devices/lab_pin.sym} 220 1230 2 0 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 220 1260 2 0 {name=l135 lab=vdd}
T {three units, 30 uA} 245 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1260 0 0 {name=mp_up1
L=1
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 1290 2 0 {name=l136 lab=pup}
C {devices/lab_pin.sym} 480 1260 0 0 {name=l137 lab=pref}
C {devices/lab_pin.sym} 520 1230 2 0 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 520 1260 2 0 {name=l139 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 1260 0 0 {name=mp_up2
L=1
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1290 2 0 {name=l140 lab=pup}
C {devices/lab_pin.sym} 780 1260 0 0 {name=l141 lab=pref}
C {devices/lab_pin.sym} 820 1230 2 0 {name=l142 lab=vdd}
C {devices/lab_pin.sym} 820 1260 2 0 {name=l143 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1260 0 0 {name=mn_dn0
L=1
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
C {devices/lab_pin.sym} 1120 1230 2 0 {name=l144 lab=ndn}
C {devices/lab_pin.sym} 1080 1260 0 0 {name=l145 lab=nref}
C {devices/lab_pin.sym} 1120 1290 2 0 {name=l146 lab=vss}
C {devices/lab_pin.sym} 1120 1260 2 0 {name=l147 lab=vss}
T {three units, 30 uA} 1145 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1260 0 0 {name=mn_dn1
L=1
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
C {devices/lab_pin.sym} 1420 1230 2 0 {name=l148 lab=ndn}
C {devices/lab_pin.sym} 1380 1260 0 0 {name=l149 lab=nref}
C {devices/lab_pin.sym} 1420 1290 2 0 {name=l150 lab=vss}
C {devices/lab_pin.sym} 1420 1260 2 0 {name=l151 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1260 0 0 {name=mn_dn2
L=1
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
C {devices/lab_pin.sym} 1720 1230 2 0 {name=l152 lab=ndn}
C {devices/lab_pin.sym} 1680 1260 0 0 {name=l153 lab=nref}
C {devices/lab_pin.sym} 1720 1290 2 0 {name=l154 lab=vss}
C {devices/lab_pin.sym} 1720 1260 2 0 {name=l155 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1260 0 0 {name=mp_upsw
L=0.3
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
C {devices/lab_pin.sym} 2020 1290 2 0 {name=l156 lab=vctrl}
C {devices/lab_pin.sym} 1980 1260 0 0 {name=l157 lab=gup}
C {devices/lab_pin.sym} 2020 1230 2 0 {name=l158 lab=pup}
C {devices/lab_pin.sym} 2020 1260 2 0 {name=l159 lab=vdd}
T {long to cut hold leakage} 2045 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1260 0 0 {name=mp_updump
L=0.3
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
C {devices/lab_pin.sym} 2320 1290 2 0 {name=l160 lab=dump}
C {devices/lab_pin.sym} 2280 1260 0 0 {name=l161 lab=gupd}
C {devices/lab_pin.sym} 2320 1230 2 0 {name=l162 lab=pup}
C {devices/lab_pin.sym} 2320 1260 2 0 {name=l163 lab=vdd}
T {same as mp_upsw} 2345 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1480 0 0 {name=mn_dnsw
L=0.3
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
C {devices/lab_pin.sym} 220 1450 2 0 {name=l164 lab=vctrl}
C {devices/lab_pin.sym} 180 1480 0 0 {name=l165 lab=gdn}
C {devices/lab_pin.sym} 220 1510 2 0 {name=l166 lab=ndn}
C {devices/lab_pin.sym} 220 1480 2 0 {name=l167 lab=vss}
T {long to cut hold leakage} 245 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1480 0 0 {name=mn_dndump
L=0.3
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
C {devices/lab_pin.sym} 520 1450 2 0 {name=l168 lab=dump}
C {devices/lab_pin.sym} 480 1480 0 0 {name=l169 lab=gdnd}
C {devices/lab_pin.sym} 520 1510 2 0 {name=l170 lab=ndn}
C {devices/lab_pin.sym} 520 1480 2 0 {name=l171 lab=vss}
T {same as mn_dnsw} 545 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1480 0 0 {name=mp_upidle
L=0.3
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
C {devices/lab_pin.sym} 820 1510 2 0 {name=l172 lab=dump}
C {devices/lab_pin.sym} 780 1480 0 0 {name=l173 lab=eni}
C {devices/lab_pin.sym} 820 1450 2 0 {name=l174 lab=pup}
C {devices/lab_pin.sym} 820 1480 2 0 {name=l175 lab=vdd}
T {keeps the source running while en is low} 845 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1480 0 0 {name=mn_dnidle
L=0.3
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
C {devices/lab_pin.sym} 1120 1450 2 0 {name=l176 lab=dump}
C {devices/lab_pin.sym} 1080 1480 0 0 {name=l177 lab=enb}
C {devices/lab_pin.sym} 1120 1510 2 0 {name=l178 lab=ndn}
C {devices/lab_pin.sym} 1120 1480 2 0 {name=l179 lab=vss}
T {keeps the source running while en is low} 1145 1520 0 0 0.2 0.2 {}
T {DUMP FOLLOWER} 160 1560 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1700 0 0 {name=mn_tail
L=1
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
C {devices/lab_pin.sym} 220 1670 2 0 {name=l180 lab=tail}
C {devices/lab_pin.sym} 180 1700 0 0 {name=l181 lab=nref}
C {devices/lab_pin.sym} 220 1730 2 0 {name=l182 lab=vss}
C {devices/lab_pin.sym} 220 1700 2 0 {name=l183 lab=vss}
T {one unit, 10 uA} 245 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1700 0 0 {name=mn_plus
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 520 1670 2 0 {name=l184 lab=fold}
C {devices/lab_pin.sym} 480 1700 0 0 {name=l185 lab=vctrl}
C {devices/lab_pin.sym} 520 1730 2 0 {name=l186 lab=tail}
C {devices/lab_pin.sym} 520 1700 2 0 {name=l187 lab=vss}
T {lvt for 0.6 V input} 545 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1700 0 0 {name=mn_minus
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 1670 2 0 {name=l188 lab=dump}
C {devices/lab_pin.sym} 780 1700 0 0 {name=l189 lab=dump}
C {devices/lab_pin.sym} 820 1730 2 0 {name=l190 lab=tail}
C {devices/lab_pin.sym} 820 1700 2 0 {name=l191 lab=vss}
T {pair with mn_plus} 845 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1700 0 0 {name=mp_load
L=1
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
C {devices/lab_pin.sym} 1120 1730 2 0 {name=l192 lab=fold}
C {devices/lab_pin.sym} 1080 1700 0 0 {name=l193 lab=fold}
C {devices/lab_pin.sym} 1120 1670 2 0 {name=l194 lab=vdd}
C {devices/lab_pin.sym} 1120 1700 2 0 {name=l195 lab=vdd}
T {mirror load} 1145 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1700 0 0 {name=mp_out
L=1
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
C {devices/lab_pin.sym} 1420 1730 2 0 {name=l196 lab=dump}
C {devices/lab_pin.sym} 1380 1700 0 0 {name=l197 lab=fold}
C {devices/lab_pin.sym} 1420 1670 2 0 {name=l198 lab=vdd}
C {devices/lab_pin.sym} 1420 1700 2 0 {name=l199 lab=vdd}
T {pair with mp_load} 1445 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1700 0 0 {name=c_dump model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1670 2 0 {name=l200 lab=dump}
C {devices/lab_pin.sym} 1700 1730 2 0 {name=l201 lab=vss}
T {absorbs switching imbalance} 1745 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 1700 0 0 {name=cw_vctrl m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 1670 2 0 {name=l202 lab=vctrl}
C {devices/lab_pin.sym} 2000 1730 2 0 {name=l203 lab=vss}
T {20 um} 2045 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 1040 0 0 {name=mn_follow
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 1010 2 0 {name=l317 lab=pfol}
C {devices/lab_pin.sym} 2280 1040 0 0 {name=l318 lab=vctrl}
C {devices/lab_pin.sym} 2320 1070 2 0 {name=l319 lab=vss}
C {devices/lab_pin.sym} 2320 1040 2 0 {name=l320 lab=vss}
T {a fifth of the bias input device, so the pump current rises with the line bias} 2345 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 1040 0 0 {name=mp_follow
L=1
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
C {devices/lab_pin.sym} 2620 1010 2 0 {name=l321 lab=rtop}
C {devices/lab_pin.sym} 2580 1040 0 0 {name=l322 lab=pfol}
C {devices/lab_pin.sym} 2620 1070 2 0 {name=l323 lab=pfol}
C {devices/lab_pin.sym} 2620 1040 2 0 {name=l324 lab=vdd}
T {diode of the follower current, cut with the header, which also limits it} 2645 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 1040 0 0 {name=mp_follow_copy
L=1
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
C {devices/lab_pin.sym} 2920 1010 2 0 {name=l325 lab=rtop}
C {devices/lab_pin.sym} 2880 1040 0 0 {name=l326 lab=pfol}
C {devices/lab_pin.sym} 2920 1070 2 0 {name=l327 lab=nref}
C {devices/lab_pin.sym} 2920 1040 2 0 {name=l328 lab=vdd}
T {adds the follower current to the unit} 2945 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1040 0 0 {name=mn_rtopoff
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
C {devices/lab_pin.sym} 3220 1010 2 0 {name=l329 lab=rtop}
C {devices/lab_pin.sym} 3180 1040 0 0 {name=l330 lab=okb}
C {devices/lab_pin.sym} 3220 1070 2 0 {name=l331 lab=vss}
C {devices/lab_pin.sym} 3220 1040 2 0 {name=l332 lab=vss}
T {holds the header's drain at ground with the header off, so the follower's sources never float} 3245 1080 0 0 0.2 0.2 {}
