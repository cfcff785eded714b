v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -100 0 0 {name=p1 lab=in}
C {devices/opin.sym} -200 -140 0 0 {name=p2 lab=out}
C {devices/ipin.sym} -200 -180 0 0 {name=p3 lab=b0}
C {devices/ipin.sym} -200 -220 0 0 {name=p4 lab=b1}
C {devices/ipin.sym} -200 -260 0 0 {name=p5 lab=pbias}
C {devices/ipin.sym} -200 -300 0 0 {name=p6 lab=nbias}
C {devices/iopin.sym} -200 -340 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -200 -380 0 0 {name=p8 lab=vss}
T {FIRST STARVED INVERTER} 0 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -600 0 0 {name=M1
L=0.35
W=36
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
C {devices/lab_pin.sym} 120 -570 0 1 {name=l1 sig_type=std_logic lab=psrc1}
C {devices/lab_pin.sym} 80 -600 0 0 {name=l2 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 120 -630 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 -600 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {12.6 um2 for matching, 4x the pbias diode, strong when fully on} 145 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -450 0 0 {name=M2
L=0.15
W=12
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
C {devices/lab_pin.sym} 120 -420 0 1 {name=l5 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 80 -450 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 120 -480 0 1 {name=l7 sig_type=std_logic lab=psrc1}
C {devices/lab_pin.sym} 120 -450 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {wide against the fixed wire load, and for low supply sensitivity} 145 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -300 0 0 {name=M3
L=0.15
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
C {devices/lab_pin.sym} 120 -330 0 1 {name=l9 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l10 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 120 -270 0 1 {name=l11 sig_type=std_logic lab=nsrc1}
C {devices/lab_pin.sym} 120 -300 0 1 {name=l12 sig_type=std_logic lab=vss}
T {half the P, the starving devices balance rise and fall} 145 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -150 0 0 {name=M4
L=0.25
W=24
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
C {devices/lab_pin.sym} 120 -180 0 1 {name=l13 sig_type=std_logic lab=nsrc1}
C {devices/lab_pin.sym} 80 -150 0 0 {name=l14 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 120 -120 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -150 0 1 {name=l16 sig_type=std_logic lab=vss}
T {6 um2 for matching, 4x the nbias diode, strong when fully on} 145 -110 0 0 0.2 0.2 {}
T {BAND CAPACITORS} 400 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -600 0 0 {name=C1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -630 0 1 {name=l17 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 400 -570 0 1 {name=l18 sig_type=std_logic lab=band0_1}
T {band step, a quarter of the node, the MIM minimum} 445 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -600 0 0 {name=C2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -630 0 1 {name=l19 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 600 -570 0 1 {name=l20 sig_type=std_logic lab=band1_1}
T {half of the 2C step} 645 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 -600 0 0 {name=C3 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 750 -630 0 1 {name=l21 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 750 -570 0 1 {name=l22 sig_type=std_logic lab=band1_1}
T {half of the 2C step} 795 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=M5
L=0.15
W=1.2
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
C {devices/lab_pin.sym} 420 -430 0 1 {name=l23 sig_type=std_logic lab=band0_1}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l24 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l26 sig_type=std_logic lab=vss}
T {R on well below the stage delay} 445 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -400 0 0 {name=M6
L=0.15
W=2.4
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
C {devices/lab_pin.sym} 620 -430 0 1 {name=l27 sig_type=std_logic lab=band1_1}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l28 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l30 sig_type=std_logic lab=vss}
T {twice the b0 switch for 2C} 645 -360 0 0 0.2 0.2 {}
T {SECOND STARVED INVERTER} 900 -760 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -600 0 0 {name=M7
L=0.35
W=72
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
C {devices/lab_pin.sym} 1020 -570 0 1 {name=l31 sig_type=std_logic lab=psrc2}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l32 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1020 -630 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -600 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {twice the first, as its load} 1045 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -450 0 0 {name=M8
L=0.15
W=24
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
C {devices/lab_pin.sym} 1020 -420 0 1 {name=l35 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 980 -450 0 0 {name=l36 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1020 -480 0 1 {name=l37 sig_type=std_logic lab=psrc2}
C {devices/lab_pin.sym} 1020 -450 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {twice the first, as its load} 1045 -410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -300 0 0 {name=M9
L=0.15
W=12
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
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l39 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l40 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l41 sig_type=std_logic lab=nsrc2}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l42 sig_type=std_logic lab=vss}
T {twice the first, as its load} 1045 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -150 0 0 {name=M10
L=0.25
W=48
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
C {devices/lab_pin.sym} 1020 -180 0 1 {name=l43 sig_type=std_logic lab=nsrc2}
C {devices/lab_pin.sym} 980 -150 0 0 {name=l44 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1020 -120 0 1 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -150 0 1 {name=l46 sig_type=std_logic lab=vss}
T {twice the first, as its load} 1045 -110 0 0 0.2 0.2 {}
T {BAND CAPACITORS} 1300 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -600 0 0 {name=C4 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -630 0 1 {name=l47 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1300 -570 0 1 {name=l48 sig_type=std_logic lab=band0_2}
T {band step, twice the first} 1345 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -600 0 0 {name=C5 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -630 0 1 {name=l49 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1500 -570 0 1 {name=l50 sig_type=std_logic lab=band1_2}
T {half of the 2C step} 1545 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1650 -600 0 0 {name=C6 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1650 -630 0 1 {name=l51 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1650 -570 0 1 {name=l52 sig_type=std_logic lab=band1_2}
T {half of the 2C step} 1695 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -400 0 0 {name=M11
L=0.15
W=2.4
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
C {devices/lab_pin.sym} 1320 -430 0 1 {name=l53 sig_type=std_logic lab=band0_2}
C {devices/lab_pin.sym} 1280 -400 0 0 {name=l54 sig_type=std_logic lab=b0}
C {devices/lab_pin.sym} 1320 -370 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 -400 0 1 {name=l56 sig_type=std_logic lab=vss}
T {R on well below the stage delay} 1345 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -400 0 0 {name=M12
L=0.15
W=4.8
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
C {devices/lab_pin.sym} 1520 -430 0 1 {name=l57 sig_type=std_logic lab=band1_2}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l58 sig_type=std_logic lab=b1}
C {devices/lab_pin.sym} 1520 -370 0 1 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 -400 0 1 {name=l60 sig_type=std_logic lab=vss}
T {twice the b0 switch for 2C} 1545 -360 0 0 0.2 0.2 {}
