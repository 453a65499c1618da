#!/usr/bin/env tclsh
# Compare two Liberty cell groups (fragments of kit/char/char.tcl) number by number.
#   usage: tclsh kit/char/compare_frag.tcl OLD NEW [REL] [PS] [FF]
# The text must agree apart from the numbers; a number passes when it lies within REL (default
# 0.01) of the old one, or within PS ps of it for a time (delays, transitions, constraints, pulse
# widths; default 1) or FF fF for a capacitance (default 0.01). Index and other fixed numbers
# (area, limits) must be equal. Prints the largest relative and absolute difference of each kind
# (time: delays and transitions; constraint: setup, hold, pulse widths; cap; power: energies and
# leakage) and every number that fails; exits 1 on a failure or a structural difference.
proc kind_of {ctx attr} {
    if {[regexp {^index_} $attr]} { return fixed }
    if {[regexp {^(cell_rise|cell_fall|rise_transition|fall_transition)$} $ctx]} { return time }
    if {[regexp {^(rise_constraint|fall_constraint)$} $ctx] || [string match min_pulse_width_* $attr]} { return constraint }
    if {[regexp {capacitance$} $attr] && $ctx ne "" && ![string match max_* $attr]} { return cap }
    if {[regexp {^(rise_power|fall_power)$} $ctx] || [regexp {leakage} $ctx$attr]} { return power }
    return fixed
}
proc numbers {line} { regexp -all -inline {[-+]?(?:\d+\.\d*|\.\d+|\d+)(?:[eE][-+]?\d+)?} $line }

lassign $argv old new rel ps ff
if {$new eq ""} { puts stderr "usage: tclsh kit/char/compare_frag.tcl OLD NEW \[REL\] \[PS\] \[FF\]"; exit 2 }
if {$rel eq ""} { set rel 0.01 }
if {$ps eq ""} { set ps 1 }
if {$ff eq ""} { set ff 0.01 }
# absolute allowances in the Liberty units (ns, pF)
set abs [dict create time [expr {$ps * 1e-3}] constraint [expr {$ps * 1e-3}] cap [expr {$ff * 1e-3}] power 0.0 fixed 0.0]
foreach v {old new} { set f [open [set $v]]; set $v [split [read $f] \n]; close $f }
if {[llength $old] != [llength $new]} { puts "FAIL line count [llength $old] against [llength $new]"; exit 1 }
set worst [dict create]; set bad 0; set ctx ""; set attr ""; set cell ""
foreach a $old b $new n [lsearch -all $old *] {
    set pat {[-+]?(?:\d+\.\d*|\.\d+|\d+)(?:[eE][-+]?\d+)?}
    if {[regsub -all $pat $a # ] ne [regsub -all $pat $b #]} { puts "FAIL line [expr {$n + 1}]: '$a' against '$b'"; exit 1 }
    if {[regexp {^\s*(\w+)\s*\((.*)\)\s*\{\s*$} $a -> g arg]} { set ctx $g; if {$g eq "pin"} { set cell [string trim $arg \"] } }
    if {[regexp {^\s*(\w+)\s*[:(]} $a -> attr]} {}
    if {[regexp {^\s*"} $a]} { set attr values }
    set k [kind_of $ctx $attr]
    foreach x [numbers $a] y [numbers $b] {
        set d [expr {abs($y - $x)}]
        set r [expr {$x == 0 ? ($d == 0 ? 0.0 : 1e9) : $d / abs($x)}]
        if {![dict exists $worst $k]} { dict set worst $k {0 0 "" 0 ""} }
        lassign [dict get $worst $k] wr wa wra wab
        if {$r > $wr} { set wr $r; set wra "line [expr {$n + 1}] $x -> $y" }
        if {$d > $wa} { set wa $d; set wab "line [expr {$n + 1}] $x -> $y" }
        dict set worst $k [list $wr $wa $wra $wab]
        set ok [expr {$k eq "fixed" ? $d == 0 : ($r <= $rel || $d <= [dict get $abs $k])}]
        if {!$ok} { incr bad; puts "FAIL line [expr {$n + 1}] ($k, $ctx $attr, pin $cell): $x -> $y" }
    }
}
dict for {k w} $worst {
    lassign $w wr wa wra wab
    puts [format "%-10s largest relative %.3g %% (%s), largest absolute %.3g (%s)" $k [expr {100 * $wr}] $wra $wa $wab]
}
puts [expr {$bad ? "FAIL $bad numbers" : "PASS"}]
exit [expr {$bad ? 1 : 0}]
