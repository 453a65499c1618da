#!/bin/bash
# Set-up for a fresh machine: check (and where possible install) what the kit uses; print versions.
# The EDA tools come with the machine image (chip kind); Debian packages fill gaps.
set -u
PDK_ROOT=${PDK_ROOT:-/opt/pdk}; PDK=${PDK:-sky130A}
missing=0
need() { # command debian-package
    if ! command -v "$1" >/dev/null 2>&1; then
        if [ -n "${2:-}" ] && command -v apt-get >/dev/null; then
            echo "setup: $1 missing, installing Debian package $2" >&2
            (apt-get update -qq && apt-get install -y -qq "$2") >&2 || true
        fi
    fi
    if ! command -v "$1" >/dev/null 2>&1; then echo "setup: $1 not found on PATH" >&2; missing=1; fi
}
need tclsh tcl
need magic magic
need netgen netgen-lvs
need ngspice ngspice
need xschem xschem
need klayout klayout
need iverilog iverilog
need vvp iverilog
need openroad ""
need sta ""
need gnuplot gnuplot-nox
for f in "$PDK_ROOT/$PDK/libs.tech/magic/sky130A.magicrc" \
         "$PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice" \
         "$PDK_ROOT/$PDK/libs.tech/netgen/sky130A_setup.tcl" \
         "$PDK_ROOT/$PDK/libs.tech/klayout/drc/sky130A_mr.drc" \
         "$PDK_ROOT/$PDK/libs.tech/xschem/xschemrc"; do
    [ -e "$f" ] || { echo "setup: $f missing (PDK_ROOT=$PDK_ROOT PDK=$PDK)" >&2; missing=1; }
done
[ $missing = 0 ] || exit 1
echo "magic $(magic -dnull -noconsole --version 2>/dev/null | head -1)"
echo "netgen $(echo quit | netgen -batch 2>/dev/null | grep -m1 -o 'Netgen [0-9.]*')"
echo "ngspice $(ngspice -v 2>/dev/null | grep -m1 -o 'ngspice-[0-9]*')"
echo "xschem $(xschem -v 2>/dev/null | grep -m1 -o 'XSCHEM V[0-9.]*')"
echo "klayout $(klayout -b -v 2>/dev/null)"
echo "iverilog $(iverilog -V 2>/dev/null | head -1)"
echo "openroad $(openroad -version 2>/dev/null | head -1)"
echo "gnuplot $(gnuplot --version 2>/dev/null)"
echo "pdk $PDK_ROOT/$PDK"
