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
L 4 -130 -60 130 -60 {}
L 4 -130 60 130 60 {}
L 4 -130 -60 -130 60 {}
L 4 130 -60 130 60 {}
B 5 -152.5 -42.5 -147.5 -37.5 {name=ref dir=in}
B 5 -152.5 -22.5 -147.5 -17.5 {name=start dir=in}
B 5 -152.5 -2.5 -147.5 2.5 {name=clk dir=in}
B 5 147.5 -42.5 152.5 -37.5 {name=out dir=out}
B 5 147.5 -22.5 152.5 -17.5 {name=open dir=out}
B 5 147.5 -2.5 152.5 2.5 {name=run dir=out}
B 5 147.5 17.5 152.5 22.5 {name=vdd dir=inout}
B 5 147.5 37.5 152.5 42.5 {name=vss dir=inout}
L 4 -150 -40 -130 -40 {}
T {ref} -125 -46 0 0 0.2 0.2 {}
L 4 -150 -20 -130 -20 {}
T {start} -125 -26 0 0 0.2 0.2 {}
L 4 -150 0 -130 0 {}
T {clk} -125 -6 0 0 0.2 0.2 {}
L 4 130 -40 150 -40 {}
T {out} 125 -46 0 1 0.2 0.2 {}
L 4 130 -20 150 -20 {}
T {open} 125 -26 0 1 0.2 0.2 {}
L 4 130 0 150 0 {}
T {run} 125 -6 0 1 0.2 0.2 {}
L 4 130 20 150 20 {}
T {vdd} 125 14 0 1 0.2 0.2 {}
L 4 130 40 150 40 {}
T {vss} 125 34 0 1 0.2 0.2 {}
T {@symname} -60 -90 0 0 0.25 0.25 {}
T {@name} 135 -80 0 0 0.2 0.2 {}
