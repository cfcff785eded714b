v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 60 -60 60 -60 -20 {}
T {@symname} -50 65 0 0 0.25 0.25 {}
T {@name} -50 -35 0 0 0.25 0.25 {}
L 7 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
T {in} -55 -5 0 0 0.15 0.15 {}
L 7 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
T {out} 55 -5 0 1 0.15 0.15 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vdd dir=inout}
T {vdd} -55 15 0 0 0.15 0.15 {}
L 7 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vss dir=inout}
T {vss} -55 35 0 0 0.15 0.15 {}
