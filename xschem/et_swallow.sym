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
L 4 -130 -50 130 -50 {}
L 4 -130 50 130 50 {}
L 4 -130 -50 -130 50 {}
L 4 130 -50 130 50 {}
B 5 -152.5 -32.5 -147.5 -27.5 {name=ref dir=in}
B 5 -152.5 -12.5 -147.5 -7.5 {name=start dir=in}
B 5 147.5 -32.5 152.5 -27.5 {name=out dir=out}
B 5 147.5 -12.5 152.5 -7.5 {name=open dir=out}
B 5 147.5 7.5 152.5 12.5 {name=vdd dir=inout}
B 5 147.5 27.5 152.5 32.5 {name=vss dir=inout}
L 4 -150 -30 -130 -30 {}
T {ref} -125 -36 0 0 0.2 0.2 {}
L 4 -150 -10 -130 -10 {}
T {start} -125 -16 0 0 0.2 0.2 {}
L 4 130 -30 150 -30 {}
T {out} 125 -36 0 1 0.2 0.2 {}
L 4 130 -10 150 -10 {}
T {open} 125 -16 0 1 0.2 0.2 {}
L 4 130 10 150 10 {}
T {vdd} 125 4 0 1 0.2 0.2 {}
L 4 130 30 150 30 {}
T {vss} 125 24 0 1 0.2 0.2 {}
T {@symname} -60 -80 0 0 0.25 0.25 {}
T {@name} 135 -70 0 0 0.2 0.2 {}
