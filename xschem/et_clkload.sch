v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -100 0 0 {name=p1 lab=clk}
C {devices/iopin.sym} -200 -140 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -200 -180 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=M1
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
T {et_saff tail, clock side} 160 -110 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l1 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 50 0 0 {name=M2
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
T {et_saff xa precharge} 160 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 80 50 0 0 {name=l5 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 120 20 0 1 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 80 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 50 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 200 0 0 {name=M3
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
T {et_saff xb precharge} 160 190 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 80 200 0 0 {name=l9 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 120 170 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 230 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 200 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 350 0 0 {name=M4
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
T {et_saff ia precharge} 160 340 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 80 350 0 0 {name=l13 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 120 320 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 380 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 350 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 100 500 0 0 {name=M5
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
T {et_saff ib precharge} 160 490 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 80 500 0 0 {name=l17 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 120 470 0 1 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 530 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 120 500 0 1 {name=l20 sig_type=std_logic lab=vdd}
