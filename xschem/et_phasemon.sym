v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 180 -60 180 -60 -20 {}
T {@symname} -50 185 0 0 0.25 0.25 {}
T {@name} -50 -35 0 0 0.25 0.25 {}
L 7 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=up dir=in}
T {up} -55 -5 0 0 0.15 0.15 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=dn dir=in}
T {dn} -55 15 0 0 0.15 0.15 {}
L 7 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=s3 dir=in}
T {s3} -55 35 0 0 0.15 0.15 {}
L 7 -80 60 -60 60 {}
B 5 -82.5 57.5 -77.5 62.5 {name=s7 dir=in}
T {s7} -55 55 0 0 0.15 0.15 {}
L 7 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=open dir=in}
T {open} -55 75 0 0 0.15 0.15 {}
L 7 -80 100 -60 100 {}
B 5 -82.5 97.5 -77.5 102.5 {name=dly dir=in}
T {dly} -55 95 0 0 0.15 0.15 {}
L 7 60 60 80 60 {}
B 5 77.5 57.5 82.5 62.5 {name=any_n dir=out}
T {any_n} 55 55 0 1 0.15 0.15 {}
L 7 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=early dir=out}
T {early} 55 -5 0 1 0.15 0.15 {}
L 7 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=inwin dir=out}
T {inwin} 55 15 0 1 0.15 0.15 {}
L 7 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=harmonic dir=out}
T {harmonic} 55 35 0 1 0.15 0.15 {}
L 7 -80 140 -60 140 {}
B 5 -82.5 137.5 -77.5 142.5 {name=vdd dir=inout}
T {vdd} -55 135 0 0 0.15 0.15 {}
L 7 -80 160 -60 160 {}
B 5 -82.5 157.5 -77.5 162.5 {name=vss dir=inout}
T {vss} -55 155 0 0 0.15 0.15 {}
