#!/bin/bash
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/layout
python=${PYTHON:-python3}

fail() { echo "layout: $*"; exit 1; }

[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
magicrc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
setup=$PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl
for tool in magic netgen "$python"; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done
for file in "$magicrc" "$setup" "$root/build/xschem/et_stage.spice" "$root/build/xschem/et_tapbuf.spice"; do
    [ -f "$file" ] || fail "$file not found"
done

rm -rf "$out"
mkdir -p "$out"
cd "$out" || fail "cannot enter $out"

# DRAW
magic -dnull -noconsole -rcfile "$magicrc" "$root/layout/et_line.tcl" < /dev/null > draw.log 2>&1
if grep -q "^Error" draw.log || [ ! -f et_slice.gds ] || [ ! -f et_moncopy.gds ] || [ ! -f et_repcopy.gds ]; then
    cat draw.log
    fail "drawing failed"
fi
grep "^cap \|^et_" draw.log

# DRC AND EXTRACTION
magic -dnull -noconsole -rcfile "$magicrc" "$root/layout/check.tcl" < /dev/null > check.log 2>&1 \
    || { tail -20 check.log; fail "Magic check failed"; }
grep "^DRC " check.log

# LVS
# netgen reads the schematic through .include lines, so the cell files
# need not name the build folder
printf '.include %s\n' "$root/build/xschem/et_stage.spice" "$root/build/xschem/et_tapbuf.spice" \
    "$root/cells/et_slice.spice" > et_slice.schematic.spice
printf '.include %s\n' "$root/cells/et_moncopy.spice" > et_moncopy.schematic.spice
printf '.include %s\n' "$root/cells/et_repcopy.spice" > et_repcopy.schematic.spice
status=0
for cell in et_slice et_moncopy et_repcopy; do
    [ -f $cell.lvs.spice ] && [ -f $cell.ext.spice ] || fail "no extracted netlist for $cell"
    netgen -batch lvs "$cell.lvs.spice $cell" "$cell.schematic.spice $cell" "$setup" $cell.lvs.rpt \
        > $cell.netgen.log 2>&1
    if grep -q "^Final result: Circuits match uniquely" $cell.lvs.rpt && ! grep -q "Property errors were found" $cell.lvs.rpt; then
        echo "LVS $cell: match"
    elif [ -f $cell.lvs.rpt ]; then
        echo "LVS $cell: mismatch (see build/layout/$cell.lvs.rpt)"
        grep -A2 " vs\. " $cell.lvs.rpt | grep -v "^--" | sed 's/^/    /'
        status=1
    else
        fail "netgen wrote no report for $cell"
    fi
done

# VERDICT
while read -r cell count; do
    [ "$count" = "0" ] || { echo "DRC $cell: $count errors (see build/layout/drc.rpt)"; status=1; }
done < <(grep -v "^ " drc.rpt)
[ "$(grep -vc '^ ' drc.rpt)" = "3" ] || fail "drc.rpt is incomplete"

"$python" "$root/layout/wiring_cap.py" et_slice.ext.spice in out mid tap lb
"$python" "$root/layout/wiring_cap.py" et_moncopy.ext.spice any_n dly dly_load
"$python" "$root/layout/wiring_cap.py" et_repcopy.ext.spice in stage_mid stage out lb load_mid
exit $status
