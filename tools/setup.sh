#!/bin/bash
# Set-up for a fresh machine: check (and where possible install) what the kit uses; print versions
# (stdout; make writes them to build/versions.txt). Problems go to stderr.
# The EDA tools come with the machine image; Debian packages fill gaps.
# The environment names the process kit (PDK_ROOT, PDK; checked by kit/env.tcl, sky130A only) and
# OpenROAD-flow-scripts' flow folder (FLOW_HOME: the block's extraction rules). No defaults.
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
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
# the kit is Tcl: tclsh first, then the process kit and HOME (one ERROR line and stop when wrong)
need tclsh tcl
[ $missing = 0 ] || exit 1
tclsh "$root/kit/env.tcl" >&2 || exit 2
PDK=${PDK:-sky130A}
if [ -z "${FLOW_HOME:-}" ]; then
    echo "ERROR FLOW_HOME is not set: it must name OpenROAD-flow-scripts' flow folder (the block reads its platforms/sky130hd/rcx_patterns.rules)" >&2
    exit 2
fi
if [ ! -e "$FLOW_HOME/platforms/sky130hd/rcx_patterns.rules" ]; then
    echo "ERROR FLOW_HOME $FLOW_HOME: no $FLOW_HOME/platforms/sky130hd/rcx_patterns.rules (the block's extraction rules); FLOW_HOME must name OpenROAD-flow-scripts' flow folder" >&2
    exit 2
fi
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
echo "flow $FLOW_HOME"
