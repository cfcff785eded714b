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
L=0.5
W=2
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
T {sets the 1:12 and 1:24 starving mirrors} 145 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -550 0 0 {name=M2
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
C {devices/lab_pin.sym} 120 -580 0 1 {name=l5 sig_type=std_logic lab=pdiode}
C {devices/lab_pin.sym} 80 -550 0 0 {name=l6 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 120 -520 0 1 {name=l7 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 120 -550 0 1 {name=l8 sig_type=std_logic lab=vss}
T {standby cut, wide for a small drop} 145 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -400 0 0 {name=M3
L=1
W=6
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
C {devices/lab_pin.sym} 120 -370 0 1 {name=l11 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 120 -400 0 1 {name=l12 sig_type=std_logic lab=vss}
T {lvt for headroom at 0.6 V, long for matching} 145 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 120 -250 0 0 {name=R1
L=0.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 120 -280 0 1 {name=l13 sig_type=std_logic lab=source}
C {devices/lab_pin.sym} 120 -220 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 -250 0 0 {name=l15 sig_type=std_logic lab=vss}
T {small degeneration, about 0.5 kohm} 165 -210 0 0 0.2 0.2 {}
T {MIRROR TO NBIAS} 500 -860 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -700 0 0 {name=M4
L=0.5
W=2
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
C {devices/lab_pin.sym} 620 -670 0 1 {name=l16 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 580 -700 0 0 {name=l17 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 620 -730 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 -700 0 1 {name=l19 sig_type=std_logic lab=vdd}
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
C {devices/lab_pin.sym} 620 -580 0 1 {name=l20 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 580 -550 0 0 {name=l21 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 620 -520 0 1 {name=l22 sig_type=std_logic lab=ndiode}
C {devices/lab_pin.sym} 620 -550 0 1 {name=l23 sig_type=std_logic lab=vss}
T {standby cut, wide for a small drop} 645 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=M6
L=0.5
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
C {devices/lab_pin.sym} 620 -430 0 1 {name=l24 sig_type=std_logic lab=ndiode}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l25 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l27 sig_type=std_logic lab=vss}
T {sets the 1:12 and 1:24 starving mirrors} 645 -360 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} 1120 -670 0 1 {name=l28 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1080 -700 0 0 {name=l29 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1120 -730 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 -700 0 1 {name=l31 sig_type=std_logic lab=vdd}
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
C {devices/lab_pin.sym} 1120 -580 0 1 {name=l32 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1080 -550 0 0 {name=l33 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1120 -520 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -550 0 1 {name=l35 sig_type=std_logic lab=vss}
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
C {devices/lab_pin.sym} 1120 -430 0 1 {name=l36 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l37 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 1120 -370 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1120 -400 0 1 {name=l39 sig_type=std_logic lab=vss}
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
C {devices/lab_pin.sym} 1120 -220 0 1 {name=l40 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1080 -250 0 0 {name=l41 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1120 -280 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 -250 0 1 {name=l43 sig_type=std_logic lab=vdd}
T {holds nbias at vdd in standby} 1145 -210 0 0 0.2 0.2 {}
T {DECOUPLING} 1500 -860 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -700 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -730 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1600 -670 0 1 {name=l45 sig_type=std_logic lab=pbias}
T {about 0.8 pF against line kickback} 1645 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -450 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -480 0 1 {name=l46 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1600 -420 0 1 {name=l47 sig_type=std_logic lab=vss}
T {about 0.8 pF against line kickback} 1645 -410 0 0 0.2 0.2 {}
