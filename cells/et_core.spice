.subckt et_core ref_in band0 band1 start bias_en ref_ok pbias nbias
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ up upb dn dnb open s3 s7 vdd vss

* LINE BRANCH AND SWALLOW START
xrefbuf ref_in bias_en refl vdd vss et_refbuf
cw_refl refl vss 20f
xswallow refl start lin open vdd vss et_swallow
cw_lin lin vss 4f

* LINE
xline lin band0 band1 pbias nbias
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
+ lb0 lb1 lb2 lb3 lb4 lb5 lb6 lb7 lb8 lb9 lb10 vdd vss et_line

* REFERENCE SIDE: PFD, RELEASE FLOP AND HARMONIC SAMPLERS ON LB0
* The release flop is clocked from the PFD's own ref net, so the first line
* edge reaches the PFD while it is still in reset and is swallowed.
xrelease lb0 open run runb vdd vss et_saff
xsample3 lb0 lb3 s3 s3b vdd vss et_saff
xsample7 lb0 lb7 s7 s7b vdd vss et_saff
xpfd lb0 lb10 run open ref_ok up upb dn dnb vdd vss et_pfd
cw_lb0 lb0 vss 10f

* FEEDBACK SIDE: SAME LOAD ON LB10
xdummy10a lb10 vss d10a d10ab vdd vss et_saff
xdummy10b lb10 vss d10b d10bb vdd vss et_saff
xdummy10c lb10 vss d10c d10cb vdd vss et_saff
cw_lb10 lb10 vss 10f

* SAMPLED LOOP BUFFERS: SAMPLER INPUT PLUS DUMMY CLOCKS
xdummy3a lb3 vss d3a d3ab vdd vss et_saff
xdummy3b lb3 vss d3b d3bb vdd vss et_saff
xdummy3c lb3 vss d3c d3cb vdd vss et_saff
cw_lb3 lb3 vss 10f
xdummy7a lb7 vss d7a d7ab vdd vss et_saff
xdummy7b lb7 vss d7b d7bb vdd vss et_saff
xdummy7c lb7 vss d7c d7cb vdd vss et_saff
cw_lb7 lb7 vss 10f

* REMAINING LOOP BUFFERS: DUMMY CLOCKS
xdummy1a lb1 vss d1a d1ab vdd vss et_saff
xdummy1b lb1 vss d1b d1bb vdd vss et_saff
xdummy1c lb1 vss d1c d1cb vdd vss et_saff
cw_lb1 lb1 vss 10f
xdummy2a lb2 vss d2a d2ab vdd vss et_saff
xdummy2b lb2 vss d2b d2bb vdd vss et_saff
xdummy2c lb2 vss d2c d2cb vdd vss et_saff
cw_lb2 lb2 vss 10f
xdummy4a lb4 vss d4a d4ab vdd vss et_saff
xdummy4b lb4 vss d4b d4bb vdd vss et_saff
xdummy4c lb4 vss d4c d4cb vdd vss et_saff
cw_lb4 lb4 vss 10f
xdummy5a lb5 vss d5a d5ab vdd vss et_saff
xdummy5b lb5 vss d5b d5bb vdd vss et_saff
xdummy5c lb5 vss d5c d5cb vdd vss et_saff
cw_lb5 lb5 vss 10f
xdummy6a lb6 vss d6a d6ab vdd vss et_saff
xdummy6b lb6 vss d6b d6bb vdd vss et_saff
xdummy6c lb6 vss d6c d6cb vdd vss et_saff
cw_lb6 lb6 vss 10f
xdummy8a lb8 vss d8a d8ab vdd vss et_saff
xdummy8b lb8 vss d8b d8bb vdd vss et_saff
xdummy8c lb8 vss d8c d8cb vdd vss et_saff
cw_lb8 lb8 vss 10f
xdummy9a lb9 vss d9a d9ab vdd vss et_saff
xdummy9b lb9 vss d9b d9bb vdd vss et_saff
xdummy9c lb9 vss d9c d9cb vdd vss et_saff
cw_lb9 lb9 vss 10f
.ends et_core
