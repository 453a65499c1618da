#!/usr/bin/env tclsh
# Count PASS/FAIL/ERROR lines in result files; print "N passed, N failed"; exit 1 on any failure.
# NA lines (a check that does not apply to a cell, and says why) are counted apart: neither a
# pass nor a skip of something that applies.
set p 0; set f 0; set na 0
foreach file $argv {
    if {![file exists $file]} { puts "FAIL $file missing"; incr f; continue }
    set h [open $file]; set t [read $h]; close $h
    # a result file without any verdict (a test that stopped on an error) is a failure
    if {![regexp -line {^(PASS|FAIL|ERROR) } $t]} { puts "FAIL $file holds no PASS/FAIL line: [string range $t 0 200]"; incr f; continue }
    foreach line [split $t "\n"] {
        if {[string match "PASS *" $line]} { incr p }
        if {[string match "NA *" $line]} { incr na }
        if {[string match "FAIL *" $line] || [string match "ERROR *" $line]} { incr f; puts $line }
    }
}
if {$na} { puts "($na checks not applicable to their cell, each line saying why)" }
puts "$p passed, $f failed"
exit [expr {$f > 0}]
