#!/usr/bin/env tclsh
# Count PASS/FAIL/ERROR lines in result files; print "N passed, N failed"; exit 1 on any failure.
set p 0; set f 0
foreach file $argv {
    if {![file exists $file]} { puts "FAIL $file missing"; incr f; continue }
    set h [open $file]; set t [read $h]; close $h
    foreach line [split $t "\n"] {
        if {[string match "PASS *" $line]} { incr p }
        if {[string match "FAIL *" $line] || [string match "ERROR *" $line]} { incr f; puts $line }
    }
}
puts "$p passed, $f failed"
exit [expr {$f > 0}]
