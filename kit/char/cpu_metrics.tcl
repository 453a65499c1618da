#!/usr/bin/env tclsh
# The characterizer's CPU time per cell (build/metrics/char_cpu.tsv, the specification's
# char.cpu): the largest user + system time (ngspice, iverilog and tclsh together, as
# /usr/bin/time measured each make target of mk/char.mk) over the corners of the run; and
# char_cpu_ratio (char.cpu_ratio): the sum over the corners against the sum BEFORE.tsv holds for
# them (cell corner seconds: 555d456's method, tools/char_cpu.sh), na for a cell that took under
# a second there (too short to compare) or that it does not hold.
#   usage: tclsh kit/char/cpu_metrics.tcl OUT "CORNER..." BEFORE.tsv CELL...
lassign $argv out corners beforef
set cells [lrange $argv 3 end]
set before [dict create]
if {[catch {open $beforef} h]} { puts stderr "cpu_metrics: $beforef: $h"; exit 1 }
foreach l [split [read $h] "\n"] {
    if {[string index $l 0] eq "#" || [llength $l] < 3} continue
    dict set before [lindex $l 0] [lindex $l 1] [lindex $l 2]
}
close $h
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
    set b 0.0
    foreach k $corners { if {[dict exists $before $c $k]} { set b [expr {$b + [dict get $before $c $k]}] } else { set b -1; break } }
    if {$b < 0} {
        lappend rows "zv7t__$c\tchar_cpu_ratio\tna\tno CPU time of 555d456's method in [file tail $beforef]"
    } elseif {$b < 1.0} {
        lappend rows [format "zv7t__%s\tchar_cpu_ratio\tna\t555d456's method took %.2f s over the corners: too short to compare" $c $b]
    } else {
        lappend rows [format "zv7t__%s\tchar_cpu_ratio\t%.4f\tCPU %.1f s over %d corners / 555d456's method %.1f s ([file tail $beforef])" $c [expr {$sum / $b}] $sum [llength $corners] $b]
    }
}
file mkdir [file dirname $out]
set h [open $out.tmp w]; puts $h [join $rows "\n"]; close $h
file rename -force $out.tmp $out
