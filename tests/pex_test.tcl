#!/usr/bin/env tclsh
# The parasitics check (zvqa parasitics, kit/parasitics.tcl) on made-up netlists: a lumped one and
# R+C copies that put one net just past or just inside its limit, on each side, for each kind of
# limit (the 2 % of parasitics.tolerance, the 0.01 fF of parasitics.floor), while every other
# net is right; a negative capacitor; a net lost; garbled and missing input. And pex::fix on an
# R+C netlist that counts coupling twice (as Magic's extresist does) must come out passing.
# Prints PASS|FAIL test <name> <detail>.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root kit spec.tcl]
source [file join $root kit parasitics.tcl]
set dir [file join $root build tests pex]
file delete -force $dir
file mkdir $dir
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }
set tol [spec::num parasitics.tolerance]; set floor [spec::num parasitics.floor]

# lumped: net A 1.0 fF (its limit the 2 %), net n1 0.1 fF (its limit the floor), Y, VGND, and VNB
# large enough (5.75 fF) that a change of A or n1 alone stays inside VNB's limit
set lump "* made-up lumped netlist\n.subckt t A Y VGND VNB\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.51 l=0.15\nX1 n1# A VGND VNB sky130_fd_pr__nfet_01v8 w=0.51 l=0.15\nC0 A Y 0.4f\nC1 A VNB 0.6f\nC2 Y VNB 0.05f\nC3 VGND VNB 5.0f\nC4 n1# VNB 0.1f\n.ends\n"
spit $dir/lump.spice $lump
# the R+C netlist: A and n1# spread over resistor networks, n1# renamed as extresist does
proc rc {{aextra 0} {nextra 0} {more ""}} {
    set a1 [expr {0.6 + $aextra}]
    set n1 [expr {0.1 + $nextra}]
    return "* made-up R+C netlist\n.subckt t A Y VGND VNB\nX0 Y.t0 A.t0 VGND.t0 VNB sky130_fd_pr__nfet_01v8 w=0.51 l=0.15\nX1 n1.t0 A.t1 VGND.t1 VNB sky130_fd_pr__nfet_01v8 w=0.51 l=0.15\nR0 A A.n0 100\nR1 A.n0 A.t0 50\nR2 A.n0 A.t1 50\nR3 Y Y.t0 10\nR4 VGND VGND.t0 1\nR5 VGND VGND.t1 1\nR6 n1.t0 n1.n0 20\nC0 A Y 0.4f\nC1 VNB A [format %.6g [expr {$a1/2}]]f\nC2 VNB A.n0 [format %.6g [expr {$a1/2}]]f\nC3 Y VNB 0.05f\nC4 VGND VNB 5.0f\nC5 n1.n0 VNB [format %.6g $n1]f\n$more.ends\n"
}
proc zvqa_run {rc} {
    spit $::dir/rc.spice $rc
    set e [catch {exec [file join $::root zvqa] parasitics $::dir/rc.spice $::dir/lump.spice 2>@1} out]
    return [list $e $out]
}
# NAME: the case; RC: the netlist; WANT: PASS or FAIL; PAT: what the verdict line must say
proc case {name rc want {pat ""}} {
    lassign [zvqa_run $rc] e out
    set line [lindex [regexp -all -inline -line {^(?:PASS|FAIL) \S+ parasitics .*$} $out] 0]
    set got [lindex $line 0]
    if {$got eq $want && ($want eq "PASS") == ($e == 0) && ($pat eq "" || [regexp -- $pat $line])} {
        puts "PASS test pex_$name $want as it must: [string range $line 0 200]"
    } else {
        puts "FAIL test pex_$name expected $want[expr {$pat ne "" ? " naming '$pat'" : ""}] (exit $e): [string range $out 0 300]"
    }
}
set pa [expr {$tol * 1.0}]      ;# net A's limit (fF)
case exact [rc] PASS
case rel_over [rc [expr {1.05 * $pa}]] FAIL {net A .*\+2\.10 %}
case rel_inside_over [rc [expr {0.95 * $pa}]] PASS
case rel_under [rc [expr {-1.05 * $pa}]] FAIL {net A .*-2\.10 %}
case rel_inside_under [rc [expr {-0.95 * $pa}]] PASS
case abs_over [rc 0 [expr {1.1 * $floor}]] FAIL {net n1# 0\.1110 fF}
case abs_inside_over [rc 0 [expr {0.9 * $floor}]] PASS
case abs_under [rc 0 [expr {-1.1 * $floor}]] FAIL {net n1# 0\.0890 fF}
case abs_inside_under [rc 0 [expr {-0.9 * $floor}]] PASS
# totals right, one capacitor negative
case negative [rc 0.001 0 "C9 A VNB -0.001f\n"] FAIL {negative capacitor C9 A VNB}
# a renamed net that lost its capacitance (as extresist left buf_2's middle net)
case net_lost [regsub {C5 n1\.n0 VNB \S+\n} [rc] ""] FAIL {net n1# 0\.0000 fF in the R\+C netlist, 0\.1000 fF lumped}
case unknown_node [rc 0 0 "C9 zz.n0 VNB 0.001f\n"] FAIL {node zz\.n0 of the R\+C netlist belongs to no net}
# garbled and missing input: never a pass
case garbled_value [rc 0 0 "C9 A VNB 1.2q\n"] FAIL {no verdict: .*rc.spice:\d+: unreadable capacitor line}
case garbled_line [rc 0 0 "Q9 A VNB\n"] FAIL {no verdict: .*rc.spice:\d+: unknown element line}
case empty_rc "" FAIL {no verdict: R\+C netlist .* is empty}
file delete $dir/lump.spice
case lumped_missing [rc] FAIL {no verdict: lumped netlist .*lump.spice missing}
spit $dir/lump.spice $lump

# pex::fix: coupling counted twice (A's substrate holds its 0.4 fF coupling too) and the renamed
# net's capacitance lost; after the fix every net equals the lumped netlist
set twice [regsub {C5 n1\.n0 VNB \S+\n} [rc 0.4] ""]
spit $dir/fix.spice $twice
if {[catch {
    pex::fix $dir/fix.spice $dir/lump.spice VNB
    lassign [pex::compare $dir/fix.spice $dir/lump.spice] ok sum bad
    set t [pex::slurpf $dir/fix.spice fixed]
    set kept [expr {[regexp -all -line {^[RX]} $t] == [regexp -all -line {^[RX]} $twice]}]
    # A's substrate keeps extresist's split over its two nodes (half each)
    set split [regexp -line {^C\d+ VNB A 0\.3f$} $t]
    if {!$ok || !$kept || !$split} { error "ok $ok, devices and resistors kept $kept, A's substrate split $split: $bad\n$t" }
} e]} {
    puts "FAIL test pex_fix [string range $e 0 400]"
} else {
    puts "PASS test pex_fix coupling counted twice and a renamed net's capacitance lost, rebuilt from the lumped netlist: $sum"
}
