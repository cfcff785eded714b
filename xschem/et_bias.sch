v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -100 0 0 {name=p1 lab=vctrl}
C {devices/ipin.sym} -200 -140 0 0 {name=p2 lab=en}
C {devices/opin.sym} -200 -180 0 0 {name=p3 lab=pbias}
C {devices/opin.sym} -200 -220 0 0 {name=p4 lab=nbias}
C {devices/iopin.sym} -200 -260 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 -300 0 0 {name=p6 lab=vss}
T {INPUT BRANCH} 0 -860 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -700 0 0 {name=M1
L=0.35
W=9
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -670 0 1 {name=l1 sig_type=std_logic lab=pdiode}
C {devices/lab_pin.sym} 80 -700 0 0 {name=l2 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 120 -730 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -700 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {1:4 and 1:8 mirrors keep the bias poles above 15 MHz} 145 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -550 0 0 {name=M2
L=0.15
W=4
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
C {devices/lab_pin.sym} 120 -520 0 1 {name=l5 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 80 -550 0 0 {name=l6 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 120 -580 0 1 {name=l7 sig_type=std_logic lab=pdiode}
C {devices/lab_pin.sym} 120 -550 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {standby cut, PMOS to pass the diode voltage} 145 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -400 0 0 {name=M3
L=1
W=9.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -430 0 1 {name=l9 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 80 -400 0 0 {name=l10 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 120 -370 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l12 sig_type=std_logic lab=vss}
T {lvt, square law across 0.6 to 1.05 V, long for matching} 145 -360 0 0 0.2 0.2 {}
T {MIRROR TO NBIAS} 500 -860 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -700 0 0 {name=M4
L=0.35
W=9
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -670 0 1 {name=l13 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 580 -700 0 0 {name=l14 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 620 -730 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -700 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {copy of M1 into the nbias diode} 645 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -550 0 0 {name=M5
L=0.15
W=4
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
C {devices/lab_pin.sym} 620 -580 0 1 {name=l17 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 580 -550 0 0 {name=l18 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 620 -520 0 1 {name=l19 sig_type=std_logic lab=ndiode}
C {devices/lab_pin.sym} 620 -550 0 1 {name=l20 sig_type=std_logic lab=vss}
T {standby cut, PMOS to pass the diode voltage} 645 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=M6
L=0.25
W=6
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
C {devices/lab_pin.sym} 620 -430 0 1 {name=l21 sig_type=std_logic lab=ndiode}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l22 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l24 sig_type=std_logic lab=vss}
T {1:4 and 1:8 mirrors keep the bias poles above 15 MHz} 645 -360 0 0 0.2 0.2 {}
T {STANDBY PARKING} 1000 -860 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -700 0 0 {name=M7
L=0.15
W=1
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
C {devices/lab_pin.sym} 1120 -670 0 1 {name=l25 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1080 -700 0 0 {name=l26 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1120 -730 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 -700 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {logic, minimum} 1145 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -550 0 0 {name=M8
L=0.15
W=1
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
C {devices/lab_pin.sym} 1120 -580 0 1 {name=l29 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1080 -550 0 0 {name=l30 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1120 -520 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -550 0 1 {name=l32 sig_type=std_logic lab=vss}
T {logic, minimum} 1145 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -400 0 0 {name=M9
L=0.15
W=1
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
C {devices/lab_pin.sym} 1120 -430 0 1 {name=l33 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l34 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1120 -370 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -400 0 1 {name=l36 sig_type=std_logic lab=vss}
T {holds pbias at vss in standby} 1145 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -250 0 0 {name=M10
L=0.15
W=1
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
C {devices/lab_pin.sym} 1120 -220 0 1 {name=l37 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1080 -250 0 0 {name=l38 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1120 -280 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 -250 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {holds nbias at vdd in standby} 1145 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -250 0 0 {name=M11
L=5
W=0.42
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
C {devices/lab_pin.sym} 120 -280 0 1 {name=l41 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 80 -250 0 0 {name=l42 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 120 -220 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -250 0 1 {name=l44 sig_type=std_logic lab=vss}
T {floor current, so the line never stalls at the bottom of the window cold} 145 -210 0 0 0.2 0.2 {}
