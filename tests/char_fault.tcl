#!/usr/bin/env tclsh
# Planted fault for the characterization (mk/char.mk): a copy of lib/zv7t__tt_025C_1v80.lib,
# made at run time into build/faults/<name>/, with one cell's cell_rise table of one arc halved
# (the arc the re-simulation checks: a plain cell's first input, a domino cell's clock). The
# re-simulation check (kit/char/resim.tcl) must FAIL on that cell naming cell_rise, and still
# pass a cell left alone.
#   usage: tclsh tests/char_fault.tcl NAME CELL PIN OTHER
# Prints one line: PASS|FAIL fault NAME <detail>.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root kit char common.tcl]
lassign $argv name cell pin other
if {$other eq ""} { puts "FAIL fault ? usage: tclsh tests/char_fault.tcl NAME CELL PIN OTHER"; exit 0 }
set corner tt_025C_1v80
set src [file join $root lib zv7t__$corner.lib]
set dir [file join $root build faults $name]
file delete -force $dir
file mkdir $dir
set dst [file join $dir zv7t__$corner.lib]
set what "copy of lib/zv7t__$corner.lib with zv7t__$cell cell_rise of $pin halved"
if {[catch {
    set s [slurp $src]
    set ct [char::cell_text $s zv7t__$cell]
    if {$ct eq ""} { error "$src: no cell zv7t__$cell" }
    # the timing group related to PIN
    set ti -1
    foreach m [regexp -all -indices -inline {timing \(\) \{} $ct] {
        set st [lindex $m 0]
        set en [string first "\n            \}" $ct $st]
        if {[regexp "related_pin : \"$pin\";" [string range $ct $st $en]]} { set ti $st; break }
    }
    if {$ti < 0} { error "$src: zv7t__$cell has no timing group related to $pin" }
    if {![regexp -indices -start $ti {cell_rise \("[^"]*"\) \{[^\}]*?values\(([^;]*)\);} $ct -> vi]} {
        error "$src: zv7t__$cell's $pin arc has no cell_rise table"
    }
    set vals [string range $ct {*}$vi]
    set half [regsub -all {[-0-9.]+(?:[eE][-+]?[0-9]+)?} $vals {[char::num [expr {\0/2.0}]]}]
    set half [subst -nobackslashes -novariables $half]
    set ct2 [string replace $ct {*}$vi $half]
    set a [string first $ct $s]
    spit $dst [string replace $s $a [expr {$a + [string length $ct] - 1}] $ct2]
    set r [exec tclsh [file join $root kit char resim.tcl] $corner $dst [file join $dir resim] $cell $other]
} e]} {
    puts "FAIL fault $name $what: the test could not run: $e"
    exit 0
}
set hit [regexp -line "^FAIL zv7t__$cell resim .*cell_rise.*\$" $r line]
set ok [regexp -line "^PASS zv7t__$other resim " $r]
if {$hit && $ok} {
    puts "PASS fault $name $what: caught by resim: [string range $line 0 300]"
} else {
    puts "FAIL fault $name $what: resim did not report it as expected ($cell FAIL naming cell_rise: $hit, $other PASS: $ok): $r"
}
