#!/usr/bin/env tclsh
# STA check: for each corner, OpenROAD reads the PDK's tech LEF, lef/zv7t.lef and the committed
# lib/zv7t__<corner>.lib, links tests/cases/sta/zv7t_chain.v and reports the worst path; then
# plain OpenSTA (`sta`) reads all three Liberty files together and times the same netlist.
# Any line with "Warning" or "Error" fails the check.
#   usage: tclsh kit/char/sta.tcl OUTDIR CORNER...
# Prints PASS|FAIL <name> sta <detail>.
source [file join [file dirname [file normalize [info script]]] common.tcl]

proc sta_one {tool label outdir libs lefs} {
    set v [file join $::ZV_ROOT tests cases sta zv7t_chain.v]
    set log [file join $outdir $label.log]
    foreach f [concat $libs $lefs [list $v]] {
        if {![file exists $f]} { puts "FAIL $label sta $f missing"; return }
    }
    lassign [run env ZV_LIBS=$libs ZV_LEFS=$lefs ZV_VERILOG=$v ZV_TOP=zv7t_chain \
        $tool -no_init -exit [file join $::ZV_ROOT kit char sta_run.tcl]] rc out
    spit $log $out
    set bad [regexp -all -inline -line {^.*(?:Warning|Error|ERROR|WARNING).*$} $out]
    if {$rc || [llength $bad] || ![regexp {zv7t_sta_done} $out]} {
        puts "FAIL $label sta $tool exit $rc, [llength $bad] warnings/errors: [join [lrange $bad 0 2] { | }] (see $log)"
        return
    }
    if {![regexp {(\S+)\s+data arrival time} $out -> arr] || ![regexp {(\S+)\s+slack \((MET|VIOLATED)\)} $out -> slack st]} {
        puts "FAIL $label sta $tool printed no path report (see $log)"
        return
    }
    regexp {Startpoint: (\S+)} $out -> sp
    regexp {Endpoint: (\S+)} $out -> ep
    puts "PASS $label sta $tool read [join [lmap f [concat $lefs $libs] {file tail $f}] {, }]: no warnings; path $sp -> $ep arrival $arr ns, slack $slack ($st) (see $log)"
}

if {[llength $argv] < 2} { puts stderr "usage: tclsh kit/char/sta.tcl OUTDIR CORNER..."; exit 2 }
set outdir [file normalize [lindex $argv 0]]
file mkdir $outdir
set tlef [file join $::PDK_ROOT $::PDK libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]
set lef [file join $::ZV_ROOT lef zv7t.lef]
set libs {}
foreach k [lrange $argv 1 end] {
    char::corner $k
    set lib [file join $::ZV_ROOT lib zv7t__$k.lib]
    lappend libs $lib
    sta_one openroad zv7t__$k $outdir [list $lib] [list $tlef $lef]
}
sta_one sta zv7t_all_corners $outdir $libs {}
