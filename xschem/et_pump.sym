v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -70 130 -70 {}
L 4 -130 70 130 70 {}
L 4 -130 -70 -130 70 {}
L 4 130 -70 130 70 {}
B 5 -152.5 -52.5 -147.5 -47.5 {name=up dir=in}
B 5 -152.5 -32.5 -147.5 -27.5 {name=upb dir=in}
B 5 -152.5 -12.5 -147.5 -7.5 {name=dn dir=in}
B 5 -152.5 7.5 -147.5 12.5 {name=dnb dir=in}
B 5 -152.5 27.5 -147.5 32.5 {name=en dir=in}
B 5 -152.5 47.5 -147.5 52.5 {name=ok dir=in}
B 5 147.5 -52.5 152.5 -47.5 {name=vctrl dir=inout}
B 5 147.5 -32.5 152.5 -27.5 {name=vdd dir=inout}
B 5 147.5 -12.5 152.5 -7.5 {name=vss dir=inout}
L 4 -150 -50 -130 -50 {}
T {up} -125 -56 0 0 0.2 0.2 {}
L 4 -150 -30 -130 -30 {}
T {upb} -125 -36 0 0 0.2 0.2 {}
L 4 -150 -10 -130 -10 {}
T {dn} -125 -16 0 0 0.2 0.2 {}
L 4 -150 10 -130 10 {}
T {dnb} -125 4 0 0 0.2 0.2 {}
L 4 -150 30 -130 30 {}
T {en} -125 24 0 0 0.2 0.2 {}
L 4 -150 50 -130 50 {}
T {ok} -125 44 0 0 0.2 0.2 {}
L 4 130 -50 150 -50 {}
T {vctrl} 125 -56 0 1 0.2 0.2 {}
L 4 130 -30 150 -30 {}
T {vdd} 125 -36 0 1 0.2 0.2 {}
L 4 130 -10 150 -10 {}
T {vss} 125 -16 0 1 0.2 0.2 {}
T {@symname} -60 -100 0 0 0.25 0.25 {}
T {@name} 135 -90 0 0 0.2 0.2 {}
