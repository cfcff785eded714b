.subckt et_slice in out tap lb b0 b1 pbias nbias vdd_line vdd_tap vdd_loop vss
xstage in out b0 b1 pbias nbias vdd_line vss et_stage
xtap out tap vdd_tap vss et_tapbuf
xloop out lb vdd_loop vss et_tapbuf
.ends et_slice
