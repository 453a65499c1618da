# The environment every part of the kit runs in, checked before anything runs. Sourced by
# kit/zvqa.tcl (and so by zvqa and every script that sources it); run as `tclsh kit/env.tcl` by
# tools/setup.sh (silent, exit 0 when all is well). Other scripts may source it the same way.
# - The process kit comes from the environment: PDK_ROOT (the folder that holds it; no default)
#   and PDK (its name; sky130A when unset). This library is built for sky130A only.
# - HOME: Magic and xschem crash (segmentation fault) when HOME is unset; xschem with HOME naming a
#   missing folder exits 1 and writes no netlist. xschem makes $HOME/.xschem on its first run;
#   the kit makes it beforehand, so that the parallel first runs of a fresh HOME do not race for it.
# Anything wrong: ONE line "ERROR ..." on stdout naming what and where, and exit status 2.
# Sets ::PDK_ROOT and ::PDK.
namespace eval zvenv {
    variable kit sky130A    ;# the one process kit this library is built for
    # the kit's files the QA kit reads (relative to $PDK_ROOT/$PDK)
    variable files {
        libs.tech/magic/sky130A.magicrc
        libs.tech/combined/sky130.lib.spice
        libs.tech/netgen/sky130A_setup.tcl
        libs.tech/klayout/drc/sky130A_mr.drc
        libs.tech/xschem/xschemrc
    }
}
proc zvenv::fail {msg} { puts "ERROR $msg"; flush stdout; exit 2 }
proc zvenv::check {} {
    variable kit
    variable files
    global env
    set root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}]
    set pdk [expr {[info exists env(PDK)] && $env(PDK) ne "" ? $env(PDK) : $kit}]
    if {$root eq ""} {
        fail "PDK_ROOT is not set: it must name the folder that holds the process kit $pdk (PDK=$pdk)[expr {$pdk eq $kit ? {} : "; this library is built for $kit"}]"
    }
    set where "(PDK_ROOT=$root, PDK=$pdk)"
    if {![file isdirectory $root]} {
        fail "PDK_ROOT $root: no such folder $where; it must name the folder that holds the process kit $kit"
    }
    set dir [file join $root $pdk]
    if {![file isdirectory $dir]} {
        set why [expr {$pdk eq $kit ? "" : "; this library is built for $kit"}]
        if {[file isdirectory [file join $root libs.tech]]} {
            append why "; PDK_ROOT names a kit itself: it must name the folder that holds it"
        }
        fail "PDK $pdk: no process kit at $dir $where$why"
    }
    if {$pdk ne $kit} {
        fail "PDK $pdk: the kit at $dir is not $kit $where; this library is built for $kit only (unset PDK or set PDK=$kit)"
    }
    foreach f $files {
        if {![file exists [file join $dir $f]]} {
            fail "PDK $pdk: no process kit at $dir: [file join $dir $f] missing $where"
        }
    }
    if {![info exists env(HOME)] || $env(HOME) eq ""} {
        fail "HOME is not set: Magic and xschem need a home folder (both crash without one)"
    }
    if {![file isdirectory $env(HOME)]} {
        fail "HOME $env(HOME): no such folder; xschem needs a home folder (it exits 1 without a netlist)"
    }
    if {[catch {file mkdir [file join $env(HOME) .xschem]} e]} {
        fail "HOME $env(HOME): cannot make [file join $env(HOME) .xschem] ($e); xschem keeps its settings there"
    }
    set ::PDK_ROOT $root
    set ::PDK $pdk
}
zvenv::check
