.subckt et_stage in out b0 b1 pbias nbias vdd vss
* BEHAVIOURAL: two slewing inverters, current from nbias, capacitance from the band
.param cnode=20f cband=6f
bcur icur vss v = 250u * pow(max(v(nbias) - 0.45, 0.02) / 0.4, 1.3)
bcap cload vss v = (cnode + cband * (v(b0) > 0.9) + 2 * cband * (v(b1) > 0.9)) / cnode
bx1 vss x1 i = (v(in) < 0.9 ? (v(x1) < 1.8) : -(v(x1) > 0)) * v(icur) / v(cload)
cx1 x1 vss {cnode}
rx1 x1 vss 100meg
bm mid vss v = 0.9 * (1 + tanh((v(x1) - 0.9) * 8))
bx2 vss x2 i = (v(mid) < 0.9 ? (v(x2) < 1.8) : -(v(x2) > 0)) * v(icur) / v(cload)
cx2 x2 vss {cnode}
rx2 x2 vss 100meg
bo out vss v = 0.9 * (1 + tanh((v(x2) - 0.9) * 8))
.ends et_stage
