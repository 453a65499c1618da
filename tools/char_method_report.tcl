#!/usr/bin/env tclsh
# reports/char_method.md: the characterizer's method against the earlier one on the same netlists.
#   usage: tclsh tools/char_method_report.tcl OUT.md BEFORE_DIR REF_DIR NEW_DIR "CORNER..." NOTE
# BEFORE_DIR: tools/char_cpu.sh's folder of the earlier method as it was (its CPU time);
# REF_DIR: the earlier method with the transient options of the new one (its Liberty: the
# reference); NEW_DIR: the new method. Each holds cpu.tsv and lib/zv7t__<corner>.lib.
# NOTE: the runs (commits, machine, date), written under the title.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root kit char lib_compare.tcl]
lassign $argv out before ref new corners note

proc cpu_of {dir} {
    set d [dict create]
    set h [open [file join $dir cpu.tsv]]; set t [read $h]; close $h
    foreach l [split $t "\n"] {
        if {[llength $l] < 4} continue
        lassign $l c k s rc
        if {$rc != 0} { error "$dir/cpu.tsv: $c $k exited $rc" }
        dict set d $c $k $s
    }
    return $d
}
set cb [cpu_of $before]; set cn [cpu_of $new]; set cr [cpu_of $ref]
# the kind of each cell, from the specification's group
set kind [dict create]
foreach r [spec::of cell] { dict set kind [dict get $r id] [dict get $r group] }

set s "# The characterization method against the earlier one\n\n$note\n\n"
append s "## CPU time (s, user + system of each cell's characterization at each corner)\n\n"
append s "| kind | cells | before: all corners | now: all corners | ratio | before: worst cell-corner | now: worst cell-corner |\n|---|---|---|---|---|---|---|\n"
set tb 0.0; set tn 0.0; set tr 0.0
foreach g {physical static power domino retention} {
    set cells [lsort [lmap c [dict keys $cn] {if {[dict get $kind $c] ne $g} continue; set c}]]
    if {![llength $cells]} continue
    set sb 0.0; set sn 0.0; set wb {0 -}; set wn {0 -}
    foreach c $cells {
        foreach k $corners {
            set b [dict get $cb $c $k]; set n [dict get $cn $c $k]
            set sb [expr {$sb + $b}]; set sn [expr {$sn + $n}]
            set tr [expr {$tr + [dict get $cr $c $k]}]
            if {$b > [lindex $wb 0]} { set wb [list $b "$c $k"] }
            if {$n > [lindex $wn 0]} { set wn [list $n "$c $k"] }
        }
    }
    set tb [expr {$tb + $sb}]; set tn [expr {$tn + $sn}]
    append s [format "| %s | %d | %.1f | %.1f | %.3f | %.1f (%s) | %.1f (%s) |\n" $g [llength $cells] $sb $sn [expr {$sb > 0 ? $sn / $sb : 0}] {*}$wb {*}$wn]
}
append s [format "| all | %d | %.1f | %.1f | %.3f | | |\n\n" [dict size $cn] $tb $tn [expr {$tn / $tb}]]
append s [format "The reference run (the earlier method with the new transient options) took %.1f s.\n\n" $tr]
append s "Per cell and corner (before / now):\n\n| cell | [join $corners { | }] |\n|---|[string repeat ---| [llength $corners]]\n"
foreach c [lsort [dict keys $cn]] {
    append s "| $c | [join [lmap k $corners {format "%.1f / %.1f" [dict get $cb $c $k] [dict get $cn $c $k]}] { | }] |\n"
}
append s "\n## Every Liberty entry of the new method against the reference\n\n"
append s "An entry agrees when it lies within 1 % of the reference or within its kind's floor: 1 ps, 0.01 fF,\n"
append s "the energy of 0.01 fF at the corner's VDD, 0.01 pW (kit/char/lib_compare.tcl). Each cell's worst entry\n"
append s "of each kind, as its difference over its allowance (1.00 = at the limit).\n\n"
set nbad 0; set nent 0
foreach k $corners {
    set rl [char::read_liberty [file join $ref lib zv7t__$k.lib]]
    set nl [char::read_liberty [file join $new lib zv7t__$k.lib]]
    set h [open [file join $ref lib zv7t__$k.lib]]; set t [read $h]; close $h
    regexp {nom_voltage\s*:\s*([0-9.]+)} $t -> char::CMP_VDD
    append s "### $k\n\n| cell | entries | time | capacitance | energy | leakage | past |\n|---|---|---|---|---|---|---|\n"
    foreach c [lsort [dict keys $rl]] {
        if {![dict exists $nl $c]} { append s "| $c | missing from the new Liberty | | | | | |\n"; incr nbad; continue }
        lassign [char::cmp_cell [dict get $rl $c] [dict get $nl $c]] ok worst bad
        set ne [llength [char::cmp_entries [dict get $rl $c]]]
        incr nent $ne
        set cols {}
        foreach kd {time cap energy leakage} {
            if {![dict exists $worst $kd]} { lappend cols "-"; continue }
            lassign [dict get $worst $kd] r key a b
            lappend cols [format "%.2f (%s: %s -> %s)" $r $key $a $b]
        }
        append s "| $c | $ne | [join $cols { | }] | [llength $bad] |\n"
        incr nbad [llength $bad]
    }
    append s "\n"
}
append s "**$nbad of $nent entries past their allowance.**\n"
set h [open $out.tmp w]; puts -nonewline $h $s; close $h
file rename -force $out.tmp $out
puts "$out: $nbad of $nent entries past; CPU [format %.1f $tb] s -> [format %.1f $tn] s ([format %.3f [expr {$tn / $tb}]])"
