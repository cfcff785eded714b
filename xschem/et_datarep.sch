v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -600 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -200 -560 0 0 {name=p2 lab=en}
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
C {devices/lab_pin.sym} 1320 -90 0 0 {name=l43 lab=out}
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
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l49 lab=out}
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
C {devices/capa.sym} 700 160 0 0 {name=cw_out m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 700 130 0 0 {name=l59 lab=out}
C {devices/lab_pin.sym} 700 190 0 0 {name=l60 lab=vss}
T {wire to its copy in the drawn line} 760 195 0 0 0.2 0.2 {}
