proc run {} {
    foreach cell {et_slice et_moncopy et_repcopy} {
        load $cell
        extract all

        # capacitance only, flat, for simulation
        ext2spice lvs
        ext2spice cthresh 0
        ext2spice hierarchy off
        ext2spice subcircuit top on
        ext2spice -o $cell.ext.spice
    }

    # The whole block for the benches. Parallel fingers are merged into one
    # device with m, which keeps every finger's size for the models' bins and
    # cuts the simulation time to about a third.
    load et_line
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice merge conservative
    ext2spice -o et_line.merged.spice
}

if {[catch run message]} {
    puts "check.tcl: $message"
    exit 1
}
exit 0
