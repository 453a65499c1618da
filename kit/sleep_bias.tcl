#!/usr/bin/env tclsh
# Steady sleep of a switched row: no junction forward-biased by more than FWD_MAX.
#   usage: tclsh kit/sleep_bias.tcl OUTDIR TAPDIR CELLDIR...
# The row is TAPDIR's cell, then the cells in the order given (cells with the true supply KAPWR
# first, so that their met2 strips abut into one), abutting, orientation N, built in Magic and
# extracted flat with C (the shared nwell, rails and KAPWR strip are the layout's, not the bench's).
# Every signal port gets a net of its own (<port>_<k>, k the cell's place); a power switch's
# inputs sit at the level its model calls off, every other input at 0, outputs float. KAPWR at
# VDD, VGND = substrate = 0, VPWR (the virtual rail) and every well left to the cells. DC operating
# point (steady sleep) at tt, 1.80 V, -40 / 27 / 125 C, gmin 1e-18 (ngspice's default 1e-12 S
# across every junction would set a floating rail's level by itself; cells/hdr_1/sleep.md: the
# transient bench settles to this op within 1 mV). Junctions from the extracted devices: every
# pfet source/drain to its body, every nfet body to its source/drain, substrate to every nwell.
# First the well plan from the extracted connectivity: every p+ diffusion on the true supply in an
# nwell on the true supply (else the row fails before the op).
# Prints one line: PASS|FAIL <row> sleep_bias <worst forward bias per temperature, where>.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root kit zvqa.tcl]
set FWD_MAX [spec::num sleep_bias.forward]
set TEMPS {-40 27 125}
set VDD 1.80

lassign $argv out tapdir
set dirs [lrange $argv 2 end]
set out [file normalize $out]
file mkdir $out
set cds {}
foreach d [concat [list $tapdir] $dirs] {
    if {[catch {cell_inputs $d} c]} { puts "ERROR $c"; exit 1 }
    lappend cds $c
}
set rowname row_[join [lmap c $cds {regsub "^${::zv7t::lib}__" [dict get $c name] ""}] _]
if {[string length $rowname] > 60} { set rowname row_[llength $cds]cells_[regsub "^${::zv7t::lib}__" [dict get [lindex $cds 0] name] ""] }

# ---- Magic: the row, a label on every port shape, flat extraction with C
set m ""
foreach c $cds { append m "addpath [dict get $c dir]\n" }
append m "set ::labs {}\n"
set x 0
set places {}
set k 0
foreach c $cds {
    set mg [mag::read [dict get $c mag]]
    lassign [dict get $mg bbox] x1 y1 x2 y2
    set w [expr {($x2 - $x1) * 5}]
    foreach p [zvrow::mag_ports [dict get $c mag]] {
        lassign [port_kind $p] kind
        set pn [dict get $p name]
        # wells are named by what the layout ties them to (a label would rename that net)
        if {[dict get $p layer] in {nwell pwell}} continue
        set net [expr {$kind eq "supply" ? $pn : "${pn}_$k"}]
        append m [format "lappend ::labs {%s %s %d %d %d %d}\n" $net [dict get $p layer] \
            [expr {$x + [dict get $p x1]}] [dict get $p y1] [expr {$x + [dict get $p x2]}] [dict get $p y2]]
    }
    lappend places [dict get $c name] $x
    set x [expr {$x + $w}]
    incr k
}
append m "set ::places [list $places]\nset ::row $rowname\n"
append m {
load $::row -silent
snap internal
foreach {c x} $::places {
    box values 0 0 0 0
    getcell $c child 0 0 parent [expr {$x/5}]i 0i
}
# flattened without the cells' own labels: every net is named by the labels below or by what
# it is tied to (a cell's VPB label on its nwell would otherwise rename the true supply's net)
save $::row
select top cell
flatten -nolabels ${::row}_flat
load ${::row}_flat
set ::row ${::row}_flat
foreach l $::labs {
    lassign $l net layer x1 y1 x2 y2
    box values [expr {$x1/5}]i [expr {$y1/5}]i [expr {$x2/5}]i [expr {$y2/5}]i
    paint $layer
    label $net FreeSans 0.1 0 0 0 c $layer
}
save $::row
select top cell
extract path .
extract style ngspice()
extract all
ext2spice hierarchy off
ext2spice cthresh 0
ext2spice scale off
ext2spice -o $::row.spice
quit -noprompt
}
spit [file join $out ext.tcl] $m
file delete -force [file join $out $rowname.spice]
lassign [run sh -c "cd '$out' && magic -dnull -noconsole -rcfile '$::MAGICRC' ext.tcl > ext.log 2>&1"] rc log
set net [file join $out ${rowname}_flat.spice]
if {![file exists $net]} { puts "FAIL $rowname sleep_bias Magic wrote no netlist (see $out/ext.log)"; exit 1 }

# ---- the inputs: a switch's at its model's off level, the rest at 0
set inputs [dict create]
set k 0
foreach c $cds {
    set sch [xschem_netlist $c $out]
    lassign [pininfo $sch [dict get $c name]] ins outs
    set swo [model_supply_outputs $c]
    set off [lrepeat [llength $ins] 0]
    if {[llength $swo] && [llength $ins]} {
        set lv [dict map {p l} [dict remove [supply_levels $c] {*}$swo] {expr {$l eq "vdd" ? 1 : 0}}]
        set n [llength $ins]
        set off ""
        for {set i 0} {$i < (1<<$n)} {incr i} {
            set st [vec_bits $i $n]
            if {[lindex [model_run $c $out $ins [list [lindex $swo 0]] [list $st] tbsw $lv] 0] ne "1"} { set off $st; break }
        }
        if {$off eq ""} { puts "FAIL $rowname sleep_bias [dict get $c name]: its model never switches [lindex $swo 0] off"; exit 1 }
    }
    foreach p $ins b $off { dict set inputs ${p}_$k [expr {$b ? $VDD : 0}] }
    incr k
}

# ---- ngspice: the op at each temperature, every node printed
set body [regsub -all -nocase {\s*\*\*floating} [slurp $net] ""]
set body [regsub -all -line {^\.end\s*$} $body ""]
# node names ngspice's v() cannot take (Magic's inst/a_1_2#): plain names of their own
set ren [dict create]
set body [join [lmap l [split $body "\n"] {
    if {[regexp {^[XCR]} $l]} {
        set l [join [lmap w [split $l " "] {
            if {[regexp {[/#]} $w]} {
                if {![dict exists $ren $w]} { dict set ren $w zn[dict size $ren] }
                set w [dict get $ren $w]
            }
            set w
        }] " "]
    }
    set l
}] "\n"]
set devs {}
set nodes {}
foreach l [split $body "\n"] {
    if {[regexp {^X\S* (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__\S+)} $l -> d g s b model]} {
        lappend devs [list $d $g $s $b $model]
        lappend nodes $d $s $b
    }
}
set nodes [lsort -unique [lsearch -all -inline -not -exact $nodes 0]]
set inv [dict create]
dict for {a b} $ren { dict set inv $b $a }
set checks {}
foreach dv $devs {
    lassign $dv d g s b model
    foreach t [list $d $s] {
        set tn [expr {[dict exists $inv $t] ? [dict get $inv $t] : $t}]; set bn [expr {[dict exists $inv $b] ? [dict get $inv $b] : $b}]
        if {[string match *pfet* $model]} { lappend checks [list $t $b "p+ $tn in nwell $bn"] } else { lappend checks [list $b $t "n+ $tn in p-well $bn"] }
    }
    if {[string match *pfet* $model]} { lappend checks [list VGND $b "substrate to nwell [expr {[dict exists $inv $b] ? [dict get $inv $b] : $b}]"] }
}
set checks [lsort -unique $checks]
# the well plan, from the extracted connectivity: a p+ diffusion on the true supply must sit in an
# nwell on the true supply; in an nwell on the virtual rail it is forward-biased as soon as the
# rail falls in sleep (cells/hdr_1/sleep.md: 0.41 V at -40 C with the ordinary tap), and the op of
# such a row has no dependable DC solution at these currents (the rail is held by a diode at pA)
set wrong {}
foreach dv $devs {
    lassign $dv dd g s b model
    if {![string match *pfet* $model]} continue
    foreach t [list $dd $s] {
        if {$t eq $::zv7t::KAPWR && $b ne $::zv7t::KAPWR} {
            lappend wrong "p+ on $::zv7t::KAPWR in nwell [expr {[dict exists $inv $b] ? [dict get $inv $b] : $b}]"
        }
    }
}
if {[llength $wrong]} {
    puts "FAIL $rowname sleep_bias well plan: [join [lsort -unique $wrong] {; }] (forward-biased whenever that nwell's rail falls below $::zv7t::KAPWR in sleep)"
    exit 1
}
set d "* sleep bias $rowname\n.lib [spice_models [list $net]] tt\n$body\n"
append d "V$::zv7t::KAPWR $::zv7t::KAPWR 0 $VDD\nVVGND VGND 0 0\n"
if {[regexp -nocase {\mVSUBS\M} $body]} { append d "VVSUBS VSUBS 0 0\n" }
dict for {n v} $inputs {
    if {[regexp -nocase "\\m$n\\M" $body]} { append d "VIN_$n $n 0 $v\n" }
}
proc nodekey {t n} { return n_[string map {- m} $t]_[string tolower [regsub -all {[^A-Za-z0-9_]} $n _]] }
proc prints {t nodes} {
    set p ""
    foreach n $nodes { append p [format "let %s = v(%s)\nprint %s\n" [nodekey $t $n] $n [nodekey $t $n]] }
    return $p
}
proc ngrun {out name deck} {
    spit [file join $out $name.spice] $deck
    lassign [run sh -c "cd '$out' && ngspice -b '$name.spice'"] rc log
    spit [file join $out $name.log] $log
    return $log
}
spiceinit $out
# gmin continuation per temperature. A latch powered from the true supply (a retention flop's
# balloon) and a floating virtual rail held by pA: at gmin 1e-18 ngspice's own stepping found no
# op from a cold start (-40 C), and the rail moves with gmin (1.40 V at 1e-12, 0.91 V at 1e-18).
# Each op of GMIN_LADDER starts from the one before (.nodeset on every node); the last one, at
# 1e-18, must be a DC solution of ngspice's own (no transient fallback), else the check fails.
set GMIN_LADDER {1e-12 1e-14 1e-16 1e-17 3e-18 1e-18}
set log ""
foreach t $TEMPS {
    set ns ""
    foreach g $GMIN_LADDER {
        set tn op_[string map {- m} $t]C_$g
        set l [ngrun $out $rowname.$tn "$d$ns.control\noption temp=$t gmin=$g abstol=1e-19\nop\n[prints $t $nodes].endc\n.end\n"]
        set ns ""
        foreach n $nodes {
            if {[regexp -line "^[nodekey $t $n]\\s*=\\s*(\\S+)" $l -> val]} { append ns ".nodeset v($n)=$val\n" }
        }
    }
    if {[regexp -line {^Note: Transient op started} $l]} {
        puts "FAIL $rowname sleep_bias ${t}C: the op at gmin $g reached only by ngspice's transient fallback (no DC solution; see $out/$rowname.$tn.log)"
        exit 1
    }
    append log $l
}
set parts {}; set bad {}
foreach t $TEMPS {
    set worst -99; set where ""
    foreach ch $checks {
        lassign $ch ps ns what
        set v {}
        foreach n [list $ps $ns] {
            if {$n eq "VGND"} { lappend v 0.0; continue }
            set key [nodekey $t $n]
            if {![regexp -line "^$key\\s*=\\s*(\\S+)" $log -> val]} { puts "FAIL $rowname sleep_bias ${t}C: no voltage of $n (see $out/$rowname.op_*.log)"; exit 1 }
            lappend v $val
        }
        set fb [expr {[lindex $v 0] - [lindex $v 1]}]
        if {$fb > $worst} { set worst $fb; set where $what }
    }
    lappend parts [format "%sC %.3f V (%s)" $t $worst $where]
    if {$worst > $FWD_MAX} { lappend bad [format "%sC %.3f V at %s" $t $worst $where] }
}
set what "[llength $checks] junctions of [join [lmap c $cds {dict get $c name}] { | }], steady sleep (DC op), KAPWR $VDD V"
if {[llength $bad]} {
    puts "FAIL $rowname sleep_bias forward bias over $FWD_MAX V: [join $bad {; }] ($what)"
    exit 1
}
puts "PASS $rowname sleep_bias worst forward bias <= $FWD_MAX V: [join $parts {; }] ($what)"
