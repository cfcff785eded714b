v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -100 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -200 -140 0 0 {name=p2 lab=d}
C {devices/opin.sym} -200 -180 0 0 {name=p3 lab=q}
C {devices/opin.sym} -200 -220 0 0 {name=p4 lab=qb}
C {devices/iopin.sym} -200 -260 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 -300 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=M1
L=0.15
W=0.5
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
C {devices/lab_pin.sym} 120 -130 0 1 {name=l1 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l2 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l4 sig_type=std_logic lab=vss}
T {small load on d} 145 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -100 0 0 {name=M2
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
C {devices/lab_pin.sym} 380 -130 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 -100 0 0 {name=l6 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 380 -70 0 1 {name=l7 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 380 -100 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {small load on d} 405 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -100 0 0 {name=M3
L=0.15
W=2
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
C {devices/lab_pin.sym} 640 -130 0 1 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 600 -100 0 0 {name=l10 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 640 -70 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 -100 0 1 {name=l12 sig_type=std_logic lab=vss}
T {clock load kept small} 665 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -100 0 0 {name=M4
L=0.15
W=2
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
C {devices/lab_pin.sym} 900 -130 0 1 {name=l13 sig_type=std_logic lab=ia}
C {devices/lab_pin.sym} 860 -100 0 0 {name=l14 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 900 -70 0 1 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 900 -100 0 1 {name=l16 sig_type=std_logic lab=vss}
T {input pair} 925 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -100 0 0 {name=M5
L=0.15
W=2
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
C {devices/lab_pin.sym} 1160 -130 0 1 {name=l17 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 1120 -100 0 0 {name=l18 sig_type=std_logic lab=db}
C {devices/lab_pin.sym} 1160 -70 0 1 {name=l19 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1160 -100 0 1 {name=l20 sig_type=std_logic lab=vss}
T {input pair} 1185 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=M6
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l21 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l22 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l23 sig_type=std_logic lab=ia}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l24 sig_type=std_logic lab=vss}
T {regeneration} 1445 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -320 0 0 {name=M7
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 120 -350 0 1 {name=l25 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 80 -320 0 0 {name=l26 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 120 -290 0 1 {name=l27 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 120 -320 0 1 {name=l28 sig_type=std_logic lab=vss}
T {regeneration} 145 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -320 0 0 {name=M8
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
C {devices/lab_pin.sym} 380 -350 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 -320 0 0 {name=l30 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 380 -290 0 1 {name=l31 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 380 -320 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {regeneration} 405 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -320 0 0 {name=M9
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
C {devices/lab_pin.sym} 640 -350 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 -320 0 0 {name=l34 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 640 -290 0 1 {name=l35 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 640 -320 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {regeneration} 665 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -320 0 0 {name=M10
L=0.15
W=0.6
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
C {devices/lab_pin.sym} 900 -350 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 -320 0 0 {name=l38 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 900 -290 0 1 {name=l39 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 900 -320 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {precharge} 925 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -320 0 0 {name=M11
L=0.15
W=0.6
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
C {devices/lab_pin.sym} 1160 -350 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 -320 0 0 {name=l42 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1160 -290 0 1 {name=l43 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1160 -320 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {precharge} 1185 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -320 0 0 {name=M12
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 1420 -350 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -320 0 0 {name=l46 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1420 -290 0 1 {name=l47 sig_type=std_logic lab=ia}
C {devices/lab_pin.sym} 1420 -320 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {minimum, internal precharge} 1445 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -540 0 0 {name=M13
L=0.15
W=0.42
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
C {devices/lab_pin.sym} 120 -570 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -540 0 0 {name=l50 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 120 -510 0 1 {name=l51 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 120 -540 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {minimum, internal precharge} 145 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -540 0 0 {name=M14
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 380 -570 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 -540 0 0 {name=l54 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 380 -510 0 1 {name=l55 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 380 -540 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {SR latch, drives the output load} 405 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -540 0 0 {name=M15
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 640 -570 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 -540 0 0 {name=l58 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 640 -510 0 1 {name=l59 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 640 -540 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {SR latch, drives the output load} 665 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -540 0 0 {name=M16
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 900 -570 0 1 {name=l61 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 860 -540 0 0 {name=l62 sig_type=std_logic lab=xa}
C {devices/lab_pin.sym} 900 -510 0 1 {name=l63 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 900 -540 0 1 {name=l64 sig_type=std_logic lab=vss}
T {SR latch, series pair} 925 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -540 0 0 {name=M17
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 1160 -570 0 1 {name=l65 sig_type=std_logic lab=na}
C {devices/lab_pin.sym} 1120 -540 0 0 {name=l66 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1160 -510 0 1 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 -540 0 1 {name=l68 sig_type=std_logic lab=vss}
T {SR latch, series pair} 1185 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -540 0 0 {name=M18
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 1420 -570 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -540 0 0 {name=l70 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1420 -510 0 1 {name=l71 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1420 -540 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {SR latch, drives the output load} 1445 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -760 0 0 {name=M19
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 120 -790 0 1 {name=l73 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -760 0 0 {name=l74 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 120 -730 0 1 {name=l75 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 120 -760 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {SR latch, drives the output load} 145 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 -760 0 0 {name=M20
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 380 -790 0 1 {name=l77 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 340 -760 0 0 {name=l78 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 380 -730 0 1 {name=l79 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 380 -760 0 1 {name=l80 sig_type=std_logic lab=vss}
T {SR latch, series pair} 405 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -760 0 0 {name=M21
L=0.15
W=1.5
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
C {devices/lab_pin.sym} 640 -790 0 1 {name=l81 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 600 -760 0 0 {name=l82 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 640 -730 0 1 {name=l83 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 -760 0 1 {name=l84 sig_type=std_logic lab=vss}
T {SR latch, series pair} 665 -720 0 0 0.2 0.2 {}
