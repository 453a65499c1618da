#!/bin/bash
# CPU time of the characterizer: every cell at every corner, JOBS at a time (one core each), each
# target timed as a whole process (tclsh, iverilog, ngspice: user + system).
#   usage: tools/char_cpu.sh ROOT OUTDIR JOBS "CELL..." "CORNER..."
# ROOT: a checkout whose build/qa holds the checked cells; writes OUTDIR/<corner>/zv7t__<cell>.frag,
# OUTDIR/cpu.tsv (cell corner user+sys seconds exit-status) and OUTDIR/lib/zv7t__<corner>.lib.
set -u
root=$(cd "$1" && pwd); out=$(mkdir -p "$2" && cd "$2" && pwd); jobs=$3; cells=$4; corners=$5
: > "$out/cpu.tsv"
export OUT=$out ROOT=$root
for k in $corners; do for c in $cells; do echo "$c $k"; done; done |
  xargs -P "$jobs" -L 1 sh -c 'mkdir -p "$OUT/$2"
    /usr/bin/time -f "%U %S" -o "$OUT/$2/zv7t__$1.time" tclsh "$ROOT/kit/char/char.tcl" "$1" "$2" "$OUT/$2/zv7t__$1.frag" 2> "$OUT/$2/zv7t__$1.err"; rc=$?
    echo "$1 $2 $(tail -1 "$OUT/$2/zv7t__$1.time" | awk "{printf \"%.2f\", \$1+\$2}") $rc" >> "$OUT/cpu.tsv"' _
mkdir -p "$out/lib"
for k in $corners; do
  tclsh "$root/kit/char/liberty.tcl" "$k" "$out/lib/zv7t__$k.lib" $(for c in $cells; do echo "$out/$k/zv7t__$c.frag"; done)
done
awk '{s+=$3} END {printf "total %.1f s CPU over %d targets\n", s, NR}' "$out/cpu.tsv"
