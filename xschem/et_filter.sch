v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 120 0 0 {name=p1 lab=vctrl}
C {devices/ipin.sym} -200 160 0 0 {name=p2 lab=preset}
C {devices/iopin.sym} -200 200 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -200 240 0 0 {name=p4 lab=vss}
T {HOLD CAPACITOR, 2 pF} 160 20 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 160 0 0 {name=c_hold0 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 130 2 0 {name=l1 lab=vctrl}
C {devices/lab_pin.sym} 200 190 2 0 {name=l2 lab=vss}
T {0.5 pF unit} 245 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 160 0 0 {name=c_hold1 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 130 2 0 {name=l3 lab=vctrl}
C {devices/lab_pin.sym} 500 190 2 0 {name=l4 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 160 0 0 {name=c_hold2 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 130 2 0 {name=l5 lab=vctrl}
C {devices/lab_pin.sym} 800 190 2 0 {name=l6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 160 0 0 {name=c_hold3 model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 130 2 0 {name=l7 lab=vctrl}
C {devices/lab_pin.sym} 1100 190 2 0 {name=l8 lab=vss}
C {devices/capa.sym} 1400 160 0 0 {name=cw_vctrl m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1400 130 2 0 {name=l9 lab=vctrl}
C {devices/lab_pin.sym} 1400 190 2 0 {name=l10 lab=vss}
T {50 um to pump and bias} 1445 200 0 0 0.2 0.2 {}
T {PRESET DIVIDER ON VCTRL} 160 240 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 380 0 0 {name=mn_presetb
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 350 2 0 {name=l11 lab=presetb}
C {devices/lab_pin.sym} 180 380 0 0 {name=l12 lab=preset}
C {devices/lab_pin.sym} 220 410 2 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 220 380 2 0 {name=l14 lab=vss}
T {inverter for the header gate} 245 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 380 0 0 {name=mp_presetb
L=0.15
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 520 410 2 0 {name=l15 lab=presetb}
C {devices/lab_pin.sym} 480 380 0 0 {name=l16 lab=preset}
C {devices/lab_pin.sym} 520 350 2 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 520 380 2 0 {name=l18 lab=vdd}
T {fast rise, so the header turns off with the footer} 545 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 380 0 0 {name=mn_presetbuf
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 350 2 0 {name=l19 lab=presetbuf}
C {devices/lab_pin.sym} 780 380 0 0 {name=l20 lab=presetb}
C {devices/lab_pin.sym} 820 410 2 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 820 380 2 0 {name=l22 lab=vss}
T {footer gate, one stage behind the header} 845 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 380 0 0 {name=mp_presetbuf
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 410 2 0 {name=l23 lab=presetbuf}
C {devices/lab_pin.sym} 1080 380 0 0 {name=l24 lab=presetb}
C {devices/lab_pin.sym} 1120 350 2 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1120 380 2 0 {name=l26 lab=vdd}
T {same as mn_presetbuf} 1145 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 380 0 0 {name=mp_header
L=0.35
W=12
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 410 2 0 {name=l27 lab=top}
C {devices/lab_pin.sym} 1380 380 0 0 {name=l28 lab=presetb}
C {devices/lab_pin.sym} 1420 350 2 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1420 380 2 0 {name=l30 lab=vdd}
T {full gate drive at the rail, about 0.8 k; L 0.35 leaks pA where 0.15 leaks nA} 1445 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1700 380 0 0 {name=r_top
L=9.5
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1700 350 2 0 {name=l31 lab=top}
C {devices/lab_pin.sym} 1700 410 2 0 {name=l32 lab=vctrl}
C {devices/lab_pin.sym} 1680 380 0 0 {name=l33 lab=vss}
T {about 10 k; with r_bottom 5.2 k on vctrl, tau 11 ns} 1745 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 2000 380 0 0 {name=r_bottom
L=8.2
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2000 350 2 0 {name=l34 lab=vctrl}
C {devices/lab_pin.sym} 2000 410 2 0 {name=l35 lab=bottom}
C {devices/lab_pin.sym} 1980 380 0 0 {name=l36 lab=vss}
T {with r_top sets 0.85 V} 2045 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 380 0 0 {name=mn_footer
L=0.5
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2320 350 2 0 {name=l37 lab=bottom}
C {devices/lab_pin.sym} 2280 380 0 0 {name=l38 lab=presetbuf}
C {devices/lab_pin.sym} 2320 410 2 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 2320 380 2 0 {name=l40 lab=vss}
T {full gate drive at the rail, about 1.2 k; no wider, its leakage sets the hot hold droop} 2345 420 0 0 0.2 0.2 {}
