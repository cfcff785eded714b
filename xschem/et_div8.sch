v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -600 0 0 {name=p1 lab=in}
C {devices/opin.sym} -200 -560 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -200 -520 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -200 -480 0 0 {name=p4 lab=vss}
T {RECEIVER} 60 -590 0 0 0.4 0.4 {}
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
C {devices/lab_pin.sym} 120 -470 0 0 {name=l3 lab=clk1}
C {devices/lab_pin.sym} 120 -500 0 0 {name=l4 lab=vdd}
T {minimum, runs in standby} 160 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -500 0 0 {name=M2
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
C {devices/lab_pin.sym} 420 -530 0 0 {name=l5 lab=clk1}
C {devices/lab_pin.sym} 380 -500 2 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 420 -470 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 420 -500 0 0 {name=l8 lab=vss}
T {minimum, runs in standby} 460 -465 0 0 0.2 0.2 {}
T {DIVIDE BY 2, STAGE 1} 60 -370 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -280 0 0 {name=M11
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
C {devices/lab_pin.sym} 120 -310 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 80 -280 2 0 {name=l10 lab=q1}
C {devices/lab_pin.sym} 120 -250 0 0 {name=l11 lab=pa1}
C {devices/lab_pin.sym} 120 -280 0 0 {name=l12 lab=vdd}
T {minimum, dynamic flop} 160 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -280 0 0 {name=M12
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
C {devices/lab_pin.sym} 420 -310 0 0 {name=l13 lab=pa1}
C {devices/lab_pin.sym} 380 -280 2 0 {name=l14 lab=clk1}
C {devices/lab_pin.sym} 420 -250 0 0 {name=l15 lab=a1}
C {devices/lab_pin.sym} 420 -280 0 0 {name=l16 lab=vdd}
T {minimum clock load} 460 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -280 0 0 {name=M13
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
C {devices/lab_pin.sym} 720 -310 0 0 {name=l17 lab=a1}
C {devices/lab_pin.sym} 680 -280 2 0 {name=l18 lab=q1}
C {devices/lab_pin.sym} 720 -250 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 720 -280 0 0 {name=l20 lab=vss}
T {minimum, dynamic flop} 760 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -280 0 0 {name=M14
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
C {devices/lab_pin.sym} 1020 -310 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 980 -280 2 0 {name=l22 lab=clk1}
C {devices/lab_pin.sym} 1020 -250 0 0 {name=l23 lab=b1}
C {devices/lab_pin.sym} 1020 -280 0 0 {name=l24 lab=vdd}
T {minimum clock load} 1060 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -280 0 0 {name=M15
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
C {devices/lab_pin.sym} 1320 -310 0 0 {name=l25 lab=b1}
C {devices/lab_pin.sym} 1280 -280 2 0 {name=l26 lab=a1}
C {devices/lab_pin.sym} 1320 -250 0 0 {name=l27 lab=nb1}
C {devices/lab_pin.sym} 1320 -280 0 0 {name=l28 lab=vss}
T {minimum, dynamic flop} 1360 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -280 0 0 {name=M16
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
C {devices/lab_pin.sym} 1620 -310 0 0 {name=l29 lab=nb1}
C {devices/lab_pin.sym} 1580 -280 2 0 {name=l30 lab=clk1}
C {devices/lab_pin.sym} 1620 -250 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1620 -280 0 0 {name=l32 lab=vss}
T {minimum clock load} 1660 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -60 0 0 {name=M17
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
C {devices/lab_pin.sym} 120 -90 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 80 -60 2 0 {name=l34 lab=b1}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l35 lab=q1}
C {devices/lab_pin.sym} 120 -60 0 0 {name=l36 lab=vdd}
T {minimum, drives the next clock} 160 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -60 0 0 {name=M18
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
C {devices/lab_pin.sym} 420 -90 0 0 {name=l37 lab=q1}
C {devices/lab_pin.sym} 380 -60 2 0 {name=l38 lab=clk1}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l39 lab=qn1}
C {devices/lab_pin.sym} 420 -60 0 0 {name=l40 lab=vss}
T {minimum clock load} 460 -25 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -60 0 0 {name=M19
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
C {devices/lab_pin.sym} 720 -90 0 0 {name=l41 lab=qn1}
C {devices/lab_pin.sym} 680 -60 2 0 {name=l42 lab=b1}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 720 -60 0 0 {name=l44 lab=vss}
T {minimum, drives the next clock} 760 -25 0 0 0.2 0.2 {}
T {DIVIDE BY 2, STAGE 2} 60 70 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 160 0 0 {name=M21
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
C {devices/lab_pin.sym} 120 130 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 80 160 2 0 {name=l46 lab=q2}
C {devices/lab_pin.sym} 120 190 0 0 {name=l47 lab=pa2}
C {devices/lab_pin.sym} 120 160 0 0 {name=l48 lab=vdd}
T {minimum, dynamic flop} 160 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 160 0 0 {name=M22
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
C {devices/lab_pin.sym} 420 130 0 0 {name=l49 lab=pa2}
C {devices/lab_pin.sym} 380 160 2 0 {name=l50 lab=q1}
C {devices/lab_pin.sym} 420 190 0 0 {name=l51 lab=a2}
C {devices/lab_pin.sym} 420 160 0 0 {name=l52 lab=vdd}
T {minimum clock load} 460 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 160 0 0 {name=M23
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
C {devices/lab_pin.sym} 720 130 0 0 {name=l53 lab=a2}
C {devices/lab_pin.sym} 680 160 2 0 {name=l54 lab=q2}
C {devices/lab_pin.sym} 720 190 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 720 160 0 0 {name=l56 lab=vss}
T {minimum, dynamic flop} 760 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 160 0 0 {name=M24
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
C {devices/lab_pin.sym} 1020 130 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 980 160 2 0 {name=l58 lab=q1}
C {devices/lab_pin.sym} 1020 190 0 0 {name=l59 lab=b2}
C {devices/lab_pin.sym} 1020 160 0 0 {name=l60 lab=vdd}
T {minimum clock load} 1060 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 160 0 0 {name=M25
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
C {devices/lab_pin.sym} 1320 130 0 0 {name=l61 lab=b2}
C {devices/lab_pin.sym} 1280 160 2 0 {name=l62 lab=a2}
C {devices/lab_pin.sym} 1320 190 0 0 {name=l63 lab=nb2}
C {devices/lab_pin.sym} 1320 160 0 0 {name=l64 lab=vss}
T {minimum, dynamic flop} 1360 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 160 0 0 {name=M26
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
C {devices/lab_pin.sym} 1620 130 0 0 {name=l65 lab=nb2}
C {devices/lab_pin.sym} 1580 160 2 0 {name=l66 lab=q1}
C {devices/lab_pin.sym} 1620 190 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1620 160 0 0 {name=l68 lab=vss}
T {minimum clock load} 1660 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 380 0 0 {name=M27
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
C {devices/lab_pin.sym} 120 350 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 80 380 2 0 {name=l70 lab=b2}
C {devices/lab_pin.sym} 120 410 0 0 {name=l71 lab=q2}
C {devices/lab_pin.sym} 120 380 0 0 {name=l72 lab=vdd}
T {minimum, drives the next clock} 160 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 380 0 0 {name=M28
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
C {devices/lab_pin.sym} 420 350 0 0 {name=l73 lab=q2}
C {devices/lab_pin.sym} 380 380 2 0 {name=l74 lab=q1}
C {devices/lab_pin.sym} 420 410 0 0 {name=l75 lab=qn2}
C {devices/lab_pin.sym} 420 380 0 0 {name=l76 lab=vss}
T {minimum clock load} 460 415 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 380 0 0 {name=M29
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
C {devices/lab_pin.sym} 720 350 0 0 {name=l77 lab=qn2}
C {devices/lab_pin.sym} 680 380 2 0 {name=l78 lab=b2}
C {devices/lab_pin.sym} 720 410 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 720 380 0 0 {name=l80 lab=vss}
T {minimum, drives the next clock} 760 415 0 0 0.2 0.2 {}
T {DIVIDE BY 2, STAGE 3} 60 510 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 600 0 0 {name=M31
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
C {devices/lab_pin.sym} 120 570 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 80 600 2 0 {name=l82 lab=q3}
C {devices/lab_pin.sym} 120 630 0 0 {name=l83 lab=pa3}
C {devices/lab_pin.sym} 120 600 0 0 {name=l84 lab=vdd}
T {minimum, dynamic flop} 160 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=M32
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
C {devices/lab_pin.sym} 420 570 0 0 {name=l85 lab=pa3}
C {devices/lab_pin.sym} 380 600 2 0 {name=l86 lab=q2}
C {devices/lab_pin.sym} 420 630 0 0 {name=l87 lab=a3}
C {devices/lab_pin.sym} 420 600 0 0 {name=l88 lab=vdd}
T {minimum clock load} 460 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=M33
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
C {devices/lab_pin.sym} 720 570 0 0 {name=l89 lab=a3}
C {devices/lab_pin.sym} 680 600 2 0 {name=l90 lab=q3}
C {devices/lab_pin.sym} 720 630 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 720 600 0 0 {name=l92 lab=vss}
T {minimum, dynamic flop} 760 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=M34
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
C {devices/lab_pin.sym} 1020 570 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 980 600 2 0 {name=l94 lab=q2}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l95 lab=b3}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l96 lab=vdd}
T {minimum clock load} 1060 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 600 0 0 {name=M35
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
C {devices/lab_pin.sym} 1320 570 0 0 {name=l97 lab=b3}
C {devices/lab_pin.sym} 1280 600 2 0 {name=l98 lab=a3}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l99 lab=nb3}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l100 lab=vss}
T {minimum, dynamic flop} 1360 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=M36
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
C {devices/lab_pin.sym} 1620 570 0 0 {name=l101 lab=nb3}
C {devices/lab_pin.sym} 1580 600 2 0 {name=l102 lab=q2}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l104 lab=vss}
T {minimum clock load} 1660 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 820 0 0 {name=M37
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
C {devices/lab_pin.sym} 120 790 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 80 820 2 0 {name=l106 lab=b3}
C {devices/lab_pin.sym} 120 850 0 0 {name=l107 lab=q3}
C {devices/lab_pin.sym} 120 820 0 0 {name=l108 lab=vdd}
T {minimum, drives the next clock} 160 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 820 0 0 {name=M38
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
C {devices/lab_pin.sym} 420 790 0 0 {name=l109 lab=q3}
C {devices/lab_pin.sym} 380 820 2 0 {name=l110 lab=q2}
C {devices/lab_pin.sym} 420 850 0 0 {name=l111 lab=qn3}
C {devices/lab_pin.sym} 420 820 0 0 {name=l112 lab=vss}
T {minimum clock load} 460 855 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 820 0 0 {name=M39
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
C {devices/lab_pin.sym} 720 790 0 0 {name=l113 lab=qn3}
C {devices/lab_pin.sym} 680 820 2 0 {name=l114 lab=b3}
C {devices/lab_pin.sym} 720 850 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 720 820 0 0 {name=l116 lab=vss}
T {minimum, drives the next clock} 760 855 0 0 0.2 0.2 {}
T {OUTPUT} 60 950 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1040 0 0 {name=M3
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
C {devices/lab_pin.sym} 120 1010 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 80 1040 2 0 {name=l118 lab=q3}
C {devices/lab_pin.sym} 120 1070 0 0 {name=l119 lab=out}
C {devices/lab_pin.sym} 120 1040 0 0 {name=l120 lab=vdd}
T {logic clock input, 20 fF} 160 1075 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1040 0 0 {name=M4
W=0.64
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
C {devices/lab_pin.sym} 420 1010 0 0 {name=l121 lab=out}
C {devices/lab_pin.sym} 380 1040 2 0 {name=l122 lab=q3}
C {devices/lab_pin.sym} 420 1070 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 420 1040 0 0 {name=l124 lab=vss}
T {logic clock input, 20 fF} 460 1075 0 0 0.2 0.2 {}
