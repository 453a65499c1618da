#!/bin/bash
# Regenerate the .mag of the named cells from cells/<name>/layout.tcl into cells/<name>/
# (what `make update-layouts` does for every cell). usage: tools/gen_cell.sh NAME...
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
: "${PDK_ROOT:?PDK_ROOT is not set (the sky130A kit lies under it)}"
for c in "$@"; do
    d="$root/build/gen_one/$c"
    rm -rf "$d"; mkdir -p "$d"
    printf 'set ::argv_root %s\nset ::argv_cells {%s}\nsource %s/kit/gen_layouts.tcl\n' "$root" "$c" "$root" > "$d/gen.tcl"
    (cd "$d" && magic -dnull -noconsole -rcfile "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" gen.tcl > gen.log 2>&1) || { cat "$d/gen.log"; exit 1; }
    cp "$d/zv7t__$c.mag" "$root/cells/$c/"
    echo "cells/$c/zv7t__$c.mag regenerated"
done
