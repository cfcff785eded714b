v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -100 0 0 {name=p1 lab=in}
C {devices/opin.sym} -200 -140 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -200 -180 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -200 -220 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=M1
L=0.3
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
C {devices/lab_pin.sym} 120 -130 0 1 {name=l1 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l4 sig_type=std_logic lab=vss}
T {line matching rule, slow input edge} 145 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -100 0 0 {name=M2
L=0.3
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
C {devices/lab_pin.sym} 380 -130 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 -100 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 380 -70 0 1 {name=l7 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 380 -100 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {line matching rule, slow input edge} 405 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -320 0 0 {name=M3
L=0.15
W=2.5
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
C {devices/lab_pin.sym} 120 -350 0 1 {name=l9 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 80 -320 0 0 {name=l10 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 120 -290 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -320 0 1 {name=l12 sig_type=std_logic lab=vss}
T {flop clock plus 150 um met2} 145 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -320 0 0 {name=M4
L=0.15
W=7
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
C {devices/lab_pin.sym} 380 -350 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 -320 0 0 {name=l14 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 380 -290 0 1 {name=l15 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 380 -320 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {flop clock plus 150 um met2} 405 -280 0 0 0.2 0.2 {}
