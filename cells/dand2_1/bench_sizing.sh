#!/bin/sh
# Sizing bench for the zv7t domino AND2: fills the corner into bench_sizing.spice and runs ngspice.
# Decks and logs go to build/bench_dand2/ (git-ignored).
here=$(cd "$(dirname "$0")" && pwd)
out=$here/../../build/bench_dand2
mkdir -p "$out" && cd "$out" || exit 1
: "${PDK_ROOT:?PDK_ROOT is not set (the sky130A kit lies under it)}"
# .spiceinit: the PDK's spinit and one ngspice thread (benches may run side by side)
{ cat "$PDK_ROOT/sky130A/libs.tech/ngspice/spinit" && printf '\nset num_threads=1\n'; } > .spiceinit
for c in "tt 27 1.80" "tt 125 1.80" "ss 100 1.60" "ff -40 1.95"; do
    set -- $c
    sed -e "s|@PDK_ROOT@|$PDK_ROOT|g" -e "s/@CORNER@/$1/g" -e "s/@TEMP@/$2/g" -e "s/@VDD@/$3/g" \
        "$here/bench_sizing.spice" > "tr_$1_$2.spice"
    ngspice "tr_$1_$2.spice" < /dev/null > "tr_$1_$2.log" 2>&1
    grep -E "^RESULT|^(clkx|ax|prex|ileak)[0-9]|^OP|^instances|^  " "tr_$1_$2.log"
done
# the same cells R+C-extracted (zvqa check must have run): delays and a 1 us keeper hold
for cell in dand2_1 dand2lvk_1; do
    net=$(ls "$here"/../../build/qa/*/cells/$cell/qa/zv7t__$cell.rc.spice 2>/dev/null | head -1)
    [ -n "$net" ] || { echo "no extracted netlist for $cell: run ./zvqa check cells/$cell"; continue; }
    for c in "tt 27 1.80" "tt 125 1.80" "ss 100 1.60" "ff -40 1.95"; do
        set -- $c
        sed -e "s|@PDK_ROOT@|$PDK_ROOT|g" -e "s|@NET@|$net|" -e "s/@CELL@/zv7t__$cell/g" \
            -e "s/@CORNER@/$1/g" -e "s/@TEMP@/$2/g" -e "s/@VDD@/$3/g" \
            "$here/bench_extracted.spice" > "ext_${cell}_$1_$2.spice"
        ngspice "ext_${cell}_$1_$2.spice" < /dev/null > "ext_${cell}_$1_$2.log" 2>&1
        grep -E "^EXT|^(clk_x|b_x|a_x|clk_xfall|dyn_min_eval|dyn_hold_end|x_hold_end) " "ext_${cell}_$1_$2.log"
    done
done
