v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -600 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -200 -560 0 0 {name=p2 lab=en}
C {devices/opin.sym} -200 -520 0 0 {name=p3 lab=ok}
C {devices/iopin.sym} -200 -480 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 -440 0 0 {name=p5 lab=vss}
T {GATED INPUT NAND} 60 -590 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -500 0 0 {name=M1
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -530 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 80 -500 2 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 120 -470 0 0 {name=l3 lab=inb}
C {devices/lab_pin.sym} 120 -500 0 0 {name=l4 lab=vdd}
T {light load on ref_in} 160 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -500 0 0 {name=M2
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -530 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 380 -500 2 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 420 -470 0 0 {name=l7 lab=inb}
C {devices/lab_pin.sym} 420 -500 0 0 {name=l8 lab=vdd}
T {holds inb high in standby} 460 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -500 0 0 {name=M3
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -530 0 0 {name=l9 lab=inb}
C {devices/lab_pin.sym} 680 -500 2 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 720 -470 0 0 {name=l11 lab=mid}
C {devices/lab_pin.sym} 720 -500 0 0 {name=l12 lab=vss}
T {light load on ref_in} 760 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -500 0 0 {name=M4
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -530 0 0 {name=l13 lab=mid}
C {devices/lab_pin.sym} 980 -500 2 0 {name=l14 lab=en}
C {devices/lab_pin.sym} 1020 -470 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1020 -500 0 0 {name=l16 lab=vss}
T {cuts the pull-down in standby} 1060 -465 0 0 0.2 0.2 {}
T {EDGE DELAY} 60 -370 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -280 0 0 {name=M5
W=0.84
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -310 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 80 -280 2 0 {name=l18 lab=inb}
C {devices/lab_pin.sym} 120 -250 0 0 {name=l19 lab=d1}
C {devices/lab_pin.sym} 120 -280 0 0 {name=l20 lab=vdd}
T {long channel sets the pulse width} 160 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -280 0 0 {name=M6
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -310 0 0 {name=l21 lab=d1}
C {devices/lab_pin.sym} 380 -280 2 0 {name=l22 lab=inb}
C {devices/lab_pin.sym} 420 -250 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 -280 0 0 {name=l24 lab=vss}
T {long channel sets the pulse width} 460 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -280 0 0 {name=M7
W=0.84
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -310 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 680 -280 2 0 {name=l26 lab=d1}
C {devices/lab_pin.sym} 720 -250 0 0 {name=l27 lab=d2}
C {devices/lab_pin.sym} 720 -280 0 0 {name=l28 lab=vdd}
T {long channel sets the pulse width} 760 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -280 0 0 {name=M8
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -310 0 0 {name=l29 lab=d2}
C {devices/lab_pin.sym} 980 -280 2 0 {name=l30 lab=d1}
C {devices/lab_pin.sym} 1020 -250 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1020 -280 0 0 {name=l32 lab=vss}
T {long channel sets the pulse width} 1060 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -280 0 0 {name=M9
W=0.84
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -310 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1280 -280 2 0 {name=l34 lab=d2}
C {devices/lab_pin.sym} 1320 -250 0 0 {name=l35 lab=late}
C {devices/lab_pin.sym} 1320 -280 0 0 {name=l36 lab=vdd}
T {long channel sets the pulse width} 1360 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -280 0 0 {name=M10
W=0.42
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -310 0 0 {name=l37 lab=late}
C {devices/lab_pin.sym} 1580 -280 2 0 {name=l38 lab=d2}
C {devices/lab_pin.sym} 1620 -250 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1620 -280 0 0 {name=l40 lab=vss}
T {long channel sets the pulse width} 1660 -245 0 0 0.2 0.2 {}
T {RISING EDGE PULSE} 60 -150 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -60 0 0 {name=M11
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -90 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 80 -60 2 0 {name=l42 lab=inb}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l43 lab=nor1}
C {devices/lab_pin.sym} 120 -60 0 0 {name=l44 lab=vdd}
T {series pair, twice the inverter} 160 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=M12
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -90 0 0 {name=l45 lab=nor1}
C {devices/lab_pin.sym} 380 -60 2 0 {name=l46 lab=late}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l47 lab=pulse}
C {devices/lab_pin.sym} 420 -60 0 0 {name=l48 lab=vdd}
T {series pair, twice the inverter} 460 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -60 0 0 {name=M13
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -90 0 0 {name=l49 lab=pulse}
C {devices/lab_pin.sym} 680 -60 2 0 {name=l50 lab=inb}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 720 -60 0 0 {name=l52 lab=vss}
T {ends the pulse quickly} 760 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -60 0 0 {name=M14
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -90 0 0 {name=l53 lab=pulse}
C {devices/lab_pin.sym} 980 -60 2 0 {name=l54 lab=late}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1020 -60 0 0 {name=l56 lab=vss}
T {ends the pulse quickly} 1060 -25 0 0 0.2 0.2 {}
T {TIMING NODE} 60 70 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 160 0 0 {name=M15
W=4
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 130 0 0 {name=l57 lab=timer}
C {devices/lab_pin.sym} 80 160 2 0 {name=l58 lab=pulse}
C {devices/lab_pin.sym} 120 190 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 120 160 0 0 {name=l60 lab=vss}
T {empties the timing cap in one pulse} 160 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 160 0 0 {name=R1
L=20
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 130 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 400 190 0 0 {name=l62 lab=timer}
C {devices/lab_pin.sym} 380 160 2 0 {name=l63 lab=vss}
T {about 190k, 20 ns with C1} 460 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 160 0 0 {name=C1 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 130 0 0 {name=l64 lab=timer}
C {devices/lab_pin.sym} 700 190 0 0 {name=l65 lab=vss}
T {about 100 fF} 760 195 0 0 0.2 0.2 {}
T {SCHMITT TRIGGER} 60 290 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 380 0 0 {name=M16
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 350 0 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 80 380 2 0 {name=l67 lab=timer}
C {devices/lab_pin.sym} 120 410 0 0 {name=l68 lab=sp}
C {devices/lab_pin.sym} 120 380 0 0 {name=l69 lab=vdd}
T {twice N, centres the thresholds} 160 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 380 0 0 {name=M17
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 350 0 0 {name=l70 lab=sp}
C {devices/lab_pin.sym} 380 380 2 0 {name=l71 lab=timer}
C {devices/lab_pin.sym} 420 410 0 0 {name=l72 lab=active}
C {devices/lab_pin.sym} 420 380 0 0 {name=l73 lab=vdd}
T {twice N, centres the thresholds} 460 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 380 0 0 {name=M18
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 350 0 0 {name=l74 lab=active}
C {devices/lab_pin.sym} 680 380 2 0 {name=l75 lab=timer}
C {devices/lab_pin.sym} 720 410 0 0 {name=l76 lab=sn}
C {devices/lab_pin.sym} 720 380 0 0 {name=l77 lab=vss}
T {small gate load on the timing node} 760 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 380 0 0 {name=M19
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 350 0 0 {name=l78 lab=sn}
C {devices/lab_pin.sym} 980 380 2 0 {name=l79 lab=timer}
C {devices/lab_pin.sym} 1020 410 0 0 {name=l80 lab=vss}
C {devices/lab_pin.sym} 1020 380 0 0 {name=l81 lab=vss}
T {small gate load on the timing node} 1060 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 380 0 0 {name=M20
W=0.5
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 350 0 0 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 1280 380 2 0 {name=l83 lab=active}
C {devices/lab_pin.sym} 1320 410 0 0 {name=l84 lab=sn}
C {devices/lab_pin.sym} 1320 380 0 0 {name=l85 lab=vss}
T {feedback sets the upper threshold} 1360 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 380 0 0 {name=M21
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 350 0 0 {name=l86 lab=sp}
C {devices/lab_pin.sym} 1580 380 2 0 {name=l87 lab=active}
C {devices/lab_pin.sym} 1620 410 0 0 {name=l88 lab=vss}
C {devices/lab_pin.sym} 1620 380 0 0 {name=l89 lab=vdd}
T {feedback sets the lower threshold} 1660 415 0 0 0.2 0.2 {}
T {OUTPUT GATED BY EN} 60 510 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 600 0 0 {name=M22
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 570 0 0 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 80 600 2 0 {name=l91 lab=active}
C {devices/lab_pin.sym} 120 630 0 0 {name=l92 lab=okb}
C {devices/lab_pin.sym} 120 600 0 0 {name=l93 lab=vdd}
T {light load, slow node} 160 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=M23
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 570 0 0 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 380 600 2 0 {name=l95 lab=en}
C {devices/lab_pin.sym} 420 630 0 0 {name=l96 lab=okb}
C {devices/lab_pin.sym} 420 600 0 0 {name=l97 lab=vdd}
T {holds ok low in standby} 460 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=M24
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 570 0 0 {name=l98 lab=okb}
C {devices/lab_pin.sym} 680 600 2 0 {name=l99 lab=active}
C {devices/lab_pin.sym} 720 630 0 0 {name=l100 lab=okn}
C {devices/lab_pin.sym} 720 600 0 0 {name=l101 lab=vss}
T {series pair} 760 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=M25
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l102 lab=okn}
C {devices/lab_pin.sym} 980 600 2 0 {name=l103 lab=en}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l104 lab=vss}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l105 lab=vss}
T {series pair} 1060 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=M26
W=1.68
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 570 0 0 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 1280 600 2 0 {name=l107 lab=okb}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l108 lab=ok}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l109 lab=vdd}
T {drives the logic input} 1360 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=M27
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l110 lab=ok}
C {devices/lab_pin.sym} 1580 600 2 0 {name=l111 lab=okb}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l112 lab=vss}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l113 lab=vss}
T {drives the logic input} 1660 635 0 0 0.2 0.2 {}
