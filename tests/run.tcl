#!/usr/bin/env tclsh
# The kit's own tests on bad input: each must give a clear error that names the file and
# the problem, and a non-zero exit status. Prints PASS|FAIL test <name> <detail>.
set root [file normalize [file join [file dirname [info script]] ..]]
set zvqa [file join $root zvqa]
set cases [file join $root tests cases]
proc zv {args} {
    set rc [catch {exec {*}$args 2>@1} out]
    return [list $rc $out]
}
proc expect {name rc out patterns} {
    set miss {}
    if {$rc == 0} { lappend miss "exit status 0" }
    foreach p $patterns { if {![regexp -- $p $out]} { lappend miss "no '$p'" } }
    if {[llength $miss]} {
        puts "FAIL test $name [join $miss {; }]; output: [string range $out 0 300]"
    } else {
        set l [lindex [regexp -all -inline -line {^ERROR.*$} $out] 0]
        puts "PASS test $name non-zero exit, $l"
    }
}
lassign [zv $zvqa check $cases/missing_sch] rc out
expect missing_sch $rc $out {{ERROR .*missing_sch/zv7t__user_inv.sch: schematic missing}}
lassign [zv $zvqa check $cases/corrupt_mag] rc out
expect corrupt_mag $rc $out {{ERROR .*corrupt_mag/zv7t__inv_1.mag:\d+: malformed rect line}}
# a check that could not run is a FAIL line of its own, never silently absent
set nv [regexp -all -line {^FAIL zv7t__inv_1 \S+ no verdict: the check did not run} $out]
set nck [llength [lindex [regexp -inline -line {^set ::ZV_CHECKS \{(.*)\}$} [exec cat [file join $root kit zvqa.tcl]]] 1]]
if {$nv > 0 && $nv == $nck} {
    puts "PASS test no_verdict_fails the corrupt .mag: each of the $nck checks that could not run is a FAIL line"
} else {
    puts "FAIL test no_verdict_fails $nv 'no verdict' lines for $nck checks: [string range $out 0 300]"
}
lassign [zv $zvqa check $cases/truncated_mag] rc out
expect truncated_mag $rc $out {{ERROR .*truncated_mag/zv7t__inv_1.mag: truncated}}
lassign [zv $zvqa check $cases/two_mags] rc out
expect two_mags $rc $out {{ERROR .*two_mags: more than one .mag file}}
lassign [zv $zvqa check $cases/missing_model] rc out
expect missing_model $rc $out {{ERROR .*missing_model/zv7t__inv_1.v: Verilog model missing}}
lassign [zv $zvqa check $cases/no_such_cell] rc out
expect no_such_folder $rc $out {{ERROR .*no_such_cell: not a folder}}
lassign [zv $zvqa] rc out
expect usage $rc $out {{usage: zvqa check}}
lassign [zv $zvqa check --only {lvs extsm} $cases/missing_model] rc out
expect unknown_check $rc $out {{unknown check 'extsm'}}
# --only runs the named checks and no other (in a results folder of its own: the library's
# checks of inv_1 may run beside it)
lassign [zv $zvqa check --out [file join $root build tests only_wells] --only {wells} [file join $root cells inv_1]] rc out
set ran [lsort -unique [lmap l [regexp -all -inline -line {^(?:PASS|FAIL) \S+ \S+} $out] {lindex $l 2}]]
if {$rc == 0 && $ran eq {template wells}} {
    puts "PASS test only_wells zvqa check --only wells ran template and wells: $ran"
} else {
    puts "FAIL test only_wells zvqa check --only wells ran '$ran' (rc $rc): [string range $out 0 300]"
}
# a library LEF is never left half-written: a missing cell LEF leaves no output at all
set tmp [file join $root build tests]
file mkdir $tmp
file delete -force $tmp/partial.lef $tmp/partial.lef.tmp
lassign [zv tclsh [file join $root kit lef_lib.tcl] $tmp/partial.lef [file join $root build qa repo cells inv_1 qa zv7t__inv_1.lef] $tmp/zv7t__nothere.lef] rc out
if {$rc != 0 && ![file exists $tmp/partial.lef] && [regexp {zv7t__nothere.lef: missing} $out]} {
    puts "PASS test lef_not_half_written missing cell LEF: error names it, no library LEF written"
} else {
    puts "FAIL test lef_not_half_written rc=$rc exists=[file exists $tmp/partial.lef] out=$out"
}
