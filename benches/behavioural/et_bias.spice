.subckt et_bias vctrl en pbias nbias vdd vss
* BEHAVIOURAL: nbias carries vctrl, pbias its mirror image; en low parks both on
bn nbias vss v = v(en) > 0.9 ? v(vctrl) : 1.8
bp pbias vss v = v(en) > 0.9 ? v(vdd) - v(vctrl) : 0
.ends et_bias
