#!/usr/bin/env tclsh
# Planted fault for the characterization (mk/char.mk): a copy of lib/zv7t__tt_025C_1v80.lib,
# made at run time into build/faults/lib_halved_delay/, with zv7t__inv_1's cell_rise table
# halved. The re-simulation check (kit/char/resim.tcl) must FAIL on zv7t__inv_1 naming
# cell_rise, and still pass the cells left alone.
# Prints one line: PASS|FAIL fault lib_halved_delay <detail>.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root kit char common.tcl]
set corner tt_025C_1v80
set src [file join $root lib zv7t__$corner.lib]
set dir [file join $root build faults lib_halved_delay]
file delete -force $dir
file mkdir $dir
set dst [file join $dir zv7t__$corner.lib]
set what "copy of lib/zv7t__$corner.lib with zv7t__inv_1 cell_rise halved"
if {[catch {
    set s [slurp $src]
    set ct [char::cell_text $s zv7t__inv_1]
    if {$ct eq ""} { error "$src: no cell zv7t__inv_1" }
    if {![regexp -indices {cell_rise \("[^"]*"\) \{[^\}]*?values\(([^;]*)\);} $ct -> vi]} {
        error "$src: zv7t__inv_1 has no cell_rise table"
    }
    set vals [string range $ct {*}$vi]
    set half [regsub -all {[-0-9.]+(?:[eE][-+]?[0-9]+)?} $vals {[char::num [expr {\0/2.0}]]}]
    set half [subst -nobackslashes -novariables $half]
    set ct2 [string replace $ct {*}$vi $half]
    set a [string first $ct $s]
    spit $dst [string replace $s $a [expr {$a + [string length $ct] - 1}] $ct2]
    set r [exec tclsh [file join $root kit char resim.tcl] $corner $dst inv_1 inv_2]
} e]} {
    puts "FAIL fault lib_halved_delay $what: the test could not run: $e"
    exit 0
}
set hit [regexp -line {^FAIL zv7t__inv_1 resim .*cell_rise.*$} $r line]
set other [regexp -line {^PASS zv7t__inv_2 resim } $r]
if {$hit && $other} {
    puts "PASS fault lib_halved_delay $what: caught by resim: [string range $line 0 300]"
} else {
    puts "FAIL fault lib_halved_delay $what: resim did not report it as expected (inv_1 FAIL naming cell_rise: $hit, inv_2 PASS: $other): $r"
}
