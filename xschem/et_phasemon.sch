v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -100 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -200 -140 0 0 {name=p2 lab=dn}
C {devices/ipin.sym} -200 -180 0 0 {name=p3 lab=s3}
C {devices/ipin.sym} -200 -220 0 0 {name=p4 lab=s7}
C {devices/ipin.sym} -200 -260 0 0 {name=p5 lab=open}
C {devices/ipin.sym} -200 -300 0 0 {name=p6 lab=pbias}
C {devices/ipin.sym} -200 -340 0 0 {name=p7 lab=nbias}
C {devices/opin.sym} -200 -380 0 0 {name=p8 lab=early}
C {devices/opin.sym} -200 -420 0 0 {name=p9 lab=inwin}
C {devices/opin.sym} -200 -460 0 0 {name=p10 lab=harmonic}
C {devices/iopin.sym} -200 -500 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -200 -540 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=Mclr_p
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
C {devices/lab_pin.sym} 120 -130 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l2 sig_type=std_logic lab=open}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l3 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {small logic gate} 145 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 -100 0 0 {name=Mclr_n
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
C {devices/lab_pin.sym} 380 -130 0 1 {name=l5 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 340 -100 0 0 {name=l6 sig_type=std_logic lab=open}
C {devices/lab_pin.sym} 380 -70 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 -100 0 1 {name=l8 sig_type=std_logic lab=vss}
T {small logic gate} 405 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -100 0 0 {name=Mga_pa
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
C {devices/lab_pin.sym} 640 -130 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 -100 0 0 {name=l10 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 640 -70 0 1 {name=l11 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 640 -100 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {arbiter, symmetric} 665 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -100 0 0 {name=Mga_pb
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
C {devices/lab_pin.sym} 900 -130 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 -100 0 0 {name=l14 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 900 -70 0 1 {name=l15 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 900 -100 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {arbiter, symmetric} 925 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -100 0 0 {name=Mga_na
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
C {devices/lab_pin.sym} 1160 -130 0 1 {name=l17 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 1120 -100 0 0 {name=l18 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 1160 -70 0 1 {name=l19 sig_type=std_logic lab=Mga_x}
C {devices/lab_pin.sym} 1160 -100 0 1 {name=l20 sig_type=std_logic lab=vss}
T {arbiter, symmetric} 1185 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -100 0 0 {name=Mga_nb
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
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l21 sig_type=std_logic lab=Mga_x}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l22 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 1420 -70 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l24 sig_type=std_logic lab=vss}
T {arbiter, symmetric} 1445 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -100 0 0 {name=Mgb_pa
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
C {devices/lab_pin.sym} 1680 -130 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1640 -100 0 0 {name=l26 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1680 -70 0 1 {name=l27 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 1680 -100 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {arbiter, symmetric} 1705 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -100 0 0 {name=Mgb_pb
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
C {devices/lab_pin.sym} 1940 -130 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1900 -100 0 0 {name=l30 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 1940 -70 0 1 {name=l31 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 1940 -100 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {arbiter, symmetric} 1965 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -320 0 0 {name=Mgb_na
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
C {devices/lab_pin.sym} 120 -350 0 1 {name=l33 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 80 -320 0 0 {name=l34 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 120 -290 0 1 {name=l35 sig_type=std_logic lab=Mgb_x}
C {devices/lab_pin.sym} 120 -320 0 1 {name=l36 sig_type=std_logic lab=vss}
T {arbiter, symmetric} 145 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 -320 0 0 {name=Mgb_nb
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
C {devices/lab_pin.sym} 380 -350 0 1 {name=l37 sig_type=std_logic lab=Mgb_x}
C {devices/lab_pin.sym} 340 -320 0 0 {name=l38 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 380 -290 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 -320 0 1 {name=l40 sig_type=std_logic lab=vss}
T {arbiter, symmetric} 405 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -320 0 0 {name=Mfu_p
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
C {devices/lab_pin.sym} 640 -350 0 1 {name=l41 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 600 -320 0 0 {name=l42 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 640 -290 0 1 {name=l43 sig_type=std_logic lab=win_up}
C {devices/lab_pin.sym} 640 -320 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {metastability filter} 665 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -320 0 0 {name=Mfu_n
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
C {devices/lab_pin.sym} 900 -350 0 1 {name=l45 sig_type=std_logic lab=win_up}
C {devices/lab_pin.sym} 860 -320 0 0 {name=l46 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 900 -290 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 -320 0 1 {name=l48 sig_type=std_logic lab=vss}
T {metastability filter} 925 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -320 0 0 {name=Mfd_p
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
C {devices/lab_pin.sym} 1160 -350 0 1 {name=l49 sig_type=std_logic lab=ga}
C {devices/lab_pin.sym} 1120 -320 0 0 {name=l50 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 1160 -290 0 1 {name=l51 sig_type=std_logic lab=win_dn}
C {devices/lab_pin.sym} 1160 -320 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {metastability filter} 1185 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -320 0 0 {name=Mfd_n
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
C {devices/lab_pin.sym} 1420 -350 0 1 {name=l53 sig_type=std_logic lab=win_dn}
C {devices/lab_pin.sym} 1380 -320 0 0 {name=l54 sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 1420 -290 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -320 0 1 {name=l56 sig_type=std_logic lab=vss}
T {metastability filter} 1445 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -320 0 0 {name=Me_p1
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 -350 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1640 -320 0 0 {name=l58 sig_type=std_logic lab=win_up}
C {devices/lab_pin.sym} 1680 -290 0 1 {name=l59 sig_type=std_logic lab=e_1}
C {devices/lab_pin.sym} 1680 -320 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {series pull-up} 1705 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -320 0 0 {name=Me_p2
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 -350 0 1 {name=l61 sig_type=std_logic lab=e_1}
C {devices/lab_pin.sym} 1900 -320 0 0 {name=l62 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 1940 -290 0 1 {name=l63 sig_type=std_logic lab=e_2}
C {devices/lab_pin.sym} 1940 -320 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {series pull-up} 1965 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -540 0 0 {name=Me_p3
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -570 0 1 {name=l65 sig_type=std_logic lab=e_2}
C {devices/lab_pin.sym} 80 -540 0 0 {name=l66 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 120 -510 0 1 {name=l67 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 120 -540 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {series pull-up} 145 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 -540 0 0 {name=Me_n1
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
C {devices/lab_pin.sym} 380 -570 0 1 {name=l69 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 340 -540 0 0 {name=l70 sig_type=std_logic lab=win_up}
C {devices/lab_pin.sym} 380 -510 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 -540 0 1 {name=l72 sig_type=std_logic lab=vss}
T {small logic gate} 405 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -540 0 0 {name=Me_n2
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
C {devices/lab_pin.sym} 640 -570 0 1 {name=l73 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 600 -540 0 0 {name=l74 sig_type=std_logic lab=clear}
C {devices/lab_pin.sym} 640 -510 0 1 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 -540 0 1 {name=l76 sig_type=std_logic lab=vss}
T {small logic gate} 665 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -540 0 0 {name=Me_n3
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
C {devices/lab_pin.sym} 900 -570 0 1 {name=l77 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 860 -540 0 0 {name=l78 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 900 -510 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 -540 0 1 {name=l80 sig_type=std_logic lab=vss}
T {small logic gate} 925 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -540 0 0 {name=Meb_p1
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 -570 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 -540 0 0 {name=l82 sig_type=std_logic lab=win_dn}
C {devices/lab_pin.sym} 1160 -510 0 1 {name=l83 sig_type=std_logic lab=eb_1}
C {devices/lab_pin.sym} 1160 -540 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {series pull-up} 1185 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -540 0 0 {name=Meb_p2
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -570 0 1 {name=l85 sig_type=std_logic lab=eb_1}
C {devices/lab_pin.sym} 1380 -540 0 0 {name=l86 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 1420 -510 0 1 {name=l87 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 1420 -540 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {series pull-up} 1445 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -540 0 0 {name=Meb_n1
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
C {devices/lab_pin.sym} 1680 -570 0 1 {name=l89 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 1640 -540 0 0 {name=l90 sig_type=std_logic lab=win_dn}
C {devices/lab_pin.sym} 1680 -510 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 -540 0 1 {name=l92 sig_type=std_logic lab=vss}
T {small logic gate} 1705 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -540 0 0 {name=Meb_n2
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
C {devices/lab_pin.sym} 1940 -570 0 1 {name=l93 sig_type=std_logic lab=eb}
C {devices/lab_pin.sym} 1900 -540 0 0 {name=l94 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 1940 -510 0 1 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 -540 0 1 {name=l96 sig_type=std_logic lab=vss}
T {small logic gate} 1965 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -760 0 0 {name=Meo1_p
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
C {devices/lab_pin.sym} 120 -790 0 1 {name=l97 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -760 0 0 {name=l98 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 120 -730 0 1 {name=l99 sig_type=std_logic lab=early_n}
C {devices/lab_pin.sym} 120 -760 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {small logic gate} 145 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 -760 0 0 {name=Meo1_n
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
C {devices/lab_pin.sym} 380 -790 0 1 {name=l101 sig_type=std_logic lab=early_n}
C {devices/lab_pin.sym} 340 -760 0 0 {name=l102 sig_type=std_logic lab=e}
C {devices/lab_pin.sym} 380 -730 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 -760 0 1 {name=l104 sig_type=std_logic lab=vss}
T {small logic gate} 405 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -760 0 0 {name=Meo2_p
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -790 0 1 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 -760 0 0 {name=l106 sig_type=std_logic lab=early_n}
C {devices/lab_pin.sym} 640 -730 0 1 {name=l107 sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 640 -760 0 1 {name=l108 sig_type=std_logic lab=vdd}
T {drives the wire to the logic} 665 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -760 0 0 {name=Meo2_n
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
C {devices/lab_pin.sym} 900 -790 0 1 {name=l109 sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 860 -760 0 0 {name=l110 sig_type=std_logic lab=early_n}
C {devices/lab_pin.sym} 900 -730 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 -760 0 1 {name=l112 sig_type=std_logic lab=vss}
T {drives the wire to the logic} 925 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -760 0 0 {name=Mboth_pa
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
C {devices/lab_pin.sym} 1160 -790 0 1 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 -760 0 0 {name=l114 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 1160 -730 0 1 {name=l115 sig_type=std_logic lab=both_n}
C {devices/lab_pin.sym} 1160 -760 0 1 {name=l116 sig_type=std_logic lab=vdd}
T {small logic gate} 1185 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -760 0 0 {name=Mboth_pb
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
C {devices/lab_pin.sym} 1420 -790 0 1 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -760 0 0 {name=l118 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1420 -730 0 1 {name=l119 sig_type=std_logic lab=both_n}
C {devices/lab_pin.sym} 1420 -760 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {small logic gate} 1445 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -760 0 0 {name=Mboth_na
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
C {devices/lab_pin.sym} 1680 -790 0 1 {name=l121 sig_type=std_logic lab=both_n}
C {devices/lab_pin.sym} 1640 -760 0 0 {name=l122 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 1680 -730 0 1 {name=l123 sig_type=std_logic lab=Mboth_x}
C {devices/lab_pin.sym} 1680 -760 0 1 {name=l124 sig_type=std_logic lab=vss}
T {small logic gate} 1705 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -760 0 0 {name=Mboth_nb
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
C {devices/lab_pin.sym} 1940 -790 0 1 {name=l125 sig_type=std_logic lab=Mboth_x}
C {devices/lab_pin.sym} 1900 -760 0 0 {name=l126 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1940 -730 0 1 {name=l127 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 -760 0 1 {name=l128 sig_type=std_logic lab=vss}
T {small logic gate} 1965 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -980 0 0 {name=Mboth_i_p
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
C {devices/lab_pin.sym} 120 -1010 0 1 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -980 0 0 {name=l130 sig_type=std_logic lab=both_n}
C {devices/lab_pin.sym} 120 -950 0 1 {name=l131 sig_type=std_logic lab=both}
C {devices/lab_pin.sym} 120 -980 0 1 {name=l132 sig_type=std_logic lab=vdd}
T {small logic gate} 145 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 -980 0 0 {name=Mboth_i_n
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
C {devices/lab_pin.sym} 380 -1010 0 1 {name=l133 sig_type=std_logic lab=both}
C {devices/lab_pin.sym} 340 -980 0 0 {name=l134 sig_type=std_logic lab=both_n}
C {devices/lab_pin.sym} 380 -950 0 1 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 -980 0 1 {name=l136 sig_type=std_logic lab=vss}
T {small logic gate} 405 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -980 0 0 {name=Many_pa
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -1010 0 1 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 -980 0 0 {name=l138 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 640 -950 0 1 {name=l139 sig_type=std_logic lab=any_1}
C {devices/lab_pin.sym} 640 -980 0 1 {name=l140 sig_type=std_logic lab=vdd}
T {series pull-up} 665 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 -980 0 0 {name=Many_pb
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -1010 0 1 {name=l141 sig_type=std_logic lab=any_1}
C {devices/lab_pin.sym} 860 -980 0 0 {name=l142 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 900 -950 0 1 {name=l143 sig_type=std_logic lab=any_n}
C {devices/lab_pin.sym} 900 -980 0 1 {name=l144 sig_type=std_logic lab=vdd}
T {series pull-up} 925 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -980 0 0 {name=Many_na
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
C {devices/lab_pin.sym} 1160 -1010 0 1 {name=l145 sig_type=std_logic lab=any_n}
C {devices/lab_pin.sym} 1120 -980 0 0 {name=l146 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 1160 -950 0 1 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1160 -980 0 1 {name=l148 sig_type=std_logic lab=vss}
T {small logic gate} 1185 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -980 0 0 {name=Many_nb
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
C {devices/lab_pin.sym} 1420 -1010 0 1 {name=l149 sig_type=std_logic lab=any_n}
C {devices/lab_pin.sym} 1380 -980 0 0 {name=l150 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1420 -950 0 1 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -980 0 1 {name=l152 sig_type=std_logic lab=vss}
T {small logic gate} 1445 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1660 -980 0 0 {name=Mdp_s
L=0.35
W=30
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
C {devices/lab_pin.sym} 1680 -1010 0 1 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1640 -980 0 0 {name=l154 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1680 -950 0 1 {name=l155 sig_type=std_logic lab=dly_p}
C {devices/lab_pin.sym} 1680 -980 0 1 {name=l156 sig_type=std_logic lab=vdd}
T {copy of the stage starving device} 1705 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -980 0 0 {name=Mdp
L=0.15
W=8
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
C {devices/lab_pin.sym} 1940 -1010 0 1 {name=l157 sig_type=std_logic lab=dly_p}
C {devices/lab_pin.sym} 1900 -980 0 0 {name=l158 sig_type=std_logic lab=any_n}
C {devices/lab_pin.sym} 1940 -950 0 1 {name=l159 sig_type=std_logic lab=dly}
C {devices/lab_pin.sym} 1940 -980 0 1 {name=l160 sig_type=std_logic lab=vdd}
T {copy of the stage switching device} 1965 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -1200 0 0 {name=Mdn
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
C {devices/lab_pin.sym} 120 -1230 0 1 {name=l161 sig_type=std_logic lab=dly}
C {devices/lab_pin.sym} 80 -1200 0 0 {name=l162 sig_type=std_logic lab=any_n}
C {devices/lab_pin.sym} 120 -1170 0 1 {name=l163 sig_type=std_logic lab=dly_n}
C {devices/lab_pin.sym} 120 -1200 0 1 {name=l164 sig_type=std_logic lab=vss}
T {copy of the stage switching device} 145 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 -1200 0 0 {name=Mdn_s
L=0.25
W=20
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
C {devices/lab_pin.sym} 380 -1230 0 1 {name=l165 sig_type=std_logic lab=dly_n}
C {devices/lab_pin.sym} 340 -1200 0 0 {name=l166 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 380 -1170 0 1 {name=l167 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 -1200 0 1 {name=l168 sig_type=std_logic lab=vss}
T {copy of the stage starving device} 405 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 -1200 0 0 {name=Cb0
W=1.5
L=1.5
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -1230 0 1 {name=l169 sig_type=std_logic lab=dly}
C {devices/lab_pin.sym} 620 -1170 0 1 {name=l170 sig_type=std_logic lab=dly_c0}
T {band 0 capacitor, switch off} 665 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -1200 0 0 {name=Msw0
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
C {devices/lab_pin.sym} 900 -1230 0 1 {name=l171 sig_type=std_logic lab=dly_c0}
C {devices/lab_pin.sym} 860 -1200 0 0 {name=l172 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 -1170 0 1 {name=l173 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 -1200 0 1 {name=l174 sig_type=std_logic lab=vss}
T {band switch held off} 925 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 -1200 0 0 {name=Cb1a
W=1.5
L=1.5
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -1230 0 1 {name=l175 sig_type=std_logic lab=dly}
C {devices/lab_pin.sym} 1140 -1170 0 1 {name=l176 sig_type=std_logic lab=dly_c1}
T {band 1 capacitor, switch off} 1185 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -1200 0 0 {name=Cb1b
W=1.5
L=1.5
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {devices/lab_pin.sym} 1400 -1230 0 1 {name=l177 sig_type=std_logic lab=dly}
C {devices/lab_pin.sym} 1400 -1170 0 1 {name=l178 sig_type=std_logic lab=dly_c1}
T {band 1 capacitor, switch off} 1445 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -1200 0 0 {name=Msw1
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
C {devices/lab_pin.sym} 1680 -1230 0 1 {name=l179 sig_type=std_logic lab=dly_c1}
C {devices/lab_pin.sym} 1640 -1200 0 0 {name=l180 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 -1170 0 1 {name=l181 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1680 -1200 0 1 {name=l182 sig_type=std_logic lab=vss}
T {band switch held off} 1705 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -1200 0 0 {name=Mdl_p
L=0.15
W=13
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
C {devices/lab_pin.sym} 1940 -1230 0 1 {name=l183 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1900 -1200 0 0 {name=l184 sig_type=std_logic lab=dly}
C {devices/lab_pin.sym} 1940 -1170 0 1 {name=l185 sig_type=std_logic lab=dly_load}
C {devices/lab_pin.sym} 1940 -1200 0 1 {name=l186 sig_type=std_logic lab=vdd}
T {load trim, sets delta above the logic overhead} 1965 -1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -1420 0 0 {name=Mdl_n
L=0.15
W=6.5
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
C {devices/lab_pin.sym} 120 -1450 0 1 {name=l187 sig_type=std_logic lab=dly_load}
C {devices/lab_pin.sym} 80 -1420 0 0 {name=l188 sig_type=std_logic lab=dly}
C {devices/lab_pin.sym} 120 -1390 0 1 {name=l189 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 -1420 0 1 {name=l190 sig_type=std_logic lab=vss}
T {load trim, sets delta above the logic overhead} 145 -1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 -1420 0 0 {name=Mdo1_p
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -1450 0 1 {name=l191 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 340 -1420 0 0 {name=l192 sig_type=std_logic lab=dly}
C {devices/lab_pin.sym} 380 -1390 0 1 {name=l193 sig_type=std_logic lab=dly_inv}
C {devices/lab_pin.sym} 380 -1420 0 1 {name=l194 sig_type=std_logic lab=vdd}
T {sharpens the delayed edge} 405 -1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -1420 0 0 {name=Mdo1_n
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
C {devices/lab_pin.sym} 640 -1450 0 1 {name=l195 sig_type=std_logic lab=dly_inv}
C {devices/lab_pin.sym} 600 -1420 0 0 {name=l196 sig_type=std_logic lab=dly}
C {devices/lab_pin.sym} 640 -1390 0 1 {name=l197 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 -1420 0 1 {name=l198 sig_type=std_logic lab=vss}
T {sharpens the delayed edge} 665 -1380 0 0 0.2 0.2 {}
C {et_saff.sym} 880 -1420 0 0 {name=xwin}
C {devices/lab_pin.sym} 800 -1420 0 0 {name=l199 sig_type=std_logic lab=both}
C {devices/lab_pin.sym} 800 -1400 0 0 {name=l200 sig_type=std_logic lab=dly_inv}
C {devices/lab_pin.sym} 960 -1420 0 1 {name=l201 sig_type=std_logic lab=hit}
C {devices/lab_pin.sym} 960 -1400 0 1 {name=l202 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 800 -1380 0 0 {name=l203 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 -1360 0 0 {name=l204 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -1420 0 0 {name=Mwo_pa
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
C {devices/lab_pin.sym} 1160 -1450 0 1 {name=l205 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 -1420 0 0 {name=l206 sig_type=std_logic lab=hit}
C {devices/lab_pin.sym} 1160 -1390 0 1 {name=l207 sig_type=std_logic lab=inwin_n}
C {devices/lab_pin.sym} 1160 -1420 0 1 {name=l208 sig_type=std_logic lab=vdd}
T {small logic gate} 1185 -1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -1420 0 0 {name=Mwo_pb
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
C {devices/lab_pin.sym} 1420 -1450 0 1 {name=l209 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -1420 0 0 {name=l210 sig_type=std_logic lab=open}
C {devices/lab_pin.sym} 1420 -1390 0 1 {name=l211 sig_type=std_logic lab=inwin_n}
C {devices/lab_pin.sym} 1420 -1420 0 1 {name=l212 sig_type=std_logic lab=vdd}
T {small logic gate} 1445 -1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -1420 0 0 {name=Mwo_na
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
C {devices/lab_pin.sym} 1680 -1450 0 1 {name=l213 sig_type=std_logic lab=inwin_n}
C {devices/lab_pin.sym} 1640 -1420 0 0 {name=l214 sig_type=std_logic lab=hit}
C {devices/lab_pin.sym} 1680 -1390 0 1 {name=l215 sig_type=std_logic lab=Mwo_x}
C {devices/lab_pin.sym} 1680 -1420 0 1 {name=l216 sig_type=std_logic lab=vss}
T {small logic gate} 1705 -1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -1420 0 0 {name=Mwo_nb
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
C {devices/lab_pin.sym} 1940 -1450 0 1 {name=l217 sig_type=std_logic lab=Mwo_x}
C {devices/lab_pin.sym} 1900 -1420 0 0 {name=l218 sig_type=std_logic lab=open}
C {devices/lab_pin.sym} 1940 -1390 0 1 {name=l219 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 -1420 0 1 {name=l220 sig_type=std_logic lab=vss}
T {small logic gate} 1965 -1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -1640 0 0 {name=Mwo_i_p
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 120 -1670 0 1 {name=l221 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 80 -1640 0 0 {name=l222 sig_type=std_logic lab=inwin_n}
C {devices/lab_pin.sym} 120 -1610 0 1 {name=l223 sig_type=std_logic lab=inwin}
C {devices/lab_pin.sym} 120 -1640 0 1 {name=l224 sig_type=std_logic lab=vdd}
T {drives the wire to the logic} 145 -1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 360 -1640 0 0 {name=Mwo_i_n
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
C {devices/lab_pin.sym} 380 -1670 0 1 {name=l225 sig_type=std_logic lab=inwin}
C {devices/lab_pin.sym} 340 -1640 0 0 {name=l226 sig_type=std_logic lab=inwin_n}
C {devices/lab_pin.sym} 380 -1610 0 1 {name=l227 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 380 -1640 0 1 {name=l228 sig_type=std_logic lab=vss}
T {drives the wire to the logic} 405 -1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -1640 0 0 {name=Ms3_p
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
C {devices/lab_pin.sym} 640 -1670 0 1 {name=l229 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 -1640 0 0 {name=l230 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 640 -1610 0 1 {name=l231 sig_type=std_logic lab=s3_n}
C {devices/lab_pin.sym} 640 -1640 0 1 {name=l232 sig_type=std_logic lab=vdd}
T {small logic gate} 665 -1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 -1640 0 0 {name=Ms3_n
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
C {devices/lab_pin.sym} 900 -1670 0 1 {name=l233 sig_type=std_logic lab=s3_n}
C {devices/lab_pin.sym} 860 -1640 0 0 {name=l234 sig_type=std_logic lab=s3}
C {devices/lab_pin.sym} 900 -1610 0 1 {name=l235 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 -1640 0 1 {name=l236 sig_type=std_logic lab=vss}
T {small logic gate} 925 -1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -1640 0 0 {name=Mhm_pa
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1160 -1670 0 1 {name=l237 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1120 -1640 0 0 {name=l238 sig_type=std_logic lab=s3_n}
C {devices/lab_pin.sym} 1160 -1610 0 1 {name=l239 sig_type=std_logic lab=harmonic}
C {devices/lab_pin.sym} 1160 -1640 0 1 {name=l240 sig_type=std_logic lab=vdd}
T {drives the wire to the logic} 1185 -1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -1640 0 0 {name=Mhm_pb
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
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -1670 0 1 {name=l241 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1380 -1640 0 0 {name=l242 sig_type=std_logic lab=s7}
C {devices/lab_pin.sym} 1420 -1610 0 1 {name=l243 sig_type=std_logic lab=harmonic}
C {devices/lab_pin.sym} 1420 -1640 0 1 {name=l244 sig_type=std_logic lab=vdd}
T {drives the wire to the logic} 1445 -1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -1640 0 0 {name=Mhm_na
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
C {devices/lab_pin.sym} 1680 -1670 0 1 {name=l245 sig_type=std_logic lab=harmonic}
C {devices/lab_pin.sym} 1640 -1640 0 0 {name=l246 sig_type=std_logic lab=s3_n}
C {devices/lab_pin.sym} 1680 -1610 0 1 {name=l247 sig_type=std_logic lab=Mhm_x}
C {devices/lab_pin.sym} 1680 -1640 0 1 {name=l248 sig_type=std_logic lab=vss}
T {drives the wire to the logic} 1705 -1600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -1640 0 0 {name=Mhm_nb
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
C {devices/lab_pin.sym} 1940 -1670 0 1 {name=l249 sig_type=std_logic lab=Mhm_x}
C {devices/lab_pin.sym} 1900 -1640 0 0 {name=l250 sig_type=std_logic lab=s7}
C {devices/lab_pin.sym} 1940 -1610 0 1 {name=l251 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1940 -1640 0 1 {name=l252 sig_type=std_logic lab=vss}
T {drives the wire to the logic} 1965 -1600 0 0 0.2 0.2 {}
