# SIZES
# Widths are totals over the fingers; a schematic resize edits only these lines.
set stage_m1_w 36;   set stage_m1_l 0.35;  set stage_m1_nf 8
set stage_m2_w 12;   set stage_m2_l 0.15;  set stage_m2_nf 2
set stage_m3_w 6;    set stage_m3_l 0.15;  set stage_m3_nf 1
set stage_m4_w 24;   set stage_m4_l 0.25;  set stage_m4_nf 6
set stage_m5_w 1.2;  set stage_m5_l 0.15;  set stage_m5_nf 1
set stage_m6_w 2.4;  set stage_m6_l 0.15;  set stage_m6_nf 1
set stage_c1_w 2;  set stage_c1_l 2
set stage_c2_w 2;  set stage_c2_l 2
set stage_c3_w 2;  set stage_c3_l 2
set stage_m7_w 72;   set stage_m7_l 0.35;  set stage_m7_nf 16
set stage_m8_w 24;   set stage_m8_l 0.15;  set stage_m8_nf 4
set stage_m9_w 12;   set stage_m9_l 0.15;  set stage_m9_nf 2
set stage_m10_w 48;  set stage_m10_l 0.25; set stage_m10_nf 12
set stage_m11_w 2.4; set stage_m11_l 0.15; set stage_m11_nf 1
set stage_m12_w 4.8; set stage_m12_l 0.15; set stage_m12_nf 1
set stage_c4_w 2.5;  set stage_c4_l 2.5
set stage_c5_w 2.5;  set stage_c5_l 2.5
set stage_c6_w 2.5;  set stage_c6_l 2.5

set tap_m1_w 2;      set tap_m1_l 0.3;     set tap_m1_nf 1
set tap_m2_w 4;      set tap_m2_l 0.3;     set tap_m2_nf 1
set tap_m3_w 2.5;    set tap_m3_l 0.15;    set tap_m3_nf 1
set tap_m4_w 7;      set tap_m4_l 0.15;    set tap_m4_nf 2

set mon_mdp_s_w 36;  set mon_mdp_s_l 0.35; set mon_mdp_s_nf 8
set mon_mdp_w 12;    set mon_mdp_l 0.15;   set mon_mdp_nf 2
set mon_mdn_w 6;     set mon_mdn_l 0.15;   set mon_mdn_nf 1
set mon_mdn_s_w 24;  set mon_mdn_s_l 0.25; set mon_mdn_s_nf 6
set mon_msw0_w 1.2;  set mon_msw0_l 0.15;  set mon_msw0_nf 1
set mon_msw1_w 2.4;  set mon_msw1_l 0.15;  set mon_msw1_nf 1
set mon_cb0_w 2;   set mon_cb0_l 2
set mon_cb1a_w 2;  set mon_cb1a_l 2
set mon_cb1b_w 2;  set mon_cb1b_l 2
set mon_mdl_p_w 12;  set mon_mdl_p_l 0.15; set mon_mdl_p_nf 4
set mon_mdl_n_w 6;   set mon_mdl_n_l 0.15; set mon_mdl_n_nf 2

set rep_stage_m1_w 36;   set rep_stage_m1_l 0.35;  set rep_stage_m1_nf 8
set rep_stage_m2_w 12;   set rep_stage_m2_l 0.15;  set rep_stage_m2_nf 2
set rep_stage_m3_w 6;    set rep_stage_m3_l 0.15;  set rep_stage_m3_nf 1
set rep_stage_m4_w 24;   set rep_stage_m4_l 0.25;  set rep_stage_m4_nf 6
set rep_stage_m5_w 1.2;  set rep_stage_m5_l 0.15;  set rep_stage_m5_nf 1
set rep_stage_m6_w 2.4;  set rep_stage_m6_l 0.15;  set rep_stage_m6_nf 1
set rep_stage_c1_w 2;  set rep_stage_c1_l 2
set rep_stage_c2_w 2;  set rep_stage_c2_l 2
set rep_stage_c3_w 2;  set rep_stage_c3_l 2
set rep_stage_m7_w 72;   set rep_stage_m7_l 0.35;  set rep_stage_m7_nf 16
set rep_stage_m8_w 24;   set rep_stage_m8_l 0.15;  set rep_stage_m8_nf 4
set rep_stage_m9_w 12;   set rep_stage_m9_l 0.15;  set rep_stage_m9_nf 2
set rep_stage_m10_w 48;  set rep_stage_m10_l 0.25; set rep_stage_m10_nf 12
set rep_stage_m11_w 2.4; set rep_stage_m11_l 0.15; set rep_stage_m11_nf 1
set rep_stage_m12_w 4.8; set rep_stage_m12_l 0.15; set rep_stage_m12_nf 1
set rep_stage_c4_w 2.5;  set rep_stage_c4_l 2.5
set rep_stage_c5_w 2.5;  set rep_stage_c5_l 2.5
set rep_stage_c6_w 2.5;  set rep_stage_c6_l 2.5

set rep_load_m1_w 36;    set rep_load_m1_l 0.35;   set rep_load_m1_nf 8
set rep_load_m2_w 12;    set rep_load_m2_l 0.15;   set rep_load_m2_nf 2
set rep_load_m3_w 6;     set rep_load_m3_l 0.15;   set rep_load_m3_nf 1
set rep_load_m4_w 24;    set rep_load_m4_l 0.25;   set rep_load_m4_nf 6
set rep_load_m5_w 1.2;   set rep_load_m5_l 0.15;   set rep_load_m5_nf 1
set rep_load_m6_w 2.4;   set rep_load_m6_l 0.15;   set rep_load_m6_nf 1
set rep_load_c1_w 2;   set rep_load_c1_l 2
set rep_load_c2_w 2;   set rep_load_c2_l 2
set rep_load_c3_w 2;   set rep_load_c3_l 2

set rep_loop_m1_w 2;     set rep_loop_m1_l 0.3;    set rep_loop_m1_nf 1
set rep_loop_m2_w 4;     set rep_loop_m2_l 0.3;    set rep_loop_m2_nf 1
set rep_loop_m3_w 2.5;   set rep_loop_m3_l 0.15;   set rep_loop_m3_nf 1
set rep_loop_m4_w 7;     set rep_loop_m4_l 0.15;   set rep_loop_m4_nf 2

set rep_tap_m1_w 2;      set rep_tap_m1_l 0.3;     set rep_tap_m1_nf 1
set rep_tap_m2_w 4;      set rep_tap_m2_l 0.15;    set rep_tap_m2_nf 2
set rep_tap_m3_w 2.5;    set rep_tap_m3_l 0.15;    set rep_tap_m3_nf 1
set rep_tap_m4_w 7;      set rep_tap_m4_l 0.15;    set rep_tap_m4_nf 2

# FLOORPLAN
set track_pitch 0.62
set track_w 0.32
set rail_w 1.2
set ring_gap 0.3
set riser_gap 0.9   ;# half gap between the two buffers, keeps their wells 1.27 um apart
set cell_gap 1.4    ;# between cells whose signal track or supply differs, keeps their wells 1.27 um apart

# DRAWING PRIMITIVES
proc grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.21}] [expr {$x + 0.16}] [expr {$y + 0.21}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.3}] [expr {$x + 0.25}] [expr {$y + 0.3}]
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.3}] [expr {$x + 0.25}] [expr {$y + 0.3}]
    rect m4 [expr {$x - 0.25}] [expr {$y - 0.3}] [expr {$x + 0.25}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Vertical metal2 between two via pads; a short one takes the full pad
# width to leave no notch.
proc link {x y1 y2} {
    vwire m2 $x $y1 $y2 [expr {abs($y2 - $y1) < 0.9 ? 0.32 : 0.2}]
}

# Vertical metal2 with a via1 at each end.
proc drop {x y1 y2} {
    via1 $x $y1
    via1 $x $y2
    link $x $y1 $y2
}

# Ports are numbered in the order of the schematic's subcircuit line.
set ports(et_slice) {in out tap lb b0 b1 pbias nbias vdd_line vdd_tap vdd_loop vss}
set ports(et_moncopy) {any_n dly dly_load b0 b1 pbias nbias vdd vss}
set ports(et_repcopy) {in out stage lb load_mid b0 b1 pbias nbias vdd vss}
set ports(et_last_stage) {in b0 b1 pbias nbias vdd_line vss}
set ports(et_line) {in b0 b1 pbias nbias
    tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10
    lb0 lb1 lb2 lb3 lb4 lb5 lb6 lb7 lb8 lb9 lb10
    rep_in0 rep_in1 rep_in2 rep_in3 data_out0 data_out1 data_out2 data_out3 mon_in mon_out
    vdd_line vdd_tap vdd_loop vdd_rep vdd_mon vss}

proc pin {name layer x1 y1 x2 y2} {
    global ports
    rect $layer $x1 $y1 $x2 $y2
    box [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $name c $layer
    set index [lsearch -exact $ports([cellname list self]) $name]
    if {$index < 0} {error "$name is no port of [cellname list self]"}
    port make [expr {$index + 1}]
}

# A label on a small metal1 patch over a subcell's track, so the flat
# extraction names that net after the schematic.
proc name_net {name x y} {
    rect m1 [expr {$x - 0.15}] [expr {$y - 0.14}] [expr {$x + 0.15}] [expr {$y + 0.14}]
    box [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c m1
}

proc note {name layer x y} {
    box [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
}

# Places a generated cell with its origin at x y.
proc place {model name x y params} {
    box 0 0 0 0
    magic::gencell sky130::$model $name {*}$params
    set fixed [cellname list property [instance list celldef $name] FIXED_BBOX]
    select cell $name
    set dx [grid [expr {$x + [lindex $fixed 0]}]]
    set dy [grid [expr {$y + [lindex $fixed 1]}]]
    if {$dx > 0} {move e $dx} elseif {$dx < 0} {move w [expr {-$dx}]}
    if {$dy > 0} {move n $dy} elseif {$dy < 0} {move s [expr {-$dy}]}
    select clear
}

# TRANSISTORS
# The kit's generator keeps every finger's contacts on a fixed pitch, draws
# the guard ring 0.655 um out from the outer contact stripes and alternates
# the gate contacts under 0.26 um of length. The wiring below relies on that.
proc pitch {l nf} {
    if {$nf > 1 && $l < 0.185} {return 0.48}
    return [grid [expr {$l + 0.29}]]
}

# Footprint including the gap to the next ring; rings of two generated cells
# must not touch.
proc fet_width {root} {
    global ring_gap
    upvar #0 ${root}_w w ${root}_l l ${root}_nf nf
    return [grid [expr {$nf * [pitch $l $nf] + 1.31 + $ring_gap}]]
}

proc fet_finger {root} {
    upvar #0 ${root}_w w ${root}_nf nf
    set finger [expr {double($w) / $nf}]
    if {abs([grid $finger] - $finger) > 1e-6} {error "$root: finger width $finger is off the grid"}
    if {$finger < 1.0} {error "$root: finger width $finger is below 1 um"}
    return $finger
}

# side is 1 when the row's rail is above the device, -1 when below; gside
# is the side (left or right) of the gate drop and side connector.
proc fet {name root model xleft yrail side gside} {
    global D ring_gap
    upvar #0 ${root}_w w ${root}_l l ${root}_nf nf
    set finger [fet_finger $root]
    if {[string match *pfet* $model]} {set kind p} else {set kind n}
    set ring [expr {$kind eq "p" ? 0.83 : 0.785}]
    set pad [expr {$kind eq "p" ? 0.205 : 0.16}]
    set p [pitch $l $nf]
    set cx [grid [expr {$xleft + $ring_gap / 2.0 + $nf * $p / 2.0 + 0.655}]]
    set cy [grid [expr {$yrail - $side * ($finger / 2.0 + $ring)}]]
    # metal1 along the ring's rail side, under the rail
    set params [list w $finger l $l nf $nf [expr {$side > 0 ? "viagt" : "viagb"}] 100]
    place sky130_fd_pr__$model $name $cx $cy $params
    array set D [list $name,cx $cx $name,cy $cy $name,finger $finger $name,nf $nf $name,l $l \
        $name,p $p $name,side $side $name,gside $gside $name,pad $pad \
        $name,xleft $xleft $name,xright [grid [expr {$xleft + [fet_width $root]}]] $name,yrail $yrail]
}

proc dev {root key} {
    global D
    return $D($root,$key)
}

# Stripe j counted from the gate side.
proc sx {root j} {
    set nf [dev $root nf]
    set p [dev $root p]
    set cx [dev $root cx]
    if {[dev $root gside] eq "left"} {
        return [grid [expr {$cx + ($j - $nf / 2.0) * $p}]]
    }
    return [grid [expr {$cx + ($nf / 2.0 - $j) * $p}]]
}

# Strap levels near the channel end and the rail end of the stripes.
proc yin {root} {
    return [grid [expr {[dev $root cy] - [dev $root side] * ([dev $root finger] / 2.0 - 0.25)}]]
}

proc yrl {root} {
    return [grid [expr {[dev $root cy] + [dev $root side] * ([dev $root finger] / 2.0 - 0.25)}]]
}

# Centre line of the left or right side of the guard ring.
proc ring_x {root side} {
    global ring_gap
    if {$side eq "left"} {
        return [grid [expr {[dev $root xleft] + $ring_gap / 2.0 + 0.085}]]
    }
    return [grid [expr {[dev $root xright] - $ring_gap / 2.0 - 0.085}]]
}

proc gate_drop_x {root} {
    return [ring_x $root [dev $root gside]]
}

# Gate straps in metal1 over the poly contacts; returns the y of the channel side strap.
proc gate_strap {root} {
    set nf [dev $root nf]
    set l [dev $root l]
    set p [dev $root p]
    set cx [dev $root cx]
    set cy [dev $root cy]
    set side [dev $root side]
    set offset [expr {[dev $root finger] / 2.0 + [dev $root pad] + 0.115}]
    set inner [grid [expr {$cy - $side * $offset}]]
    set outer [grid [expr {$cy + $side * $offset}]]
    set half [expr {max(0.145, ($l - 0.04) / 2.0)}]
    set alternate [expr {$nf > 1 && $l < 0.26}]
    set xdrop [gate_drop_x $root]
    set inner_x {}
    set outer_x {}
    for {set g 0} {$g < $nf} {incr g} {
        set x [expr {$cx + ($g + 0.5 - $nf / 2.0) * $p}]
        # even gates carry the bottom contact when they alternate
        set bottom [expr {!$alternate || $g % 2 == 0}]
        set top [expr {!$alternate || $g % 2 == 1}]
        set on_inner [expr {$side > 0 ? $bottom : $top}]
        set on_outer [expr {$side > 0 ? $top : $bottom}]
        if {$on_inner} {lappend inner_x [expr {$x - $half}] [expr {$x + $half}]}
        if {$on_outer} {lappend outer_x [expr {$x - $half}] [expr {$x + $half}]}
    }
    # a lone poly contact pad is under the metal1 minimum area, so the rail
    # side pads get a strap too
    lappend inner_x [expr {$xdrop - 0.115}] [expr {$xdrop + 0.115}]
    lappend outer_x [expr {$xdrop - 0.115}] [expr {$xdrop + 0.115}]
    hwire m1 [tcl::mathfunc::min {*}$inner_x] [tcl::mathfunc::max {*}$inner_x] $inner 0.23
    hwire m1 [tcl::mathfunc::min {*}$outer_x] [tcl::mathfunc::max {*}$outer_x] $outer 0.23
    if {$alternate} {
        vwire m1 $xdrop $inner $outer 0.23
    }
    return $inner
}

# Stripes to the rail, each through its own metal2 jog.
proc rail_jogs {root stripes ytarget} {
    foreach j $stripes {
        set x [sx $root $j]
        drop $x [yrl $root] $ytarget
    }
}

# Metal2 strap over the given stripes at level y, stretched to xfrom and xto.
proc strap {root stripes y {xfrom {}} {xto {}}} {
    set xs {}
    foreach j $stripes {
        set x [sx $root $j]
        via1 $x $y
        lappend xs $x
    }
    if {$xfrom ne {}} {lappend xs $xfrom}
    if {$xto ne {}} {lappend xs $xto}
    hwire m2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y 0.32
}

proc evens {nf} {
    set list {}
    for {set j 0} {$j <= $nf} {incr j 2} {lappend list $j}
    return $list
}

proc odds {nf} {
    set list {}
    for {set j 1} {$j <= $nf} {incr j 2} {lappend list $j}
    return $list
}

# MIM CAPACITORS
# The generator puts the plate's metal3 0.2 um round the capm on three sides
# and 1.66 um on the right, where the bottom plate comes up to metal4.
proc cap {root x y} {
    upvar #0 ${root}_w w ${root}_l l
    place sky130_fd_pr__cap_mim_m3_1 $root $x $y [list w $w l $l]
    # The generator clamps the size to its minimum; read back what it drew.
    set drawn [cellname list property [instance list celldef $root] parameters]
    set dw [dict get $drawn w]
    set dl [dict get $drawn l]
    if {$dw != $w || $dl != $l} {
        puts stderr "cap $root: drawn $dw x $dl um, schematic $w x $l um"
    }
    return [list $dw $dl]
}

# STARVED INVERTER
# One starved inverter with its band capacitors and switches: pmos source,
# pmos input, nmos input, nmos source, b0 switch, b1 switch, b0 capacitor
# and the two b1 capacitors. Input gates sit at x0; returns the x of the
# input drop, of the output drop and of the right edge.
proc starved {names x0 rows {switch_gap 0}} {
    lassign $names psrc pin nin nsrc sw0 sw1 cb0 cb1a cb1b
    dict with rows {}

    # P row
    fet $pin $pin pfet_01v8 $x0 $yp -1 left
    fet $psrc $psrc pfet_01v8_lvt [dev $pin xright] $yp -1 left
    # N row
    fet $nin $nin nfet_01v8 $x0 $yn 1 left
    fet $nsrc $nsrc nfet_01v8 [dev $nin xright] $yn 1 left
    set xsw [expr {[dev $nsrc xright] + $switch_gap}]
    fet $sw0 $sw0 nfet_01v8 $xsw $yn 1 left
    fet $sw1 $sw1 nfet_01v8 [dev $sw0 xright] $yn 1 left

    # supplies
    rail_jogs $psrc [evens [dev $psrc nf]] $yp
    rail_jogs $nsrc [evens [dev $nsrc nf]] $yn
    rail_jogs $sw0 [evens [dev $sw0 nf]] $yn
    rail_jogs $sw1 [evens [dev $sw1 nf]] $yn

    # source nodes between the stacked devices
    # an even finger count puts the drain on the inner stripes, which are fewer
    if {[dev $pin nf] % 2 == 0} {set drains odds; set sources evens} else {set drains evens; set sources odds}
    set xb [dev $pin xright]
    strap $psrc [odds [dev $psrc nf]] [yin $psrc] $xb
    strap $pin [$sources [dev $pin nf]] [yrl $pin] {} $xb
    vwire m2 $xb [yrl $pin] [yin $psrc] 0.32
    set xb [dev $nin xright]
    strap $nsrc [odds [dev $nsrc nf]] [yin $nsrc] $xb
    strap $nin [odds [dev $nin nf]] [yrl $nin] {} $xb
    vwire m2 $xb [yrl $nin] [yin $nsrc] 0.32

    # gates
    set xin [gate_drop_x $pin]
    drop $xin [gate_strap $pin] $ysig
    drop [gate_drop_x $nin] [gate_strap $nin] $ysig
    drop [gate_drop_x $psrc] [gate_strap $psrc] $ypbias
    drop [gate_drop_x $nsrc] [gate_strap $nsrc] $ynbias
    drop [gate_drop_x $sw0] [gate_strap $sw0] $yb0
    drop [gate_drop_x $sw1] [gate_strap $sw1] $yb1

    # output
    set xout [sx $pin [lindex [$drains [dev $pin nf]] 0]]
    strap $pin [$drains [dev $pin nf]] [yin $pin]
    strap $nin [evens [dev $nin nf]] [yin $nin]
    drop $xout [yin $pin] $ysig
    drop [sx $nin 0] [yin $nin] $ysig
    set xout [expr {min($xout, [sx $nin 0])}]

    # band capacitors over the switches, b1 pair below the b0 one
    set xband0 [sx $sw0 1]
    set xband1 [sx $sw1 1]
    set size0 [cap_size $cb0]
    set size1a [cap_size $cb1a]
    set size1b [cap_size $cb1b]
    set top [expr {$yn - 0.3}]
    set y0 [expr {$top - [lindex $size0 1] / 2.0 - 0.2}]
    set y1a [expr {$y0 - [lindex $size0 1] / 2.0 - 1.54 - [lindex $size1a 1] / 2.0}]
    set y1b [expr {$y1a - [lindex $size1a 1] / 2.0 - 1.54 - [lindex $size1b 1] / 2.0}]
    # origin so that the via column at 0.31 um right of the capm meets the drain
    set x0c [expr {$xband0 - ([lindex $size0 0] / 2.0 - 0.73) - 0.31}]
    set x1a [expr {$xband1 - ([lindex $size1a 0] / 2.0 - 0.73) - 0.31}]
    set x1b [expr {$xband1 - ([lindex $size1b 0] / 2.0 - 0.73) - 0.31}]
    cap $cb0 [grid $x0c] [grid $y0]
    cap $cb1a [grid $x1a] [grid $y1a]
    cap $cb1b [grid $x1b] [grid $y1b]

    # bottom plates down to the switch drains; a plate via stays 0.6 um
    # below the switch's source pads, which sit 0.44 um to the side
    set ydrain0 [yin $sw0]
    set ydrain1 [yin $sw1]
    set yv0 [plate_via [grid $y0] [lindex $size0 1] [expr {[yrl $sw0] - 0.6}]]
    set yv1a [plate_via [grid $y1a] [lindex $size1a 1] [expr {[yrl $sw1] - 0.6}]]
    set yv1b [plate_via [grid $y1b] [lindex $size1b 1] [expr {[yrl $sw1] - 0.6}]]
    via2 $xband0 $yv0
    via2 $xband1 $yv1a
    via2 $xband1 $yv1b
    strap $sw0 [odds [dev $sw0 nf]] $ydrain0
    strap $sw1 [odds [dev $sw1 nf]] $ydrain1
    link $xband0 $ydrain0 $yv0
    link $xband1 $ydrain1 $yv1a
    link $xband1 $yv1a $yv1b

    # top plates: a metal4 bar down the left of the capm, then to metal2 on
    # the output track through an island kept 1.34 um off every capm
    set left0 [expr {$x0c - [lindex $size0 0] / 2.0 - 0.73}]
    set left1 [expr {min($x1a - [lindex $size1a 0] / 2.0, $x1b - [lindex $size1b 0] / 2.0) - 0.73}]
    set xbar [expr {$left0 + 0.5}]
    set ybot [expr {$y1b - [lindex $size1b 1] / 2.0 + 0.2}]
    vwire m4 $xbar $ybot [expr {$y0 + [lindex $size0 1] / 2.0 - 0.2}] 0.6
    hwire m4 $xbar [expr {$left1 + 0.8}] [grid $y1a] 0.6
    hwire m4 $xbar [expr {$left1 + 0.8}] [grid $y1b] 0.6
    set xisland [grid [expr {$left1 - 1.34 - 0.3}]]
    set yisland [grid $y1b]
    hwire m4 $xisland $xbar $yisland 0.6
    via3 $xisland $yisland
    set ycut [grid [expr {$yisland - 0.5}]]
    vwire m3 $xisland $ycut $yisland 0.5
    via2 $xisland $ycut
    via1 $xisland $ysig
    link $xisland $ycut $ysig

    set right [tcl::mathfunc::max [dev $psrc xright] [dev $sw1 xright]]
    return [list [grid $xin] [grid $xout] $right]
}

# Height of a plate via inside a capacitor at y of side l, kept below ymax.
proc plate_via {y l ymax} {
    set low [expr {$y - $l / 2.0 + 0.1}]
    set high [expr {min($y + $l / 2.0 - 0.1, $ymax)}]
    if {$high < $low} {error "no room for the plate via of the capacitor at y = $y"}
    return [grid $high]
}

proc cap_size {root} {
    upvar #0 ${root}_w w ${root}_l l
    set drawn [sky130::cap_check [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w $w l $l]]]
    return [list [dict get $drawn w] [dict get $drawn l]]
}

# BUFFER
# One et_tapbuf beside the riser at xr, mirrored by dir (-1 left, 1 right);
# its first inverter sits next to the riser and its sizes come from the
# variables under sizes. Returns the x of the output pin, of the far edge and
# of a point on the middle node's track.
proc buffer {prefix xr dir rows ysupply sizes} {
    global riser_gap ring_gap
    dict with rows {}
    set gside [expr {$dir < 0 ? "right" : "left"}]
    set near [expr {$xr + $dir * $riser_gap}]

    # Both inverters keep their gate sides in line across the N and P rows,
    # so the first column is as wide as its wider device.
    set column [expr {max([fet_width ${sizes}_m1], [fet_width ${sizes}_m2])}]
    foreach {first second model} {m1 m3 nfet_01v8 m2 m4 pfet_01v8} {
        set width1 [fet_width ${sizes}_$first]
        set width2 [fet_width ${sizes}_$second]
        if {$dir < 0} {
            set x1 [expr {$near - $width1}]
            set x2 [expr {$near - $column - $width2}]
        } else {
            set x1 $near
            set x2 [expr {$near + $column}]
        }
        if {$model eq "nfet_01v8"} {
            fet ${prefix}_$first ${sizes}_$first $model $x1 $ybn -1 $gside
            fet ${prefix}_$second ${sizes}_$second $model $x2 $ybn -1 $gside
        } else {
            fet ${prefix}_$first ${sizes}_$first $model $x1 $ybp 1 $gside
            fet ${prefix}_$second ${sizes}_$second $model $x2 $ybp 1 $gside
        }
    }
    set n1 ${prefix}_m1
    set p1 ${prefix}_m2
    set n2 ${prefix}_m3
    set p2 ${prefix}_m4

    # supplies
    foreach device [list $n1 $n2] {
        rail_jogs $device [evens [dev $device nf]] $ybn
    }
    # the P rings stay off the lower supply rail, so both ring sides jog up
    foreach device [list $p1 $p2] {
        rail_jogs $device [evens [dev $device nf]] $ysupply
        foreach x [list [ring_x $device left] [ring_x $device right]] {
            drop $x $ybp $ysupply
        }
    }

    # first inverter
    set xgate [gate_drop_x $n1]
    drop $xgate [gate_strap $n1] $ybin
    drop [gate_drop_x $p1] [gate_strap $p1] $ybin
    hwire m1 $xr $xgate $ybin 0.32
    set xmid [sx $n1 1]
    strap $n1 [odds [dev $n1 nf]] [yin $n1]
    strap $p1 [odds [dev $p1 nf]] [yin $p1]
    drop $xmid [yin $n1] $ybmid
    drop [sx $p1 1] [yin $p1] $ybmid

    # second inverter
    set xgate2 [gate_drop_x $n2]
    drop $xgate2 [gate_strap $n2] $ybmid
    drop [gate_drop_x $p2] [gate_strap $p2] $ybmid
    hwire m1 $xgate2 $xmid $ybmid 0.32
    strap $n2 [odds [dev $n2 nf]] [yin $n2]
    strap $p2 [odds [dev $p2 nf]] [yin $p2]
    set xout_n [sx $n2 1]
    set xout_p [sx $p2 1]
    drop $xout_n [yin $n2] $ybout
    drop $xout_p [yin $p2] $ybout

    # output up to the top edge
    set far [expr {$dir < 0 ? [dev $p2 xleft] : [dev $p2 xright]}]
    set far [expr {$dir < 0 ? min($far, [dev $n2 xleft]) : max($far, [dev $n2 xright])}]
    set xo [grid [expr {$far + $dir * 0.3}]]
    hwire m1 $xo $xout_n $ybout 0.32
    hwire m1 $xo $xout_p $ybout 0.32
    via1 $xo $ybout
    vwire m2 $xo $ybout $ytop 0.2

    # own well for the supply
    set xa [expr {min([dev $p1 xleft], [dev $p2 xleft]) + $ring_gap / 2.0 - 0.18}]
    set xb [expr {max([dev $p1 xright], [dev $p2 xright]) - $ring_gap / 2.0 + 0.18}]
    set finger [expr {max([dev $p1 finger], [dev $p2 finger])}]
    rect nwell $xa [expr {$ybp - $finger - 1.84}] $xb [expr {$ybp + 0.265}]
    return [list $xo $far [grid [expr {($xgate2 + $xmid) / 2.0}]]]
}

# A cell left from an earlier run would be drawn over, so refuse it.
proc fresh {name} {
    if {[file exists $name.mag]} {error "$name.mag is already in [pwd]: draw into an empty folder"}
    load $name
}

# ROWS
# Rail, track and row heights for a stage band with the P row on a rail at
# y = 0 and the N row under a rail at the top.
proc band_rows {proots nroots} {
    global track_pitch
    set ptop 0
    foreach root $proots {set ptop [expr {max($ptop, [fet_finger $root])}]}
    set ntop 0
    foreach root $nroots {set ntop [expr {max($ntop, [fet_finger $root])}]}
    set yp 0.55
    set t0 [grid [expr {$yp + $ptop + 0.83 + 0.435 + 0.2 + 0.46}]]
    # the signal track keeps an empty track either side, off the bias lines
    set rows [dict create yp $yp ypbias $t0 \
        ysig [grid [expr {$t0 + 2 * $track_pitch}]] \
        yb1 [grid [expr {$t0 + 4 * $track_pitch}]] \
        yb0 [grid [expr {$t0 + 5 * $track_pitch}]] \
        ynbias [grid [expr {$t0 + 6 * $track_pitch}]]]
    dict set rows yn [grid [expr {[dict get $rows ynbias] + 0.46 + $ntop + 1.26}]]
    dict set rows ptop $ptop
    return $rows
}

proc tracks {rows width names} {
    global track_w
    foreach {key name} $names {
        set y [dict get $rows $key]
        hwire m1 0 $width $y $track_w
        pin $name m1 0 [expr {$y - $track_w / 2}] 0.3 [expr {$y + $track_w / 2}]
    }
}

# STAGE WITH ITS BUFFERS
# The stage band with the tap buffer left and the loop buffer right of the
# output riser. stage is the prefix of the stage's size variables; tap and
# loop are each an instance prefix and a size prefix. Without buffers only
# the stage is drawn, on the same rows. Returns the rows and the x positions
# that the cell needs for its tracks and pins.
proc stage_and_buffers {stage tap loop {buffers 1}} {
    global rail_w riser_gap track_pitch
    lassign $tap tap_name tap_sizes
    lassign $loop loop_name loop_sizes
    foreach index {1 2 3 4 5 6 7 8 9 10 11 12} {set m$index ${stage}_m$index}
    foreach index {1 2 3 4 5 6} {set c$index ${stage}_c$index}

    set rows [band_rows [list $m1 $m2 $m7 $m8] [list $m3 $m4 $m5 $m6 $m9 $m10 $m11 $m12]]
    dict with rows {}
    set ybn [grid [expr {$yn - 0.25 + $rail_w - 0.25}]]
    set bn 0
    set bp 0
    foreach sizes [list $tap_sizes $loop_sizes] {
        foreach root [list ${sizes}_m1 ${sizes}_m3] {set bn [expr {max($bn, [fet_finger $root])}]}
        foreach root [list ${sizes}_m2 ${sizes}_m4] {set bp [expr {max($bp, [fet_finger $root])}]}
    }
    set ybin [grid [expr {$ybn + $bn + 1.26 + 0.46}]]
    set ybmid [grid [expr {$ybin + $track_pitch}]]
    set ybout [grid [expr {$ybin + 2 * $track_pitch}]]
    set ybp [grid [expr {$ybout + 0.46 + $bp + 1.35}]]
    set yloop [grid [expr {$ybp + 0.75}]]
    set ytap [grid [expr {$ybp + 1.65}]]
    set ytop [grid [expr {$ybp + 1.95}]]
    set rows [dict merge $rows [dict create ybn $ybn ybin $ybin ybmid $ybmid ybout $ybout ybp $ybp ytop $ytop \
        yloop $yloop ytap $ytap]]

    # stage
    set x0 0.3
    lassign [starved [list $m1 $m2 $m3 $m4 $m5 $m6 $c1 $c2 $c3] $x0 $rows] xin1 xout1 right1
    set gap 1.0   ;# room for the output riser between the N devices
    lassign [starved [list $m7 $m8 $m9 $m10 $m11 $m12 $c4 $c5 $c6] $right1 $rows $gap] xin2 xout2 right2
    set xr [grid [expr {[dev $m10 xright] + $gap / 2.0}]]
    if {!$buffers} {
        return [dict merge $rows [dict create xin1 $xin1 xout1 $xout1 xin2 $xin2 xout2 $xout2 \
            width [grid [expr {$right2 + 0.3}]]]]
    }

    # buffers
    lassign [buffer $tap_name $xr -1 $rows $ytap $tap_sizes] xtap tapfar xtapmid
    lassign [buffer $loop_name $xr 1 $rows $yloop $loop_sizes] xloop loopfar xloopmid
    via1 $xr $ysig
    via1 $xr $ybin
    vwire m2 $xr $ysig $ybin 0.2

    set width [grid [expr {max($right2, $loopfar + 0.7) + 0.3}]]
    return [dict merge $rows [dict create xin1 $xin1 xout1 $xout1 xin2 $xin2 xout2 $xout2 \
        xtap $xtap xloop $xloop xtapmid $xtapmid xloopmid $xloopmid width $width]]
}

# ET_SLICE
proc slice {} {
    global rail_w track_w
    fresh et_slice
    units microns

    set rows [stage_and_buffers stage {tap tap} {loop tap}]
    dict with rows {}

    # signal track: input, stage middle, output
    hwire m1 0 [expr {$xin1 + 0.16}] $ysig $track_w
    hwire m1 [expr {$xout1 - 0.16}] [expr {$xin2 + 0.16}] $ysig $track_w
    hwire m1 [expr {$xout2 - 0.16}] $width $ysig $track_w
    pin in m1 0 [expr {$ysig - $track_w / 2}] 0.3 [expr {$ysig + $track_w / 2}]
    pin out m1 [expr {$width - 0.3}] [expr {$ysig - $track_w / 2}] $width [expr {$ysig + $track_w / 2}]
    note mid m1 [expr {($xout1 + $xin2) / 2.0}] $ysig
    tracks $rows $width {ypbias pbias yb1 b1 yb0 b0 ynbias nbias}

    # rails and wells
    pin vdd_line m1 0 0 $width [expr {$yp + 0.25}]
    pin vss m1 0 [expr {$yn - 0.25}] $width [expr {$yn - 0.25 + $rail_w}]
    pin vdd_loop m1 0 [expr {$yloop - 0.3}] $width [expr {$yloop + 0.3}]
    pin vdd_tap m1 0 [expr {$ytap - 0.3}] $width [expr {$ytap + 0.3}]
    rect nwell 0 [expr {$yp - 0.265}] $width [expr {$yp + $ptop + 1.84}]
    pin tap m2 [expr {$xtap - 0.1}] [expr {$ytop - 0.4}] [expr {$xtap + 0.1}] $ytop
    pin lb m2 [expr {$xloop - 0.1}] [expr {$ytop - 0.4}] [expr {$xloop + 0.1}] $ytop

    puts "et_slice: [format %.2f $width] x [format %.2f $ytop] um"
    return $rows
}

# ET_REPCOPY
# The data replica's delay path. The load half-stage starts where the next
# slice's first inverter would, so the stage output track has the length it
# has in the line.
proc repcopy {} {
    global rail_w track_w
    fresh et_repcopy
    units microns

    set rows [stage_and_buffers rep_stage {rep_tap rep_tap} {rep_loop rep_loop}]
    dict with rows {}
    set pitch $width

    # load half-stage
    lassign [starved {rep_load_m1 rep_load_m2 rep_load_m3 rep_load_m4 rep_load_m5 rep_load_m6 \
        rep_load_c1 rep_load_c2 rep_load_c3} [expr {$pitch + 0.3}] $rows] xin3 xout3 right3

    # One supply: a metal2 strap at the right edge ties the stage rail to the
    # buffer rails, which are merged into one bar.
    set xstrap [grid [expr {$right3 + 0.5}]]
    set width [grid [expr {$xstrap + 0.5}]]

    # signal track: input, stage middle, stage output, load middle
    hwire m1 0 [expr {$xin1 + 0.16}] $ysig $track_w
    hwire m1 [expr {$xout1 - 0.16}] [expr {$xin2 + 0.16}] $ysig $track_w
    hwire m1 [expr {$xout2 - 0.16}] [expr {$xin3 + 0.16}] $ysig $track_w
    hwire m1 [expr {$xout3 - 0.16}] $width $ysig $track_w
    pin in m1 0 [expr {$ysig - $track_w / 2}] 0.3 [expr {$ysig + $track_w / 2}]
    pin stage m1 [expr {$pitch - 0.3}] [expr {$ysig - $track_w / 2}] $pitch [expr {$ysig + $track_w / 2}]
    pin load_mid m1 [expr {$width - 0.3}] [expr {$ysig - $track_w / 2}] $width [expr {$ysig + $track_w / 2}]
    note stage_mid m1 [expr {($xout1 + $xin2) / 2.0}] $ysig
    tracks $rows $width {ypbias pbias yb1 b1 yb0 b0 ynbias nbias}

    # rails and wells
    pin vdd m1 0 0 $width [expr {$yp + 0.25}]
    pin vss m1 0 [expr {$yn - 0.25}] $width [expr {$yn - 0.25 + $rail_w}]
    rect m1 0 [expr {$yloop - 0.3}] $width [expr {$ytap + 0.3}]
    via1 $xstrap [expr {($yp + 0.25) / 2.0}]
    via1 $xstrap $ytap
    vwire m2 $xstrap [expr {($yp + 0.25) / 2.0}] $ytap 0.32
    rect nwell 0 [expr {$yp - 0.265}] $width [expr {$yp + $ptop + 1.84}]
    pin out m2 [expr {$xtap - 0.1}] [expr {$ytop - 0.4}] [expr {$xtap + 0.1}] $ytop
    pin lb m2 [expr {$xloop - 0.1}] [expr {$ytop - 0.4}] [expr {$xloop + 0.1}] $ytop

    puts "et_repcopy: [format %.2f $width] x [format %.2f $ytop] um"
    return [dict merge $rows [dict create width $width]]
}

# ET_MONCOPY
proc moncopy {} {
    global rail_w track_w
    fresh et_moncopy
    units microns

    set rows [band_rows {mon_mdp_s mon_mdp mon_mdl_p} {mon_mdn mon_mdn_s mon_msw0 mon_msw1 mon_mdl_n}]
    dict with rows {}

    lassign [starved {mon_mdp_s mon_mdp mon_mdn mon_mdn_s mon_msw0 mon_msw1 mon_cb0 mon_cb1a mon_cb1b} \
        0.3 $rows] xin xout right

    # load inverter
    fet mon_mdl_p mon_mdl_p pfet_01v8 $right $yp -1 left
    fet mon_mdl_n mon_mdl_n nfet_01v8 $right $yn 1 left
    rail_jogs mon_mdl_p [evens [dev mon_mdl_p nf]] $yp
    rail_jogs mon_mdl_n [evens [dev mon_mdl_n nf]] $yn
    set xgate [gate_drop_x mon_mdl_p]
    drop $xgate [gate_strap mon_mdl_p] $ysig
    drop [gate_drop_x mon_mdl_n] [gate_strap mon_mdl_n] $ysig
    strap mon_mdl_p [odds [dev mon_mdl_p nf]] [yin mon_mdl_p]
    strap mon_mdl_n [odds [dev mon_mdl_n nf]] [yin mon_mdl_n]
    set xload [sx mon_mdl_p 1]
    drop $xload [yin mon_mdl_p] $ysig
    drop [sx mon_mdl_n 1] [yin mon_mdl_n] $ysig

    set width [grid [expr {max([dev mon_mdl_p xright], [dev mon_mdl_n xright]) + 0.3}]]
    set ytop [grid [expr {$yn - 0.25 + $rail_w}]]

    hwire m1 0 [expr {$xin + 0.16}] $ysig $track_w
    hwire m1 [expr {$xout - 0.16}] [expr {$xgate + 0.16}] $ysig $track_w
    hwire m1 [expr {$xload - 0.16}] $width $ysig $track_w
    pin any_n m1 0 [expr {$ysig - $track_w / 2}] 0.3 [expr {$ysig + $track_w / 2}]
    pin dly m1 [expr {$xgate - 0.7}] [expr {$ysig - $track_w / 2}] [expr {$xgate - 0.4}] [expr {$ysig + $track_w / 2}]
    pin dly_load m1 [expr {$width - 0.3}] [expr {$ysig - $track_w / 2}] $width [expr {$ysig + $track_w / 2}]
    tracks $rows $width {ypbias pbias yb1 b1 yb0 b0 ynbias nbias}

    pin vdd m1 0 0 $width [expr {$yp + 0.25}]
    pin vss m1 0 [expr {$yn - 0.25}] $width $ytop
    rect nwell 0 [expr {$yp - 0.265}] $width [expr {$yp + $ptop + 1.84}]

    puts "et_moncopy: [format %.2f $width] x [format %.2f $ytop] um"
    return [dict merge $rows [dict create width $width xgate $xgate]]
}

# ET_LAST_STAGE
# Stage 11 only loads stage 10: a slice's stage on the same rows without
# buffers, so line10 meets its input where it meets a slice's.
proc last_stage {} {
    global rail_w track_w
    fresh et_last_stage
    units microns

    set rows [stage_and_buffers stage {tap tap} {loop tap} 0]
    dict with rows {}

    hwire m1 0 [expr {$xin1 + 0.16}] $ysig $track_w
    hwire m1 [expr {$xout1 - 0.16}] [expr {$xin2 + 0.16}] $ysig $track_w
    hwire m1 [expr {$xout2 - 0.16}] $width $ysig $track_w
    pin in m1 0 [expr {$ysig - $track_w / 2}] 0.3 [expr {$ysig + $track_w / 2}]
    tracks $rows $width {ypbias pbias yb1 b1 yb0 b0 ynbias nbias}

    pin vdd_line m1 0 0 $width [expr {$yp + 0.25}]
    pin vss m1 0 [expr {$yn - 0.25}] $width [expr {$yn - 0.25 + $rail_w}]
    rect nwell 0 [expr {$yp - 0.265}] $width [expr {$yp + $ptop + 1.84}]
    return $rows
}

# ET_LINE
# Places a drawn cell with its origin at (x, 0) under the instance name name.
proc put {cell name x} {
    box [grid $x] 0 [grid $x] 0
    select cell [getcell $cell child 0 0]
    identify $name
    select clear
}

# Bias, band and ground tracks across a gap between two cells.
proc bridge {rows x1 x2} {
    global rail_w track_w
    dict with rows {}
    foreach y [list $ypbias $yb1 $yb0 $ynbias] {
        hwire m1 $x1 $x2 $y $track_w
    }
    rect m1 $x1 [expr {$yn - 0.25}] $x2 [expr {$yn - 0.25 + $rail_w}]
}

# The slices abut; the last stage, the replica copies and the monitor copy
# follow in the same row, each after a gap that cuts the signal track and
# the supply rails.
proc line {slice_rows last_rows rep_rows mon_rows} {
    global cell_gap rail_w track_w
    fresh et_line
    units microns
    dict with slice_rows {}
    set pitch $width

    # stages
    for {set k 0} {$k < 11} {incr k} {
        put et_slice slice$k [expr {$k * $pitch}]
    }
    put et_last_stage stage11 [expr {11 * $pitch}]
    set x [grid [expr {11 * $pitch + [dict get $last_rows width]}]]

    # replica and monitor copies
    set xrep {}
    for {set i 0} {$i < 4} {incr i} {
        bridge $slice_rows $x [expr {$x + $cell_gap}]
        if {$i > 0} {
            # the replica supply crosses too
            rect m1 $x 0 [expr {$x + $cell_gap}] [expr {$yp + 0.25}]
            rect m1 $x [expr {$yloop - 0.3}] [expr {$x + $cell_gap}] [expr {$ytap + 0.3}]
        }
        set x [grid [expr {$x + $cell_gap}]]
        put et_repcopy rep$i $x
        lappend xrep $x
        set x [grid [expr {$x + [dict get $rep_rows width]}]]
    }
    bridge $slice_rows $x [expr {$x + $cell_gap}]
    set xmon [grid [expr {$x + $cell_gap}]]
    put et_moncopy moncopy $xmon
    set width [grid [expr {$xmon + [dict get $mon_rows width]}]]

    # ports
    set low [expr {$ysig - $track_w / 2}]
    set high [expr {$ysig + $track_w / 2}]
    pin in m1 0 $low 0.3 $high
    foreach {key name} {yb0 b0 yb1 b1 ypbias pbias ynbias nbias} {
        set y [dict get $slice_rows $key]
        pin $name m1 0 [expr {$y - $track_w / 2}] 0.3 [expr {$y + $track_w / 2}]
    }
    for {set k 0} {$k < 11} {incr k} {
        set x [expr {$k * $pitch + $xtap}]
        pin tap$k m2 [expr {$x - 0.1}] [expr {$ytop - 0.4}] [expr {$x + 0.1}] $ytop
    }
    for {set k 0} {$k < 11} {incr k} {
        set x [expr {$k * $pitch + $xloop}]
        pin lb$k m2 [expr {$x - 0.1}] [expr {$ytop - 0.4}] [expr {$x + 0.1}] $ytop
    }
    foreach x $xrep i {0 1 2 3} {
        pin rep_in$i m1 $x $low [expr {$x + 0.3}] $high
    }
    foreach x $xrep i {0 1 2 3} {
        set x [expr {$x + [dict get $rep_rows xtap]}]
        pin data_out$i m2 [expr {$x - 0.1}] [expr {$ytop - 0.4}] [expr {$x + 0.1}] $ytop
    }
    pin mon_in m1 $xmon $low [expr {$xmon + 0.3}] $high
    set x [expr {$xmon + [dict get $mon_rows xgate]}]
    pin mon_out m1 [expr {$x - 0.7}] $low [expr {$x - 0.4}] $high
    pin vdd_line m1 0 0 0.3 [expr {$yp + 0.25}]
    pin vdd_tap m1 0 [expr {$ytap - 0.3}] 0.3 [expr {$ytap + 0.3}]
    pin vdd_loop m1 0 [expr {$yloop - 0.3}] 0.3 [expr {$yloop + 0.3}]
    set x [lindex $xrep 0]
    pin vdd_rep m1 $x 0 [expr {$x + 0.3}] [expr {$yp + 0.25}]
    pin vdd_mon m1 $xmon 0 [expr {$xmon + 0.3}] [expr {$yp + 0.25}]
    pin vss m1 0 [expr {$yn - 0.25}] 0.3 [expr {$yn - 0.25 + $rail_w}]

    # stage nets named as in the schematic, for the benches' probes
    for {set k 0} {$k < 11} {incr k} {
        set x0 [expr {$k * $pitch}]
        name_net line$k [expr {$x0 + $pitch}] $ysig
        name_net xstage${k}_mid [expr {$x0 + ($xout1 + $xin2) / 2.0}] $ysig
        name_net xtap${k}_mid [expr {$x0 + $xtapmid}] $ybmid
        name_net xloop${k}_mid [expr {$x0 + $xloopmid}] $ybmid
    }

    puts "et_line: [format %.2f $width] x [format %.2f $ytop] um"
}

# WRITE
set slice_rows [slice]
set mon_rows [moncopy]
set rep_rows [repcopy]
set last_rows [last_stage]
line $slice_rows $last_rows $rep_rows $mon_rows
load et_slice
cellname delete (UNNAMED)
writeall force
gds write et_slice.gds
load et_moncopy
gds write et_moncopy.gds
load et_repcopy
gds write et_repcopy.gds
load et_line
gds write et_line.gds
