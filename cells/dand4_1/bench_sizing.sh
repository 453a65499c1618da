#!/bin/sh
# Sizing bench for the zv7t domino AND4 (schematic, then the R+C-extracted cell if zvqa check ran).
# Decks and logs go to build/bench_dand4/ (git-ignored).
here=$(cd "$(dirname "$0")" && pwd)
out=$here/../../build/bench_dand4
mkdir -p "$out" && cd "$out" || exit 1
: "${PDK_ROOT:?PDK_ROOT is not set (the sky130A kit lies under it)}"
# .spiceinit: the PDK's spinit and one ngspice thread (benches may run side by side)
{ cat "$PDK_ROOT/sky130A/libs.tech/ngspice/spinit" && printf '\nset num_threads=1\n'; } > .spiceinit
for c in "tt 27 1.80" "tt 125 1.80" "ss 100 1.60" "fs 125 1.60" "ff -40 1.95"; do
    set -- $c
    sed -e "s|@PDK_ROOT@|$PDK_ROOT|g" -e "s/@CORNER@/$1/g" -e "s/@TEMP@/$2/g" -e "s/@VDD@/$3/g" \
        "$here/bench_sizing.spice" > "tr_$1_$2.spice"
    ngspice "tr_$1_$2.spice" < /dev/null > "tr_$1_$2.log" 2>&1
    grep -E "^RESULT|^(clk_x|d_x|a_x|pre_x|ileak_hold|trip) |^OP" "tr_$1_$2.log"
done
net=$(ls "$here"/../../build/qa/*/cells/dand4_1/qa/zv7t__dand4_1.rc.spice 2>/dev/null | head -1)
[ -n "$net" ] || { echo "no extracted netlist: run ./zvqa check cells/dand4_1"; exit 0; }
for c in "tt 27 1.80" "tt 125 1.80" "ss 100 1.60" "ff -40 1.95"; do
    set -- $c
    sed -e "s|@PDK_ROOT@|$PDK_ROOT|g" -e "s|@NET@|$net|" -e "s/@CORNER@/$1/g" -e "s/@TEMP@/$2/g" \
        -e "s/@VDD@/$3/g" "$here/bench_extracted.spice" > "ext_$1_$2.spice"
    ngspice "ext_$1_$2.spice" < /dev/null > "ext_$1_$2.log" 2>&1
    grep -E "^EXT|^(clk_x|d_x|a_x|clk_xfall|dyn_hold_end|x_hold_end) " "ext_$1_$2.log"
done
