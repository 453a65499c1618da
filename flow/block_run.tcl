#!/usr/bin/env tclsh
# The block run: OpenROAD (flow/block.tcl) -> Magic merge, drc(full), extraction (flow/merge.tcl)
# -> KLayout deck -> netgen LVS against OpenROAD's write_cdl -> the virtual rails on the extraction
# (flow/vrail_check.tcl) -> OpenSTA (flow/sta.tcl).
# Every check prints one line PASS|FAIL block <check> <detail> to stdout (make writes result.txt).
# usage: tclsh flow/block_run.tcl OUTDIR VERILOG LIBERTY[,LIBERTY...] TECHLEF RCX CELL_SPICE...
# (a second Liberty: flow/lib_provisional.tcl's constant-delay groups of the cells the first lacks)
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root flow libread.tcl]
source [file join $root kit klayout_drc.tcl]
source [file join $root kit netgen_lvs.tcl]
lassign $argv outdir verilog lib techlef rcx
set masters [lmap f [lrange $argv 5 end] {file normalize $f}]
set outdir [file normalize $outdir]
set verilog [file normalize $verilog]
set libs [lmap l [split $lib ,] {file normalize $l}]
set lib [join $libs { }]
set TOP zv7t_block
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} { puts stderr "PDK_ROOT is not set (the sky130A kit lies under it)"; exit 1 }
set PDK_ROOT $env(PDK_ROOT)
set TECH [file join $PDK_ROOT sky130A libs.tech]

proc slurp {f} { set h [open $f r]; set s [read $h]; close $h; return $s }
proc provisional_cells {libs} {
    set r {}
    foreach l $libs { if {[string match *provisional* [file tail $l]]} { foreach {a c} [regexp -all -inline {\n\s*cell\s*\(\s*"?([^")\s]+)} [slurp $l]] { lappend r $c } } }
    return $r
}
# provisional: some cells' timing is a constant (an empty provisional Liberty holds none)
set provisional [llength [provisional_cells $libs]]
proc spit {f s} { set h [open $f w]; puts -nonewline $h $s; close $h }
proc report {status check detail} { puts "$status block $check $detail"; flush stdout }
proc run {dir log args} {
    # run a tool in dir, output to log; returns the exit code
    set rc [catch {exec sh -c "cd '$dir' && exec \"\$@\" > '$log' 2>&1" sh {*}$args} e opts]
    if {!$rc} { return 0 }
    set ec [dict get $opts -errorcode]
    if {[lindex $ec 0] eq "CHILDSTATUS"} { return [lindex $ec 2] }
    return 1
}
proc nproc {} { if {[catch {exec nproc} n]} { return 2 }; return $n }
set T0 [clock milliseconds]
set times {}
proc lap {what t} { lappend ::times $what [format %.1f [expr {([clock milliseconds] - $t) / 1000.0}]] }
proc finish {} {
    lap total $::T0
    set s "cores [nproc]\n"
    foreach {k v} $::times { append s "$k $v\n" }
    spit [file join $::outdir times.txt] $s
    exit 0
}

# --- 1. OpenROAD (results of an earlier run are removed first: nothing stale is checked)
foreach d {route magic lvs} { file delete -force [file join $outdir $d] }
file delete -force [file join $outdir times.txt]
set rdir [file join $outdir route]
file mkdir $rdir
set t [clock milliseconds]
# cell layouts: cells/ of the repository, or ZV_CELLS (another library copy, e.g. a damaged one)
if {![info exists env(ZV_CELLS)]} { set env(ZV_CELLS) [file join $root cells] }
set cellsdir [file normalize $env(ZV_CELLS)]
set env(ZV_CELLS) $cellsdir
set env(ZV_ROOT) $root; set env(ZV_TECHLEF) $techlef; set env(ZV_LIB) $lib; set env(ZV_VERILOG) $verilog
set env(ZV_OUT) $rdir; set env(ZV_MASTERS) $masters; set env(ZV_RCX) $rcx; set env(ZV_THREADS) [nproc]
if {[info exists env(ZV_ROUTED)]} {
    # the route of an earlier run (a planted fault that damages only a cell's layout or netlist:
    # placement and routing do not read them, so routing again would prove nothing more)
    foreach f [glob -directory $env(ZV_ROUTED) *] { file copy $f $rdir }
    set rc 0
    puts "INFO block route reused from $env(ZV_ROUTED)"
} else {
    set rc [run $rdir $rdir/openroad.log openroad -no_init -no_splash -exit [file join $root flow block.tcl]]
}
lap openroad $t
set def [file join $rdir $TOP.def]
if {$rc != 0 || ![file exists [file join $rdir numbers.tcl]]} {
    set err [lindex [regexp -all -inline -line {^(?:\[ERROR.*|Error:.*)$} [slurp $rdir/openroad.log]] 0]
    report FAIL route "openroad exit $rc: $err (see $rdir/openroad.log)"
    finish
}
source [file join $rdir numbers.tcl]
if {$route_violations == 0} {
    report PASS route "detailed_route 0 violations; $n_logic cells + $n_tap taps + $n_fill fills in $rows rows, core [join $core_um { x }] um, cells+taps $util_cells% of the core"
} else {
    report FAIL route "detailed_route $route_violations violations (see $rdir/route_drc.rpt)"
}
# every cell of the library in the routed DEF (the switched domain holds those with the true
# supply: headers, the switched-row tap, always-on cells, retention flops)
source [file join $root template zv7t.tcl]
set macros [libread::lef_macros [file join $root lef zv7t.lef]]
set d [slurp $def]
set missing {}; set placed 0
dict for {m mm} $macros {
    if {![regexp " $m \\+ " $d] && ![regexp " $m\\s*\\+" $d]} { lappend missing $m } else { incr placed }
}
if {[llength $missing]} {
    report FAIL cells_used "not in the routed block: [join $missing {, }]"
} else {
    report PASS cells_used "all $placed cells of lef/zv7t.lef are placed in the routed block"
}
# the header sizing held after placement: each virtual rail's estimated current through its
# headers in parallel within the budget (flow/block.tcl: current model and budget)
if {[info exists vrails] && [llength $vrails]} {
    set budget [expr {[dict get $ir_model IR_BUDGET] * [dict get $ir_model VDD] * 1000}]
    set over {}; set worst {}
    foreach v $vrails {
        lassign $v net rws nc area i r drop hn
        if {$drop > $budget} { lappend over "$net $drop mV" }
        if {$worst eq "" || $drop > [lindex $worst 1]} { set worst [list $net $drop $i $r] }
    }
    set det "[llength $vrails] virtual rails, $n_headers headers; worst [lindex $worst 0]: [lindex $worst 2] uA x [lindex $worst 3] ohm = [lindex $worst 1] mV (budget [format %.0f $budget] mV; current estimate [dict get $ir_model C_SW] fF/um2 of switched cells each [dict get $ir_model T_CLK] ns at [dict get $ir_model VDD] V)"
    if {[llength $over]} { report FAIL ir_drop "over budget: [join $over {, }]; $det" } else { report PASS ir_drop $det }
}

# --- 2. Magic: merge, drc(full), extraction
set mdir [file join $outdir magic]
file delete -force $mdir; file mkdir $mdir
set t [clock milliseconds]
set env(ZV_DEF) $def; set env(ZV_TOP) $TOP
set rc [run $mdir $mdir/magic.log magic -dnull -noconsole -rcfile [file join $TECH magic sky130A.magicrc] [file join $root flow merge.tcl]]
lap magic $t
set gds [file join $mdir $TOP.gds]
set mres {}
if {[file exists $mdir/magic.result]} { set mres [split [string trim [slurp $mdir/magic.result]] "\n"] }
if {[lsearch -glob $mres "done *"] < 0} {
    report FAIL drc_magic "Magic stopped early (see $mdir/magic.log)"
    report FAIL lvs "no extraction"
    report FAIL virtual_rails "no extraction"
    finish
}
# the cells must come from our layouts (ZV_CELLS/*/, cells/ by default), never from an abstract
set notmag {}
foreach l $mres {
    if {[lindex $l 0] ne "child"} continue
    set c [lindex $l 1]
    if {[lindex $l 2] ne [file join $cellsdir [string range $c [string length zv7t__] end] $c]} { lappend notmag "$c ([lindex $l 2])" }
}
set ndrc [lindex [lsearch -inline -glob $mres "drccount *"] 1]
if {[llength $notmag]} {
    report FAIL drc_magic "cells not read from cells/*/*.mag: [join $notmag {, }]"
} elseif {$ndrc == 0} {
    report PASS drc_magic "drc(full) 0 errors on the merged block (latch-up LU.2/LU.3 included)"
} else {
    set ex [lmap l [lrange [lsearch -all -inline -glob $mres "drc *"] 0 4] {lassign $l - w x1 y1 x2 y2; format "%s at (%s,%s)-(%s,%s)" $w $x1 $y1 $x2 $y2}]
    report FAIL drc_magic "drc(full) $ndrc errors (um): [join $ex {; }]"
}

# --- 3. KLayout deck
set t [clock milliseconds]
set rdb [file join $mdir klayout.lyrdb]
run $mdir $mdir/klayout.log {*}[kdrc_command $TECH $gds $TOP $rdb]
lap klayout $t
if {![file exists $rdb]} {
    report FAIL drc_klayout "no report from the KLayout deck (see $mdir/klayout.log)"
} else {
    set items [kdrc_where $rdb]
    if {[llength $items] == 0} {
        report PASS drc_klayout "sky130A_mr.drc feol beol offgrid: 0 violations on the merged block"
    } else {
        report FAIL drc_klayout "sky130A_mr.drc: [llength $items] violations (um): [join [lrange $items 0 4] {; }]"
    }
}

# --- 4. netgen LVS: Magic-extracted block against OpenROAD's write_cdl with our cell netlists
set t [clock milliseconds]
set ldir [file join $outdir lvs]
file delete -force $ldir; file mkdir $ldir
set sch ""
foreach f $masters { append sch [slurp $f] "\n" }
append sch [slurp [file join $rdir $TOP.cdl]]
spit [file join $ldir $TOP.sch.spice] $sch
run $ldir $ldir/netgen.log {*}[lvs_command $TECH [file join $mdir $TOP.spice] $TOP $TOP.sch.spice $TOP $ldir/lvs.comp]
lap netgen $t
# supply pins that a cell's devices do not touch (a header's VGND and VNB, an always-on buffer's VPWR
# rail) are "disconnected nodes" of that cell's comparison: passed as in the kit's cell LVS (kit/
# zvqa.tcl: the cell's supply ports), here the supply pins of the library's LEF
set passnets {}
dict for {m mm} $macros { foreach p [libread::supply_pins $mm] { lappend passnets [lindex $p 0] } }
lassign [lvs_verdict $ldir/lvs.comp [lsort -unique $passnets]] ok fr bad
set comp [expr {[file exists $ldir/lvs.comp] ? [slurp $ldir/lvs.comp] : ""}]
set nlog [expr {[file exists $ldir/netgen.log] ? [slurp $ldir/netgen.log] : ""}]
set counts [lindex [regexp -all -inline -line {^Circuit 1 contains \d+ devices, Circuit 2 contains \d+ devices\.} "$comp\n$nlog"] end]
if {$ok} {
    report PASS lvs "netgen: Circuits match uniquely ($counts)"
} else {
    report FAIL lvs "netgen: $fr [join [lrange $bad 0 2] { | }] (see $ldir/lvs.comp)"
}

# --- 5. the virtual rails on the extracted block (flow/vrail_check.tcl): each its own node, fed
# only through header channels
set t [clock milliseconds]
catch {exec tclsh [file join $root flow vrail_check.tcl] $def [file join $mdir $TOP.spice] [join $libs ,] 2>@1} vres
spit [file join $mdir vrail_check.txt] "$vres\n"
lap vrail_check $t
set vline [lsearch -inline -regexp [split $vres "\n"] {^(PASS|FAIL) block virtual_rails }]
if {$vline eq ""} {
    report FAIL virtual_rails "flow/vrail_check.tcl gave no verdict (see $mdir/vrail_check.txt)"
} else { puts $vline; flush stdout }

# --- 6. OpenSTA on the routed netlist with the Liberty and OpenRCX parasitics
set t [clock milliseconds]
set env(ZV_LIB) $lib; set env(ZV_VERILOG) [file join $rdir $TOP.routed.v]
set env(ZV_SPEF) [file join $rdir $TOP.spef]; set env(ZV_TOP) $TOP
set rc [run $rdir $rdir/sta.log sta -no_init -exit [file join $root flow sta.tcl]]
lap sta $t
set sl [slurp $rdir/sta.log]
if {$rc == 0 && [regexp -line {^ZV_STA worst (\S+) from (\S+) to (\S+) slack (\S+) period (\S+)} $sl -> arr sp ep slack per]} {
    set lt "Liberty [join [lmap l $libs {file tail $l}] { + }][expr {$provisional ? " (PROVISIONAL constant delays for the cells it holds: [join [provisional_cells $libs] {, }])" : ""}]"
    report PASS sta [format "OpenSTA, %s, OpenRCX SPEF: longest path %.3f ns %s -> %s" $lt $arr $sp $ep]
} else {
    report FAIL sta "OpenSTA did not report a path (see $rdir/sta.log)"
}
finish
