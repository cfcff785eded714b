#!/bin/bash
set -uo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/layout
python=${PYTHON:-python3}

fail() { echo "layout: $*"; exit 1; }

[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
magicrc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
for tool in magic "$python"; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done
for file in "$magicrc" "$root/build/xschem/et_stage.spice" "$root/build/xschem/et_tapbuf.spice"; do
    [ -f "$file" ] || fail "$file not found"
done

rm -rf "$out"
mkdir -p "$out"
cd "$out" || fail "cannot enter $out"

# DRAW
magic -dnull -noconsole -rcfile "$magicrc" "$root/layout/et_line.tcl" < /dev/null > draw.log 2>&1
if grep -q "^Error" draw.log || [ ! -f et_line.gds ] || [ ! -f et_slice.gds ] || [ ! -f et_moncopy.gds ] \
    || [ ! -f et_repcopy.gds ]; then
    cat draw.log
    fail "drawing failed"
fi
grep "^cap \|^et_" draw.log

# EXTRACTION FOR THE BENCHES AND THE RATIO BENCH
magic -dnull -noconsole -rcfile "$magicrc" "$root/layout/check.tcl" < /dev/null > check.log 2>&1 \
    || { tail -20 check.log; fail "Magic extraction failed"; }
for cell in et_slice et_moncopy et_repcopy et_line; do
    [ -f $cell.ext.spice ] || [ -f $cell.merged.spice ] || fail "no extracted netlist for $cell"
done

# Per-finger junctions and the kit's mult on every merged device
"$python" "$root/layout/merged.py" et_line.merged.spice et_line.ext.spice || fail "merged netlist of et_line"

"$python" "$root/layout/wiring_cap.py" et_slice.ext.spice in out mid tap lb
"$python" "$root/layout/wiring_cap.py" et_moncopy.ext.spice any_n dly dly_load
"$python" "$root/layout/wiring_cap.py" et_repcopy.ext.spice in stage_mid stage out lb load_mid
