v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -600 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -200 -560 0 0 {name=p2 lab=en}
C {devices/opin.sym} -200 -520 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -200 -480 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 -440 0 0 {name=p5 lab=vss}
T {GATED INPUT NAND} 60 -590 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -500 0 0 {name=M1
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
C {devices/lab_pin.sym} 120 -470 0 0 {name=l3 lab=outb}
C {devices/lab_pin.sym} 120 -500 0 0 {name=l4 lab=vdd}
T {small, ref_in also feeds div8 and refdet} 160 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -500 0 0 {name=M2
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
C {devices/lab_pin.sym} 420 -470 0 0 {name=l7 lab=outb}
C {devices/lab_pin.sym} 420 -500 0 0 {name=l8 lab=vdd}
T {half size, only holds outb in standby} 460 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -500 0 0 {name=M3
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
C {devices/lab_pin.sym} 720 -530 0 0 {name=l9 lab=outb}
C {devices/lab_pin.sym} 680 -500 2 0 {name=l10 lab=in}
C {devices/lab_pin.sym} 720 -470 0 0 {name=l11 lab=mid}
C {devices/lab_pin.sym} 720 -500 0 0 {name=l12 lab=vss}
T {small input load} 760 -465 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -500 0 0 {name=M4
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
C {devices/lab_pin.sym} 1020 -530 0 0 {name=l13 lab=mid}
C {devices/lab_pin.sym} 980 -500 2 0 {name=l14 lab=en}
C {devices/lab_pin.sym} 1020 -470 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1020 -500 0 0 {name=l16 lab=vss}
T {as M3, opens the pull-down in standby} 1060 -465 0 0 0.2 0.2 {}
T {OUTPUT INVERTER} 60 -370 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -280 0 0 {name=M5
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
C {devices/lab_pin.sym} 120 -310 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 80 -280 2 0 {name=l18 lab=outb}
C {devices/lab_pin.sym} 120 -250 0 0 {name=l19 lab=out}
C {devices/lab_pin.sym} 120 -280 0 0 {name=l20 lab=vdd}
T {swallow input and wire, 20 fF} 160 -245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -280 0 0 {name=M6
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
C {devices/lab_pin.sym} 420 -310 0 0 {name=l21 lab=out}
C {devices/lab_pin.sym} 380 -280 2 0 {name=l22 lab=outb}
C {devices/lab_pin.sym} 420 -250 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 -280 0 0 {name=l24 lab=vss}
T {swallow input and wire, 20 fF} 460 -245 0 0 0.2 0.2 {}
