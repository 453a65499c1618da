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
# /usr/bin/time (the shell's `time` keyword would satisfy command -v): the characterizer's CPU time
if [ ! -x /usr/bin/time ] && command -v apt-get >/dev/null; then
    echo "setup: /usr/bin/time missing, installing Debian package time" >&2
    (apt-get update -qq && apt-get install -y -qq time) >&2 || true
fi
if [ ! -x /usr/bin/time ]; then echo "setup: /usr/bin/time not found" >&2; missing=1; fi
[ $missing = 0 ] || exit 1

# Versions. The ones the project names are written once, in README.md's "Tools used" text, and read
# from there: README_WORDS is what stands before the number there (none: README names no version).
# A tool whose version differs from the README's gets one line on stderr saying which one is used.
readme=$(awk '/^## Tools used/ { f = 1; next } /^## / { f = 0 } f' "$root/README.md" | tr '\n' ' ')
version_line() { # tool: the line its version is read from (kept in build/versions.txt)
    case $1 in
        magic)    magic -dnull -noconsole --version 2>/dev/null | head -1 ;;
        netgen)   echo quit | netgen -batch 2>/dev/null | grep -m1 -o 'Netgen [0-9.]*' ;;
        ngspice)  ngspice -v 2>/dev/null | grep -m1 -o 'ngspice-[0-9]*' ;;
        xschem)   xschem -v 2>/dev/null | grep -m1 -o 'XSCHEM V[0-9.]*' ;;
        klayout)  klayout -b -v 2>/dev/null | head -1 ;;
        iverilog) iverilog -V 2>/dev/null | head -1 ;;
        openroad) openroad -version 2>/dev/null | head -1 ;;
        sta)      sta -version 2>/dev/null | head -1 ;;
        gnuplot)  gnuplot --version 2>/dev/null | head -1 ;;
    esac
}
#        tool      README_WORDS
tools=( "magic    magic "
        "netgen   netgen "
        "ngspice  ngspice-"
        "xschem   xschem "
        "klayout  KLayout "
        "iverilog Icarus Verilog "
        "openroad OpenROAD "
        "sta      "
        "gnuplot  " )
num='[0-9]([0-9A-Za-z.]*[0-9A-Za-z])?'   # a version: 8.3.629, 45, 0.30.8, 26Q2 (not a full stop after it)
for row in "${tools[@]}"; do
    tool=${row%% *}; words=${row#"$tool"}; words=${words#"${words%%[! ]*}"}
    line=$(version_line "$tool")
    echo "$tool $line"
    [ -n "$words" ] || continue
    named=""; found=""
    [[ $readme =~ $words($num) ]] && named=${BASH_REMATCH[1]}
    [[ $line =~ ($num) ]] && found=${BASH_REMATCH[1]}
    if [ -z "$named" ]; then
        echo "setup: README.md names no version of $tool (looked for '$words<version>' under Tools used)" >&2
    elif [ "$found" != "$named" ]; then
        echo "setup: README names $words$named; using ${found:-an unknown version} at $(command -v "$tool")" >&2
    fi
done
echo "pdk $PDK_ROOT/$PDK"
echo "flow $FLOW_HOME"
