proc run {} {
    set report [open drc.rpt w]
    foreach cell {et_slice et_moncopy et_repcopy} {
        load $cell
        select top cell
        drc style drc(full)
        drc check
        drc catchup
        set count [drc list count total]
        puts $report "$cell $count"
        foreach {why boxes} [drc listall why] {
            puts $report "  [llength $boxes] x $why"
        }
        puts "DRC $cell: $count errors"
    }
    close $report

    foreach cell {et_slice et_moncopy et_repcopy} {
        load $cell
        extract all

        # without parasitics for netgen
        ext2spice lvs
        ext2spice -o $cell.lvs.spice

        # capacitance only, flat, for simulation
        ext2spice lvs
        ext2spice cthresh 0
        ext2spice hierarchy off
        ext2spice subcircuit top on
        ext2spice -o $cell.ext.spice
    }
}

if {[catch run message]} {
    puts "check.tcl: $message"
    exit 1
}
exit 0
