#!/usr/bin/env tclsh
# Sleep bench of a switched row on Magic-extracted netlists.
#   tclsh cells/hdr_1/bench_sleep.tcl [OUTDIR]     (default build/sleep_bench; needs magic, ngspice)
# Rows (N, abutting, extracted flat with C so the shared nwell, rails and KAPWR strip are real):
#   row_h1     = zv7t__tapkapwr | zv7t__hdr_1 | zv7t__aobuf_2 | zv7t__inv_1
#   row_h4     = zv7t__tapkapwr | zv7t__hdr_4 | zv7t__aobuf_2 | zv7t__inv_1
#   row_h1_x16 = zv7t__tapkapwr | zv7t__hdr_1 | zv7t__aobuf_2 | 16 x zv7t__inv_1
#   row_h4_x64 = zv7t__tapkapwr | zv7t__hdr_4 | zv7t__aobuf_2 | 4 x (16 x zv7t__inv_1, zv7t__tapkapwr)
#   row_h1_x16_tap = row_h1_x16 with zv7t__tap instead of zv7t__tapkapwr (planted fault: the
#                ordinary tap puts the nwell on the virtual VPWR rail)
# (one inv_1 leaks less than the header's own off current, so row_h1/row_h4 show where such a rail
# settles; the x16/x64 rows give the header a logic load that can pull the rail down)
# KAPWR = 1.8 V, VGND = 0. The always-on buffer drives the header's SLEEP (SLP_IN -> aobuf A,
# aobuf X -> hdr SLEEP); inv_1's input is held at 0 (its Y follows VPWR: the worst case for the
# rail's discharge). SLP_IN rises at 50 ns; the row sleeps until TSTOP.
# Simulator settings: gmin 1e-18 S (ngspice's default 1e-12 S across every junction is a
# 1 TOhm resistor that, at these fA-pA leakages, would set the rail's level by itself), gear
# integration (trapezoidal rings on the 1-ohm SLEEP wire over long steps), and two phases:
# phase 1 the SLEEP edge and the first T1 = 10 us (1 ns steps, abstol 1e-15 A); phases 2 (to 1 s)
# and 3 (to TSTOP = 1e5 s) each from the previous phase's last state of every node (.ic, uic)
# with SLEEP held (abstol 1e-18 A, chgtol 1e-22 C: the rail's charge is fC and its currents fA).
# Measured at tt, -40/27/125 C:
#   - VPWR minimum in sleep, time from SLEEP's rise to VPWR < 0.1 V (extracted C only, and with a
#     stated extra rail capacitance CX), VPWR at the end of the run;
#   - header on-resistance: DC, SLEEP low, a current sink ILOAD from VPWR: R = (KAPWR - VPWR)/ILOAD;
#   - every junction of the extracted row in sleep: pfet S/D - body, nfet body - S/D, nwell -
#     substrate (substrate - nwell): the largest forward bias over the whole sleep window (from
#     SLP_IN's rise) and at its end (steady sleep).
set root [file normalize [file join [file dirname [info script]] .. ..]]
set out [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build sleep_bench]}]]
file mkdir $out
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} { puts stderr "PDK_ROOT is not set (the sky130A kit lies under it)"; exit 1 }
set pdk $env(PDK_ROOT)
set tech [file join $pdk sky130A libs.tech]
set TSTOP [expr {[info exists env(TSTOP)] ? $env(TSTOP) : "1e5"}]
set TSLP 50n
set T1 1e-5
set CX 100f
set TEMPS [expr {[info exists env(TEMPS)] ? $env(TEMPS) : {-40 27 125}}]
set ILOAD {row_h1 50u row_h4 200u row_h1_x16 50u row_h4_x64 200u row_h1_x16_tap 50u}
set ROWS [expr {[info exists env(ROWS)] ? $env(ROWS) : {row_h1 row_h4 row_h1_x16 row_h4_x64 row_h1_x16_tap}}]

proc spit {p s} { set f [open $p w]; puts -nonewline $f $s; close $f }
proc slurp {p} { set f [open $p]; set s [read $f]; close $f; return $s }
# .spiceinit in DIR: the PDK's spinit and one ngspice thread (benches may run side by side)
proc spiceinit {dir} { spit [file join $dir .spiceinit] "[slurp [file join $::tech ngspice spinit]]\nset num_threads=1\n" }

# ---- 1. Magic: rows, labels for the bench's nets (a piece of the same layer over the cell's
#         shape, labelled in the row cell), flat extraction with C
set cells {hdr_1 hdr_4 aobuf_2 tapkapwr inv_1 tap}
set m ""
foreach c $cells { append m "addpath [file join $root cells $c]\n" }
append m {
proc lab {name layer x1 y1 x2 y2} {
    box values [expr {$x1/5}]i [expr {$y1/5}]i [expr {$x2/5}]i [expr {$y2/5}]i
    paint $layer
    label $name FreeSans 0.1 0 0 0 c $layer
}
proc row {name cells} {
    file delete -force $name.mag
    set x 0
    set at {}
    set invs {}
    foreach c $cells {
        load $c -silent
        set fb [property FIXED_BBOX]
        set w [expr {[lindex $fb 2]-[lindex $fb 0]}]
        load $name -silent
        snap internal
        box values 0 0 0 0
        getcell $c child 0 0 parent ${x}i 0i
        if {![dict exists $at $c]} { dict set at $c [expr {$x*5}] }
        if {$c eq "zv7t__inv_1"} { lappend invs [expr {$x*5}] }
        incr x $w
    }
    load $name
    snap internal
    # rails and KAPWR strip at the left tap / header
    lab VPWR metal1 0 2210 460 2550
    lab VGND metal1 0 -170 460 170
    set h [dict get $at [lindex $cells 1]]
    lab KAPWR metal2 $h 1810 [expr {$h+460}] 2310
    if {[lindex $cells 1] eq "zv7t__hdr_1"} {
        lab SLEEP locali [expr {$h+425}] 595 [expr {$h+955}] 1185
    } else {
        lab SLEEP locali [expr {$h+1125}] 855 [expr {$h+3015}] 1185
    }
    set a [dict get $at zv7t__aobuf_2]
    lab SLP_IN locali [expr {$a+1785}] 855 [expr {$a+1975}] 1185
    lab SLP_X locali [expr {$a+605}] 935 [expr {$a+935}] 1105
    # every inverter's input on the one net INA (held at 0), the first inverter's output is INY
    foreach i $invs { lab INA locali [expr {$i+390}] 855 [expr {$i+560}] 1185 }
    set i [lindex $invs 0]
    lab INY locali [expr {$i+820}] 325 [expr {$i+990}] 2055
    save $name
    select top cell
    extract path .
    extract style ngspice()
    extract all
    ext2spice hierarchy off
    ext2spice cthresh 0
    ext2spice scale off
    ext2spice -o $name.spice
}
proc invs {n} { lrepeat $n zv7t__inv_1 }
row row_h1     {zv7t__tapkapwr zv7t__hdr_1 zv7t__aobuf_2 zv7t__inv_1}
row row_h4     {zv7t__tapkapwr zv7t__hdr_4 zv7t__aobuf_2 zv7t__inv_1}
row row_h1_x16 [concat {zv7t__tapkapwr zv7t__hdr_1 zv7t__aobuf_2} [invs 16]]
row row_h4_x64 [concat {zv7t__tapkapwr zv7t__hdr_4 zv7t__aobuf_2} [invs 16] zv7t__tapkapwr [invs 16] zv7t__tapkapwr [invs 16] zv7t__tapkapwr [invs 16]]
row row_h1_x16_tap [concat {zv7t__tap zv7t__hdr_1 zv7t__aobuf_2} [invs 16]]
quit -noprompt
}
spit [file join $out ext.tcl] $m
exec sh -c "cd '$out' && magic -dnull -noconsole -rcfile '$tech/magic/sky130A.magicrc' ext.tcl > ext.log 2>&1"
spiceinit $out

# ---- 2. netlists: devices and nets
proc devices {net} {
    set ds {}
    foreach l [split [slurp $net] "\n"] {
        if {[regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__\S+)} $l -> d g s b model]} {
            lappend ds [list $d $g $s $b $model]
        }
    }
    return $ds
}
proc vn {n} { return "v([string tolower $n])" }

set results {}
# one ngspice run; returns its log
proc ngrun {out tag deck} {
    spit [file join $out $tag.spice] $deck
    catch {exec sh -c "cd '$out' && ngspice -b $tag.spice 2>&1"} log
    spit [file join $out $tag.log] $log
    return $log
}
proc meas {log key} {
    if {[regexp -line "^$key\\s*=\\s*(\\S+)" $log -> v]} { return $v }
    return none
}
# data file of wrdata (single scale, vector names): {header rows}
proc readdat {f} {
    set lines [split [string trim [slurp $f]] "\n"]
    set hdr [lmap h [lindex $lines 0] {string tolower $h}]
    return [list $hdr [lrange $lines 1 end]]
}
foreach row $ROWS {
    set net [file join $out $row.spice]
    # ext2spice marks floating capacitors with a "**FLOATING" comment that ngspice reads as a parameter
    set body [regsub -all -nocase {\s*\*\*floating} [slurp $net] ""]
    set body [regsub -all -line {^\.end\s*$} $body ""]
    set devs [devices $net]
    # every node of the netlist (devices and capacitors): phase 2 starts from all of them
    set allnodes {}
    foreach l [split $body "\n"] {
        if {[regexp {^[Xx]\S* (\S+) (\S+) (\S+) (\S+) } $l -> a b c d]} { lappend allnodes $a $b $c $d }
        if {[regexp {^[Cc]\S* (\S+) (\S+) } $l -> a b]} { lappend allnodes $a $b }
    }
    set allnodes [lsort -unique [lsearch -all -inline -not -exact $allnodes 0]]
    set sub [expr {[regexp -nocase {\mVSUBS\M} $body] ? "VVSUBS VSUBS 0 0\n" : ""}]
    # junctions: {p-side n-side what}
    set checks {}
    foreach d $devs {
        lassign $d dd g s b model
        foreach t [list $dd $s] {
            if {[string match *pfet* $model]} { lappend checks [list $t $b "p+ $t in nwell $b"] } else { lappend checks [list $b $t "n+ $t in p-well $b"] }
        }
        if {[string match *pfet* $model]} { lappend checks [list VGND $b "substrate to nwell $b"] }
    }
    set checks [lsort -unique $checks]
    foreach temp $TEMPS {
        foreach cx [list 0 $CX] {
            set tag ${row}_T${temp}_C$cx
            set head "* sleep bench $row T=$temp extra rail C=$cx\n.lib $tech/combined/sky130.lib.spice tt\n.temp $temp\n$body\n"
            append head "VKAPWR KAPWR 0 1.8\nVVGND VGND 0 0\n$sub"
            append head "RWIRE SLP_X SLEEP 1\nVINA INA 0 0\n"
            if {$cx ne "0"} { append head "CX VPWR 0 $cx\n" }
            # phase 1: the SLEEP edge and the first T1 (ns steps)
            set k $head
            append k "VSLP SLP_IN 0 PWL(0 0 $TSLP 0 [expr {[string trimright $TSLP n]+0.1}]n 1.8)\n"
            append k ".option gmin=1e-18 method=gear abstol=1e-15 chgtol=1e-19\n.tran 1n $T1\n"
            append k ".control\nset wr_singlescale\nset wr_vecnames\nrun\n"
            append k "meas tran vkick max v(vpwr) from=$TSLP to=$T1\n"
            append k "meas tran ikawake find i(vkapwr) at=40n\n"
            append k "meas tran tlow1 when v(vpwr)=0.1 fall=1\n"
            append k "wrdata ${tag}_p1.dat [join [lmap n $allnodes {vn $n}] { }]\n.endc\n.end\n"
            set log1 [ngrun $out ${tag}_p1 $k]
            lassign [readdat [file join $out ${tag}_p1.dat]] h1 d1
            # phases 2 and 3: SLEEP held, each from the previous phase's last state of every node
            # (.ic, uic): 10 us .. 1 s, then 1 s .. TSTOP (ngspice's first step scales with the span)
            set phases [list [list 1 $h1 $d1 0 $log1]]
            set off $T1
            set tol "abstol 1e-18 A"
            foreach {pn span} [list 2 1 3 [expr {$TSTOP - 1}]] {
                lassign [lindex $phases end] - hp dp
                set lastv [lindex $dp end]
                # .ic needs the netlist's spelling of each node
                set ic {}
                foreach n $allnodes {
                    set i [lsearch -exact $hp [string tolower [vn $n]]]
                    if {$i >= 0} { lappend ic "v($n)=[lindex $lastv $i]" }
                }
                set k $head
                append k "VSLP SLP_IN 0 1.8\n.option gmin=1e-18 method=gear abstol=1e-18 chgtol=1e-22\n"
                append k ".ic [join $ic { }]\n.tran [expr {$span/1e4}] $span uic\n"
                append k ".control\nset wr_singlescale\nset wr_vecnames\nrun\n"
                append k "meas tran vmin min v(vpwr) from=0 to=$span\n"
                append k "meas tran tlow when v(vpwr)=0.1 fall=1\n"
                append k "meas tran vend find v(vpwr) at=$span\n"
                append k "meas tran vsleep find v(sleep) at=$span\n"
                append k "meas tran iksleep find i(vkapwr) at=$span\n"
                append k "wrdata ${tag}_p$pn.dat [join [lmap n $allnodes {vn $n}] { }]\n.endc\n.end\n"
                # if ngspice gives up ("Timestep too small"), retry with looser tolerances; say which
                set log [ngrun $out ${tag}_p$pn $k]
                foreach {a c} {1e-16 1e-20 1e-15 1e-19 1e-12 1e-14} {
                    if {![regexp {Timestep too small} $log]} break
                    set k [regsub {abstol=\S+ chgtol=\S+} $k "abstol=$a chgtol=$c"]
                    if {$pn == 3 || $tol eq "abstol 1e-18 A"} { set tol "abstol $a A (phase $pn)" }
                    set log [ngrun $out ${tag}_p$pn $k]
                }
                lassign [readdat [file join $out ${tag}_p$pn.dat]] hh dd
                lappend phases [list $pn $hh $dd $off $log]
                set off [expr {$off + $span}]
            }
            set tsl [expr {[string trimright $TSLP n]*1e-9}]
            set r [dict create]
            dict set r vkick [meas $log1 vkick]
            dict set r ikawake [meas $log1 ikawake]
            set logl [lindex $phases end 4]
            foreach key {vend vsleep iksleep} { dict set r $key [meas $logl $key] }
            set vmin 1e9
            set tlow none
            set t1 [meas $log1 tlow1]
            if {$t1 ne "none"} { set tlow [expr {$t1 - $tsl}] }
            foreach ph $phases {
                lassign $ph pn hp dp poff plog
                set iv [lsearch -exact $hp v(vpwr)]
                foreach line $dp { if {[lindex $line 0] + $poff >= $tsl} { set vmin [expr {min($vmin, [lindex $line $iv])}] } }
                if {$pn > 1 && $tlow eq "none"} {
                    set tt [meas $plog tlow]
                    if {$tt ne "none"} { set tlow [expr {$tt + $poff - $tsl}] }
                }
            }
            dict set r vmin $vmin
            dict set r tlow $tlow
            # junctions over all phases (t from SLP_IN's rise), and at the end (steady sleep)
            set worst -99; set wwhat ""; set tover 0.0
            set tprev ""; set overprev 0
            foreach ph $phases {
                lassign $ph pn h d off
                set col [dict create]
                set i 0
                foreach hh $h { dict set col $hh $i; incr i }
                foreach line $d {
                    set t [expr {[lindex $line 0] + $off}]
                    if {$t < $tsl} continue
                    if {$tprev ne "" && $overprev} { set tover [expr {$tover + $t - $tprev}] }
                    set tprev $t; set overprev 0
                    foreach c $checks {
                        lassign $c pside nside what
                        set vp [expr {$pside eq "VGND" ? 0.0 : [lindex $line [dict get $col [string tolower [vn $pside]]]]}]
                        set vq [lindex $line [dict get $col [string tolower [vn $nside]]]]
                        set fb [expr {$vp - $vq}]
                        if {$fb > $worst} { set worst $fb; set wwhat "$what at t=[format %.3g $t] s" }
                        if {$fb > 0.1} { set overprev 1 }
                        set last($what) $fb
                    }
                }
            }
            set lworst -99; set lwhat ""
            foreach {what fb} [array get last] { if {$fb > $lworst} { set lworst $fb; set lwhat $what } }
            array unset last
            dict set r fwd $worst
            dict set r fwdwhat $wwhat
            dict set r tover $tover
            dict set r fwdend $lworst
            dict set r fwdendwhat $lwhat
            dict set r njunc [llength $checks]
            dict set r tol $tol
            if {$cx eq "0"} {
                # on-resistance: DC, SLEEP low, ILOAD drawn from VPWR
                set il [dict get $ILOAD $row]
                set k "* on-resistance $row T=$temp\n.lib $tech/combined/sky130.lib.spice tt\n.temp $temp\n$body\n"
                append k "VKAPWR KAPWR 0 1.8\nVVGND VGND 0 0\n$sub"
                append k "VSLP SLP_IN 0 0\nRWIRE SLP_X SLEEP 1\nVINA INA 0 0\nILOAD VPWR 0 DC $il\n"
                append k ".control\nop\nprint v(kapwr)-v(vpwr)\nprint v(sleep)\n.endc\n.end\n"
                set log [ngrun $out ron_${row}_T$temp $k]
                set drop none
                regexp -line {^v\(kapwr\)-v\(vpwr\)\s*=\s*(\S+)} $log -> drop
                dict set r iload $il
                dict set r drop $drop
            }
            dict set results $row $temp $cx $r
            puts "$row T=$temp CX=$cx $r"
        }
    }
}
spit [file join $out results.tcl] $results
# header on-resistance on the R+C-extracted cell alone (as the kit extracts it): SLEEP = 0,
# KAPWR = VPB = 1.8 V, ILOAD from the VPWR port
set m ""
foreach c {hdr_1 hdr_4} { append m "addpath [file join $root cells $c]\n" }
append m {
foreach c {zv7t__hdr_1 zv7t__hdr_4} {
    load $c
    select top cell
    extract path .
    extract style ngspice()
    extract do resistance
    extract all
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice -o $c.rc.spice
    extract no resistance
}
quit -noprompt
}
file mkdir [file join $out rc]
spit [file join $out rc ext_rc.tcl] $m
exec sh -c "cd '$out/rc' && magic -dnull -noconsole -rcfile '$tech/magic/sky130A.magicrc' ext_rc.tcl > ext_rc.log 2>&1"
spiceinit [file join $out rc]
set ronrc {}
foreach {c il} {hdr_1 50u hdr_4 200u} {
    foreach temp $TEMPS {
        set k "* R_on of zv7t__$c, R+C extracted\n.lib $tech/combined/sky130.lib.spice tt\n.temp $temp\n"
        append k ".include zv7t__$c.rc.spice\nX1 KAPWR SLEEP VPWR 0 KAPWR 0 zv7t__$c\n"
        append k "VK KAPWR 0 1.8\nVS SLEEP 0 0\nIL VPWR 0 DC $il\n.control\nop\nprint v(kapwr)-v(vpwr)\n.endc\n.end\n"
        set log [ngrun [file join $out rc] ron_${c}_T$temp $k]
        set drop none
        regexp -line {^v\(kapwr\)-v\(vpwr\)\s*=\s*(\S+)} $log -> drop
        set ohm [expr {$drop eq "none" ? "-" : [format %.0f [expr {$drop/[string map {u e-6} $il]}]]}]
        lappend ronrc [list $c $temp $il $drop $ohm]
        puts "R_on RC zv7t__$c T=$temp ILOAD=$il drop=$drop R=$ohm"
    }
}

# table (the numbers of cells/hdr_1/sleep.md)
proc f3 {v {scale 1} {fmt %.3f}} { if {$v eq "none"} { return "-" }; return [format $fmt [expr {$v*$scale}]] }
set md "| row | T (C) | extra C on VPWR | VPWR peak after SLEEP edge (V) | VPWR min in sleep (V) | VPWR at 1e5 s (V) | time to VPWR < 0.1 V | I(KAPWR) awake / sleep (pA) | worst forward bias in sleep window (V), where | time > 0.1 V (s) | worst forward bias, steady sleep (V) | header drop at ILOAD (V) -> R_on (ohm) |\n"
append md "|---|---|---|---|---|---|---|---|---|---|---|---|\n"
foreach row [dict keys $results] {
    foreach temp [dict keys [dict get $results $row]] {
        foreach cx [dict keys [dict get $results $row $temp]] {
            set r [dict get $results $row $temp $cx]
            set tl [expr {[dict get $r tlow] eq "none" ? "never (> 1e5 s)" : [format %.3g [dict get $r tlow]]}]
            set ron "-"
            if {[dict exists $r drop] && [dict get $r drop] ne "none"} {
                set il [string map {u e-6} [dict get $r iload]]
                set ron "[f3 [dict get $r drop]] at [dict get $r iload]A -> [format %.0f [expr {[dict get $r drop]/$il}]]"
            }
            regsub { at t=.*} [dict get $r fwdwhat] {} where
            append md "| $row | $temp | [expr {$cx eq "0" ? "none" : $cx}] | [f3 [dict get $r vkick]] | [f3 [dict get $r vmin]] | [f3 [dict get $r vend]] | $tl | [f3 [dict get $r ikawake] -1e12 %.2f] / [f3 [dict get $r iksleep] -1e12 %.2f] | [f3 [dict get $r fwd]] ($where) | [format %.3g [dict get $r tover]] | [f3 [dict get $r fwdend]] | $ron |\n"
        }
    }
}
append md "\n| header (R+C extracted alone) | T (C) | ILOAD | KAPWR - VPWR (V) | R_on (ohm) |\n|---|---|---|---|---|\n"
foreach x $ronrc { lassign $x c temp il drop ohm; append md "| zv7t__$c | $temp | ${il}A | [f3 $drop] | $ohm |\n" }
spit [file join $out results.md] $md
puts $md
