#!/usr/bin/env tclsh
# The characterizer's CPU time per cell (build/metrics/char_cpu.tsv, the specification's
# char.cpu): the largest user + system time (ngspice, iverilog and tclsh together, as
# /usr/bin/time measured each make target of mk/char.mk) over the corners of the run.
#   usage: tclsh kit/char/cpu_metrics.tcl OUT "CORNER..." CELL...
lassign $argv out corners
set cells [lrange $argv 2 end]
set root [file normalize [file join [file dirname [info script]] .. ..]]
set rows {}
foreach c $cells {
    set worst -1; set at ""; set sum 0.0
    foreach k $corners {
        set f [file join $root build char $k zv7t__$c.cpu]
        if {![file exists $f]} { puts stderr "cpu_metrics: $f missing (the target ran without /usr/bin/time?)"; exit 1 }
        set h [open $f]; set t [string trim [read $h]]; close $h
        # /usr/bin/time -o: a line "Command exited with non-zero status N" may come first
        if {![regexp {([0-9.]+) ([0-9.]+)$} $t -> u s]} { puts stderr "cpu_metrics: $f: no 'user system' line: $t"; exit 1 }
        set cpu [expr {$u + $s}]
        set sum [expr {$sum + $cpu}]
        if {$cpu > $worst} { set worst $cpu; set at $k }
    }
    lappend rows [format "zv7t__%s\tchar_cpu\t%.2f\tCPU %.2f s at %s, %.2f s over %d corners" $c $worst $worst $at $sum [llength $corners]]
}
file mkdir [file dirname $out]
set h [open $out.tmp w]; puts $h [join $rows "\n"]; close $h
file rename -force $out.tmp $out
