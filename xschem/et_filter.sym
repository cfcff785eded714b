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
L 4 -130 -40 130 -40 {}
L 4 -130 40 130 40 {}
L 4 -130 -40 -130 40 {}
L 4 130 -40 130 40 {}
B 5 147.5 -22.5 152.5 -17.5 {name=vctrl dir=inout}
B 5 -152.5 -22.5 -147.5 -17.5 {name=preset dir=in}
B 5 147.5 -2.5 152.5 2.5 {name=vdd dir=inout}
B 5 147.5 17.5 152.5 22.5 {name=vss dir=inout}
L 4 130 -20 150 -20 {}
T {vctrl} 125 -26 0 1 0.2 0.2 {}
L 4 -150 -20 -130 -20 {}
T {preset} -125 -26 0 0 0.2 0.2 {}
L 4 130 0 150 0 {}
T {vdd} 125 -6 0 1 0.2 0.2 {}
L 4 130 20 150 20 {}
T {vss} 125 14 0 1 0.2 0.2 {}
T {@symname} -60 -70 0 0 0.25 0.25 {}
T {@name} 135 -60 0 0 0.2 0.2 {}
