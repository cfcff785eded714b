v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -600 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -200 -560 0 0 {name=p2 lab=en}
C {devices/ipin.sym} -200 -520 0 0 {name=p3 lab=b0}
C {devices/ipin.sym} -200 -480 0 0 {name=p4 lab=b1}
C {devices/ipin.sym} -200 -440 0 0 {name=p5 lab=pbias}
C {devices/ipin.sym} -200 -400 0 0 {name=p6 lab=nbias}
C {devices/opin.sym} -200 -360 0 0 {name=p7 lab=out}
C {devices/iopin.sym} -200 -320 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -200 -280 0 0 {name=p9 lab=vss}
T {RECEIVER, AS THE LINE BRANCH} 60 -590 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -500 0 0 {name=MR1
W=2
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
C {devices/lab_pin.sym} 120 -470 0 0 {name=l3 lab=rxb}
C {devices/lab_pin.sym} 120 -500 0 0 {name=l4 lab=vdd}
T {as the line branch receiver} 160 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -500 0 0 {name=MR2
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
C {devices/lab_pin.sym} 420 -530 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 380 -500 2 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 420 -470 0 0 {name=l7 lab=rxb}
C {devices/lab_pin.sym} 420 -500 0 0 {name=l8 lab=vdd}
T {as the line branch receiver} 460 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -500 0 0 {name=MR3
W=2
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
C {devices/lab_pin.sym} 720 -530 0 0 {name=l9 lab=rxb}
C {devices/lab_pin.sym} 680 -500 2 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 720 -470 0 0 {name=l11 lab=rxm}
C {devices/lab_pin.sym} 720 -500 0 0 {name=l12 lab=vss}
T {as the line branch receiver} 760 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -500 0 0 {name=MR4
W=2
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
C {devices/lab_pin.sym} 1020 -530 0 0 {name=l13 lab=rxm}
C {devices/lab_pin.sym} 980 -500 2 0 {name=l14 lab=en}
C {devices/lab_pin.sym} 1020 -470 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1020 -500 0 0 {name=l16 lab=vss}
T {as the line branch receiver} 1060 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -500 0 0 {name=MR5
W=6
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
C {devices/lab_pin.sym} 1320 -530 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1280 -500 2 0 {name=l18 lab=rxb}
C {devices/lab_pin.sym} 1320 -470 0 0 {name=l19 lab=rx}
C {devices/lab_pin.sym} 1320 -500 0 0 {name=l20 lab=vdd}
T {as the line branch receiver} 1360 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -500 0 0 {name=MR6
W=3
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
C {devices/lab_pin.sym} 1620 -530 0 0 {name=l21 lab=rx}
C {devices/lab_pin.sym} 1580 -500 2 0 {name=l22 lab=rxb}
C {devices/lab_pin.sym} 1620 -470 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1620 -500 0 0 {name=l24 lab=vss}
T {as the line branch receiver} 1660 -465 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 -280 0 0 {name=cw_rx m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 100 -310 0 0 {name=l25 lab=rx}
C {devices/lab_pin.sym} 100 -250 0 0 {name=l26 lab=vss}
T {as the line branch wire} 160 -245 0 0 0.2 0.2 {}
T {GATE HELD OPEN BY EN} 60 -150 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -60 0 0 {name=Mgate_mn_gate_0
W=1.26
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
C {devices/lab_pin.sym} 120 -90 0 0 {name=l27 lab=gateb}
C {devices/lab_pin.sym} 80 -60 2 0 {name=l28 lab=rx}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l29 lab=gaten}
C {devices/lab_pin.sym} 120 -60 0 0 {name=l30 lab=vss}
T {as the swallow gate} 160 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -60 0 0 {name=Mgate_mn_gate_1
W=1.26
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
C {devices/lab_pin.sym} 420 -90 0 0 {name=l31 lab=gaten}
C {devices/lab_pin.sym} 380 -60 2 0 {name=l32 lab=en}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 420 -60 0 0 {name=l34 lab=vss}
T {as the swallow gate} 460 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -60 0 0 {name=Mgate_mp_gate_0
W=1.26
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
C {devices/lab_pin.sym} 720 -90 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 680 -60 2 0 {name=l36 lab=rx}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l37 lab=gateb}
C {devices/lab_pin.sym} 720 -60 0 0 {name=l38 lab=vdd}
T {as the swallow gate} 760 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -60 0 0 {name=Mgate_mp_gate_1
W=1.26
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
C {devices/lab_pin.sym} 1020 -90 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 980 -60 2 0 {name=l40 lab=en}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l41 lab=gateb}
C {devices/lab_pin.sym} 1020 -60 0 0 {name=l42 lab=vdd}
T {as the swallow gate} 1060 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -60 0 0 {name=Mgate_mn_out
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -90 0 0 {name=l43 lab=gated}
C {devices/lab_pin.sym} 1280 -60 2 0 {name=l44 lab=gateb}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1320 -60 0 0 {name=l46 lab=vss}
T {as the swallow gate} 1360 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -60 0 0 {name=Mgate_mp_out
W=2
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
C {devices/lab_pin.sym} 1620 -90 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1580 -60 2 0 {name=l48 lab=gateb}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l49 lab=gated}
C {devices/lab_pin.sym} 1620 -60 0 0 {name=l50 lab=vdd}
T {as the swallow gate} 1660 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 160 0 0 {name=Mclock_mn_refb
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 130 0 0 {name=l51 lab=dummy_refb}
C {devices/lab_pin.sym} 80 160 2 0 {name=l52 lab=rx}
C {devices/lab_pin.sym} 120 190 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 120 160 0 0 {name=l54 lab=vss}
T {swallow clock input load} 160 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 160 0 0 {name=Mclock_mp_refb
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
C {devices/lab_pin.sym} 420 130 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 380 160 2 0 {name=l56 lab=rx}
C {devices/lab_pin.sym} 420 190 0 0 {name=l57 lab=dummy_refb}
C {devices/lab_pin.sym} 420 160 0 0 {name=l58 lab=vdd}
T {swallow clock input load} 460 195 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 160 0 0 {name=cw_gated m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 700 130 0 0 {name=l59 lab=gated}
C {devices/lab_pin.sym} 700 190 0 0 {name=l60 lab=vss}
T {as the swallow to stage 0 wire} 760 195 0 0 0.2 0.2 {}
T {STAGE 0 COPY} 60 290 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 380 0 0 {name=Mstage_m1
W=36
L=0.35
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
C {devices/lab_pin.sym} 120 350 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 80 380 2 0 {name=l62 lab=pbias}
C {devices/lab_pin.sym} 120 410 0 0 {name=l63 lab=stage_psrc1}
C {devices/lab_pin.sym} 120 380 0 0 {name=l64 lab=vdd}
T {as the line stage} 160 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 380 0 0 {name=Mstage_m2
W=12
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
C {devices/lab_pin.sym} 420 350 0 0 {name=l65 lab=stage_psrc1}
C {devices/lab_pin.sym} 380 380 2 0 {name=l66 lab=gated}
C {devices/lab_pin.sym} 420 410 0 0 {name=l67 lab=stage_mid}
C {devices/lab_pin.sym} 420 380 0 0 {name=l68 lab=vdd}
T {as the line stage} 460 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 380 0 0 {name=Mstage_m3
W=6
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
C {devices/lab_pin.sym} 720 350 0 0 {name=l69 lab=stage_mid}
C {devices/lab_pin.sym} 680 380 2 0 {name=l70 lab=gated}
C {devices/lab_pin.sym} 720 410 0 0 {name=l71 lab=stage_nsrc1}
C {devices/lab_pin.sym} 720 380 0 0 {name=l72 lab=vss}
T {as the line stage} 760 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 380 0 0 {name=Mstage_m4
W=24
L=0.25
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
C {devices/lab_pin.sym} 1020 350 0 0 {name=l73 lab=stage_nsrc1}
C {devices/lab_pin.sym} 980 380 2 0 {name=l74 lab=nbias}
C {devices/lab_pin.sym} 1020 410 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1020 380 0 0 {name=l76 lab=vss}
T {as the line stage} 1060 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 380 0 0 {name=Cstage_c1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 350 0 0 {name=l77 lab=stage_mid}
C {devices/lab_pin.sym} 1300 410 0 0 {name=l78 lab=stage_band0_1}
T {as the line stage} 1360 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 380 0 0 {name=Cstage_c2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 350 0 0 {name=l79 lab=stage_mid}
C {devices/lab_pin.sym} 1600 410 0 0 {name=l80 lab=stage_band1_1}
T {as the line stage} 1660 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 600 0 0 {name=Cstage_c3 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 570 0 0 {name=l81 lab=stage_mid}
C {devices/lab_pin.sym} 100 630 0 0 {name=l82 lab=stage_band1_1}
T {as the line stage} 160 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=Mstage_m5
W=1.2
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
C {devices/lab_pin.sym} 420 570 0 0 {name=l83 lab=stage_band0_1}
C {devices/lab_pin.sym} 380 600 2 0 {name=l84 lab=b0}
C {devices/lab_pin.sym} 420 630 0 0 {name=l85 lab=vss}
C {devices/lab_pin.sym} 420 600 0 0 {name=l86 lab=vss}
T {as the line stage} 460 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=Mstage_m6
W=2.4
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
C {devices/lab_pin.sym} 720 570 0 0 {name=l87 lab=stage_band1_1}
C {devices/lab_pin.sym} 680 600 2 0 {name=l88 lab=b1}
C {devices/lab_pin.sym} 720 630 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 720 600 0 0 {name=l90 lab=vss}
T {as the line stage} 760 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 600 0 0 {name=Mstage_m7
W=72
L=0.35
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
C {devices/lab_pin.sym} 1020 570 0 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 980 600 2 0 {name=l92 lab=pbias}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l93 lab=stage_psrc2}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l94 lab=vdd}
T {as the line stage} 1060 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=Mstage_m8
W=24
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
C {devices/lab_pin.sym} 1320 570 0 0 {name=l95 lab=stage_psrc2}
C {devices/lab_pin.sym} 1280 600 2 0 {name=l96 lab=stage_mid}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l97 lab=stage}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l98 lab=vdd}
T {as the line stage} 1360 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=Mstage_m9
W=12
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
C {devices/lab_pin.sym} 1620 570 0 0 {name=l99 lab=stage}
C {devices/lab_pin.sym} 1580 600 2 0 {name=l100 lab=stage_mid}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l101 lab=stage_nsrc2}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l102 lab=vss}
T {as the line stage} 1660 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 820 0 0 {name=Mstage_m10
W=48
L=0.25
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
C {devices/lab_pin.sym} 120 790 0 0 {name=l103 lab=stage_nsrc2}
C {devices/lab_pin.sym} 80 820 2 0 {name=l104 lab=nbias}
C {devices/lab_pin.sym} 120 850 0 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 120 820 0 0 {name=l106 lab=vss}
T {as the line stage} 160 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 820 0 0 {name=Cstage_c4 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 790 0 0 {name=l107 lab=stage}
C {devices/lab_pin.sym} 400 850 0 0 {name=l108 lab=stage_band0_2}
T {as the line stage} 460 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 820 0 0 {name=Cstage_c5 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 790 0 0 {name=l109 lab=stage}
C {devices/lab_pin.sym} 700 850 0 0 {name=l110 lab=stage_band1_2}
T {as the line stage} 760 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 820 0 0 {name=Cstage_c6 model=cap_mim_m3_1 W=2.5 L=2.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 790 0 0 {name=l111 lab=stage}
C {devices/lab_pin.sym} 1000 850 0 0 {name=l112 lab=stage_band1_2}
T {as the line stage} 1060 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 820 0 0 {name=Mstage_m11
W=2.4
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
C {devices/lab_pin.sym} 1320 790 0 0 {name=l113 lab=stage_band0_2}
C {devices/lab_pin.sym} 1280 820 2 0 {name=l114 lab=b0}
C {devices/lab_pin.sym} 1320 850 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1320 820 0 0 {name=l116 lab=vss}
T {as the line stage} 1360 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 820 0 0 {name=Mstage_m12
W=4.8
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
C {devices/lab_pin.sym} 1620 790 0 0 {name=l117 lab=stage_band1_2}
C {devices/lab_pin.sym} 1580 820 2 0 {name=l118 lab=b1}
C {devices/lab_pin.sym} 1620 850 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1620 820 0 0 {name=l120 lab=vss}
T {as the line stage} 1660 855 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 1040 0 0 {name=cw_stage m=1 value=8f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 100 1010 0 0 {name=l121 lab=stage}
C {devices/lab_pin.sym} 100 1070 0 0 {name=l122 lab=vss}
T {as the stage output wire} 160 1075 0 0 0.2 0.2 {}
T {STAGE 1 AND LOOP BUFFER LOADS} 60 1170 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1260 0 0 {name=Mload_m1
W=36
L=0.35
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
C {devices/lab_pin.sym} 120 1230 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 80 1260 2 0 {name=l124 lab=pbias}
C {devices/lab_pin.sym} 120 1290 0 0 {name=l125 lab=load_psrc1}
C {devices/lab_pin.sym} 120 1260 0 0 {name=l126 lab=vdd}
T {first half of stage 1, same input load} 160 1295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1260 0 0 {name=Mload_m2
W=12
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
C {devices/lab_pin.sym} 420 1230 0 0 {name=l127 lab=load_psrc1}
C {devices/lab_pin.sym} 380 1260 2 0 {name=l128 lab=stage}
C {devices/lab_pin.sym} 420 1290 0 0 {name=l129 lab=load_mid}
C {devices/lab_pin.sym} 420 1260 0 0 {name=l130 lab=vdd}
T {first half of stage 1, same input load} 460 1295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1260 0 0 {name=Mload_m3
W=6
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
C {devices/lab_pin.sym} 720 1230 0 0 {name=l131 lab=load_mid}
C {devices/lab_pin.sym} 680 1260 2 0 {name=l132 lab=stage}
C {devices/lab_pin.sym} 720 1290 0 0 {name=l133 lab=load_nsrc1}
C {devices/lab_pin.sym} 720 1260 0 0 {name=l134 lab=vss}
T {first half of stage 1, same input load} 760 1295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1260 0 0 {name=Mload_m4
W=24
L=0.25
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
C {devices/lab_pin.sym} 1020 1230 0 0 {name=l135 lab=load_nsrc1}
C {devices/lab_pin.sym} 980 1260 2 0 {name=l136 lab=nbias}
C {devices/lab_pin.sym} 1020 1290 0 0 {name=l137 lab=vss}
C {devices/lab_pin.sym} 1020 1260 0 0 {name=l138 lab=vss}
T {first half of stage 1, same input load} 1060 1295 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1260 0 0 {name=Cload_c1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 1230 0 0 {name=l139 lab=load_mid}
C {devices/lab_pin.sym} 1300 1290 0 0 {name=l140 lab=load_band0_1}
T {first half of stage 1, same input load} 1360 1295 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1260 0 0 {name=Cload_c2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1230 0 0 {name=l141 lab=load_mid}
C {devices/lab_pin.sym} 1600 1290 0 0 {name=l142 lab=load_band1_1}
T {first half of stage 1, same input load} 1660 1295 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 1480 0 0 {name=Cload_c3 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 1450 0 0 {name=l143 lab=load_mid}
C {devices/lab_pin.sym} 100 1510 0 0 {name=l144 lab=load_band1_1}
T {first half of stage 1, same input load} 160 1515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1480 0 0 {name=Mload_m5
W=1.2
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
C {devices/lab_pin.sym} 420 1450 0 0 {name=l145 lab=load_band0_1}
C {devices/lab_pin.sym} 380 1480 2 0 {name=l146 lab=b0}
C {devices/lab_pin.sym} 420 1510 0 0 {name=l147 lab=vss}
C {devices/lab_pin.sym} 420 1480 0 0 {name=l148 lab=vss}
T {first half of stage 1, same input load} 460 1515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1480 0 0 {name=Mload_m6
W=2.4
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
C {devices/lab_pin.sym} 720 1450 0 0 {name=l149 lab=load_band1_1}
C {devices/lab_pin.sym} 680 1480 2 0 {name=l150 lab=b1}
C {devices/lab_pin.sym} 720 1510 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 720 1480 0 0 {name=l152 lab=vss}
T {first half of stage 1, same input load} 760 1515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1480 0 0 {name=Mloop_m1
W=2
L=0.3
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
C {devices/lab_pin.sym} 1020 1450 0 0 {name=l153 lab=loop_mid}
C {devices/lab_pin.sym} 980 1480 2 0 {name=l154 lab=stage}
C {devices/lab_pin.sym} 1020 1510 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 1020 1480 0 0 {name=l156 lab=vss}
T {loop buffer input load} 1060 1515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1480 0 0 {name=Mloop_m2
W=4
L=0.3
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
C {devices/lab_pin.sym} 1320 1450 0 0 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 1280 1480 2 0 {name=l158 lab=stage}
C {devices/lab_pin.sym} 1320 1510 0 0 {name=l159 lab=loop_mid}
C {devices/lab_pin.sym} 1320 1480 0 0 {name=l160 lab=vdd}
T {loop buffer input load} 1360 1515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1480 0 0 {name=Mloop_m3
W=2.5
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
C {devices/lab_pin.sym} 1620 1450 0 0 {name=l161 lab=dummy_loop}
C {devices/lab_pin.sym} 1580 1480 2 0 {name=l162 lab=loop_mid}
C {devices/lab_pin.sym} 1620 1510 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 1620 1480 0 0 {name=l164 lab=vss}
T {loop buffer input load} 1660 1515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1700 0 0 {name=Mloop_m4
W=7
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
C {devices/lab_pin.sym} 120 1670 0 0 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 80 1700 2 0 {name=l166 lab=loop_mid}
C {devices/lab_pin.sym} 120 1730 0 0 {name=l167 lab=dummy_loop}
C {devices/lab_pin.sym} 120 1700 0 0 {name=l168 lab=vdd}
T {loop buffer input load} 160 1735 0 0 0.2 0.2 {}
T {TAP BUFFER COPY} 60 1830 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1920 0 0 {name=Mtap_m1
W=2
L=0.3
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
C {devices/lab_pin.sym} 120 1890 0 0 {name=l169 lab=tap_mid}
C {devices/lab_pin.sym} 80 1920 2 0 {name=l170 lab=stage}
C {devices/lab_pin.sym} 120 1950 0 0 {name=l171 lab=vss}
C {devices/lab_pin.sym} 120 1920 0 0 {name=l172 lab=vss}
T {as the tap buffer} 160 1955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1920 0 0 {name=Mtap_m2
W=5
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
C {devices/lab_pin.sym} 420 1890 0 0 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 380 1920 2 0 {name=l174 lab=stage}
C {devices/lab_pin.sym} 420 1950 0 0 {name=l175 lab=tap_mid}
C {devices/lab_pin.sym} 420 1920 0 0 {name=l176 lab=vdd}
T {4/0.3 in the tap buffer, whose taps time rising edges only.
Short here so that the falling data edge keeps pace} 460 1955 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1920 0 0 {name=Mtap_m3
W=2.5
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
C {devices/lab_pin.sym} 720 1890 0 0 {name=l177 lab=out}
C {devices/lab_pin.sym} 680 1920 2 0 {name=l178 lab=tap_mid}
C {devices/lab_pin.sym} 720 1950 0 0 {name=l179 lab=vss}
C {devices/lab_pin.sym} 720 1920 0 0 {name=l180 lab=vss}
T {as the tap buffer} 760 1955 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1920 0 0 {name=Mtap_m4
W=7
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
C {devices/lab_pin.sym} 1020 1890 0 0 {name=l181 lab=vdd}
C {devices/lab_pin.sym} 980 1920 2 0 {name=l182 lab=tap_mid}
C {devices/lab_pin.sym} 1020 1950 0 0 {name=l183 lab=out}
C {devices/lab_pin.sym} 1020 1920 0 0 {name=l184 lab=vdd}
T {as the tap buffer} 1060 1955 0 0 0.2 0.2 {}
