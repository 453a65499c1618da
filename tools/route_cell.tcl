#!/usr/bin/env tclsh
# Routability trial of one cell: N instances chained (each input on an earlier instance's output),
# placed and routed by flow/block.tcl with the cell's own LEF from `zvqa check` (build/qa/...),
# the router stopped after ITERS iterations. Prints the violations after each iteration and a
# last line "route_cell CELL: V violations after I iterations". A designer's tool, not a CI check:
# the block (make block) is the proof that every cell routes.
# usage: tclsh tools/route_cell.tcl CELLDIR [N 40] [ITERS 10]
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow libread.tcl]
proc libread::spit {f s} { set h [open $f w]; puts -nonewline $h $s; close $h }
lassign $argv celldir N ITERS
if {$celldir eq ""} { puts stderr "usage: tclsh tools/route_cell.tcl CELLDIR \[N\] \[ITERS\]"; exit 2 }
if {$N eq ""} { set N 40 }
if {$ITERS eq ""} { set ITERS 10 }
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} { puts stderr "PDK_ROOT is not set (the sky130A kit lies under it)"; exit 2 }
set celldir [file normalize $celldir]
set mags [glob -nocomplain -directory $celldir *.mag]
if {[llength $mags] != 1} { puts stderr "$celldir: expected one .mag"; exit 2 }
set name [file rootname [file tail [lindex $mags 0]]]
set rel [string range $celldir [string length $root]+1 end]
set clef [file join $root build qa repo $rel qa $name.lef]
if {![file exists $clef]} { puts stderr "$clef missing: run ./zvqa check $celldir first"; exit 2 }
set out [file join $root build route_cell $name]
file delete -force $out; file mkdir $out

# library LEF with this cell's macro replaced (or added)
set lib [libread::slurp [file join $root lef zv7t.lef]]
regsub "\nMACRO $name\n.*?\nEND $name\n" $lib "\n" lib
set cl [libread::slurp $clef]
if {![regexp "\nMACRO $name\n.*?\nEND $name\n" $cl macro]} { puts stderr "$clef: no MACRO $name"; exit 2 }
regsub "\nEND LIBRARY" $lib "$macro\nEND LIBRARY" lib
libread::spit [file join $out lib.lef] $lib

# netlist: u_i's k-th input on the output of u_(i-k) (primary inputs before the first)
set m [dict get [libread::lef_macros [file join $out lib.lef]] $name]
lassign [libread::signal_pins $m] ins outs
set body ""; set npi 0
for {set i 0} {$i < $N} {incr i} {
    set c {}; set k 1
    foreach p $ins {
        set j [expr {$i - $k}]; incr k
        if {$j < 0} { set net pi[expr {-$j}]; set npi [expr {max($npi, -$j)}] } else { set net n$j }
        lappend c ".$p\($net\)"
    }
    lappend c ".[lindex $outs 0](n$i)"
    append body "  $name u$i ([join $c {, }]);\n"
}
set pis [lmap q [lsort -integer [lsort -unique [regexp -all -inline {\d+} [regexp -all -inline {pi\d+} $body]]]] {string cat pi $q}]
set v "module zv7t_block([join $pis {, }], n[expr {$N-1}]);\n  input [join $pis {, }];\n  output n[expr {$N-1}];\n$body\endmodule\n"
libread::spit [file join $out zv7t_block.v] $v

# Liberty: constant-delay groups for every cell of the LEF (flow/lib_provisional.tcl)
exec tclsh [file join $root flow lib_provisional.tcl] [file join $out prov.lib] [file join $out lib.lef] [file join $root cells]
set env(ZV_ROOT) $root
set env(ZV_TECHLEF) [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
set env(ZV_LEF) [file join $out lib.lef]
set env(ZV_LIB) [file join $out prov.lib]
set env(ZV_VERILOG) [file join $out zv7t_block.v]
set env(ZV_OUT) $out
set env(ZV_MASTERS) ""
set env(ZV_THREADS) 1
set env(ZV_DRT_ITERS) $ITERS
set env(ZV_RCX) ""
catch {exec sh -c "cd '$out' && openroad -no_init -no_splash -exit '[file join $root flow block.tcl]' > openroad.log 2>&1"}
set log [libread::slurp [file join $out openroad.log]]
set viol [regexp -all -inline {Number of violations = (\d+)} $log]
set vs [lmap {a b} $viol {set b}]
puts "route_cell $name: $N instances, violations by iteration: [join $vs { }]"
if {![llength $vs]} {
    puts "route_cell $name: the router did not run (see $out/openroad.log)"; exit 1
}
puts "route_cell $name: [lindex $vs end] violations after [llength $vs] iterations"
exit [expr {[lindex $vs end] != 0}]
