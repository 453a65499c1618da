#!/usr/bin/env tclsh
# Compare two Liberty files of our characterizer entry by entry: every table value, pin
# capacitance, leakage and cell_leakage_power of every cell both hold. An entry agrees when it lies
# within CMP_REL of the reference or within the absolute floor of its kind (CMP_ABS): 1 ps for
# times (delay, transition, setup, hold, pulse width), 0.01 fF for capacitances, for energies the
# energy of 0.01 fF switched at the library's nom_voltage (an internal energy near zero is a small
# difference of large charges), 0.01 pW for leakage. Prints one line per cell (the worst entry of
# each kind against its allowance).
#   usage: tclsh kit/char/lib_compare.tcl [--md] REF.lib NEW.lib [CELL...]
source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval char {
    variable CMP_REL 0.01
    variable CMP_ABS [dict create time 0.001 cap 0.00001 energy 0.00001 leakage 0.00001]
    variable CMP_VDD 1.8
}
# the kind of an entry by its table or attribute name
proc char::cmp_kind {name} {
    if {[regexp {power$} $name]} { return energy }
    if {[regexp {capacitance$} $name]} { return cap }
    if {[regexp {leakage} $name]} { return leakage }
    return time
}
# all comparable entries of a cell dict: {key kind value}
proc char::cmp_entries {cd} {
    set out {}
    foreach k {cell_leakage_power} {
        if {[dict get $cd $k] ne ""} { lappend out [list $k leakage [dict get $cd $k]] }
    }
    foreach {w v} [dict get $cd leakage] { lappend out [list "leakage_power $w" leakage $v] }
    dict for {pin pd} [dict get $cd pins] {
        foreach k {capacitance rise_capacitance fall_capacitance} {
            if {[dict get $pd $k] ne ""} { lappend out [list "$pin $k" cap [dict get $pd $k]] }
        }
        foreach k {min_pulse_width_high min_pulse_width_low} {
            if {[dict exists $pd $k] && [dict get $pd $k] ne ""} { lappend out [list "$pin $k" time [dict get $pd $k]] }
        }
    }
    dict for {key tab} [dict get $cd tables] {
        lassign $tab i1 i2 rows
        set kind [cmp_kind [lindex $key end]]
        foreach r $rows a [lsearch -all $i1 *] {
            foreach x $r b [lsearch -all $i2 *] { lappend out [list "$key \[$a,$b\]" $kind $x] }
        }
    }
    return $out
}
# compare cell dicts REF and NEW: {ok worst-by-kind problems}; worst: kind -> {ratio key ref new}
# where ratio is the difference over the entry's allowance (1 at the limit)
proc char::cmp_cell {ref new} {
    variable CMP_REL; variable CMP_ABS
    set n [dict create]
    foreach e [cmp_entries $new] { dict set n [lindex $e 0] [lindex $e 2] }
    set worst [dict create]; set bad {}
    foreach e [cmp_entries $ref] {
        lassign $e key kind r
        if {![dict exists $n $key]} { lappend bad "$key missing from the new Liberty"; continue }
        set x [dict get $n $key]
        set floor [dict get $CMP_ABS $kind]
        if {$kind eq "energy"} { set floor [expr {[dict get $CMP_ABS cap] * $::char::CMP_VDD**2}] }
        set allow [expr {max($CMP_REL * abs($r), $floor)}]
        set ratio [expr {abs($x - $r) / $allow}]
        if {![dict exists $worst $kind] || $ratio > [lindex [dict get $worst $kind] 0]} { dict set worst $kind [list $ratio $key $r $x] }
        if {$ratio > 1} { lappend bad "$key $r -> $x" }
        dict unset n $key
    }
    foreach key [dict keys $n] { lappend bad "$key only in the new Liberty" }
    return [list [expr {![llength $bad]}] $worst $bad]
}

if {[info script] eq $argv0} {
    set md 0
    if {[lindex $argv 0] eq "--md"} { set md 1; set argv [lrange $argv 1 end] }
    if {[llength $argv] < 2} { puts stderr "usage: tclsh kit/char/lib_compare.tcl \[--md\] REF.lib NEW.lib \[CELL...\]"; exit 2 }
    lassign $argv reff newf
    if {[catch {
        set ref [char::read_liberty $reff]
        set new [char::read_liberty $newf]
        if {[regexp {nom_voltage\s*:\s*([0-9.]+)} [slurp $reff] -> v]} { set char::CMP_VDD $v }
    } e]} { puts "FAIL lib_compare $e"; exit 1 }
    set cells [expr {[llength $argv] > 2 ? [lmap c [lrange $argv 2 end] {string cat zv7t__ $c}] : [dict keys $ref]}]
    set nbad 0
    set kinds {time cap energy leakage}
    if {$md} {
        puts "| cell | entries | [join [lmap k $kinds {string cat "worst $k (of its allowance)"}] { | }] |"
        puts "|---|---|[string repeat ---| [llength $kinds]]"
    }
    foreach c $cells {
        if {![dict exists $ref $c]} { puts "FAIL $c lib_compare not in $reff"; incr nbad; continue }
        if {![dict exists $new $c]} { puts "FAIL $c lib_compare not in $newf"; incr nbad; continue }
        lassign [char::cmp_cell [dict get $ref $c] [dict get $new $c]] ok worst bad
        set ne [llength [char::cmp_entries [dict get $ref $c]]]
        set parts {}
        foreach k $kinds {
            if {![dict exists $worst $k]} { lappend parts "-"; continue }
            lassign [dict get $worst $k] ratio key r x
            lappend parts [format "%.2f: %s %s -> %s" $ratio $key $r $x]
        }
        if {$md} {
            puts "| $c | $ne | [join $parts { | }] |"
        } else {
            puts "[expr {$ok ? "PASS" : "FAIL"}] $c lib_compare $ne entries; worst [join [lmap k $kinds p $parts {string cat "$k $p"}] {; }][expr {$ok ? "" : "; [llength $bad] past: [join [lrange $bad 0 3] {, }]"}]"
        }
        if {!$ok} { incr nbad }
    }
    exit [expr {$nbad ? 1 : 0}]
}
