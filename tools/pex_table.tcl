#!/usr/bin/env tclsh
# Per-net total capacitance (every capacitor touching the net, fF) of R+C netlists against the
# lumped extraction of the same cell: one Markdown table row per net.
#   usage: tclsh tools/pex_table.tcl CELL LUMPED.spice BEFORE_RC.spice NOW_RC.spice
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root kit spec.tcl]
source [file join $root kit parasitics.tcl]
lassign $argv cell lump before now
set l [pex::lumped $lump]
set nets [dict get $l nets]
set lt [dict get $l totals]
proc tot {f nets} {
    set r [pex::parse [pex::slurpf $f "R+C netlist"] $f]
    return [pex::totals [dict get $r caps] [lindex [pex::node_nets $r $nets] 0]]
}
set bt [tot $before $nets]; set nt [tot $now $nets]
foreach net [lsort [dict keys $lt]] {
    set L [dict get $lt $net]
    set B [expr {[dict exists $bt $net] ? [dict get $bt $net] : 0.0}]
    set N [expr {[dict exists $nt $net] ? [dict get $nt $net] : 0.0}]
    puts [format "| %s | %s | %.3f | %.3f (%+.0f %%) | %.3f (%+.1f %%) |" $cell $net $L $B [expr {100*($B-$L)/$L}] $N [expr {100*($N-$L)/$L}]]
}
