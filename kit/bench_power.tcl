#!/usr/bin/env tclsh
# Power-cell bench: the headers zv7t__hdr_1 / zv7t__hdr_4 and the always-on buffer zv7t__aobuf_2,
# on their Magic R+C-extracted netlists as `zvqa check` writes them
# (build/qa/repo/cells/<c>/qa/zv7t__<c>.rc.spice), never the schematic.
#   tclsh kit/bench_power.tcl [REPORT]      (default reports/power_cells.md; `make reports/power_cells.md`)
# tt models, 1.80 V, -40 / 27 / 125 C, all in ONE ngspice process (models loaded once): every
# measurement has its own instance and its own KAPWR source, so one op / one tran serves all.
# Supplies as a switched row has them (zv7t__tapkapwr): nwell (VPB) on KAPWR, VNB = VGND = 0.
#   R_on      SLEEP = 0, ILOAD drawn from VPWR (DC): R = (KAPWR - VPWR) / ILOAD
#   off leak  SLEEP = 1.8 V, VPWR held at 0 V and at 1.8 V: current out of the KAPWR source; op at
#             two tolerances 100x apart, a value is printed only if they agree to LEAK_RES; at the
#             tighter op each printed value is split into channel, GIDL and junction from the
#             devices' own BSIM4 currents (kit/leak_split.tcl); the parts must add up to the
#             total, and to each supply's current, within LEAK_RES of the total (else an error)
#   wake-up   SLEEP falls (SLEW 20-80 %), VPWR starts at 0 V with CWAKE on it: SLEEP 50 % -> VPWR
#             90 % of VDD, and the peak current out of KAPWR
#   aobuf_2   A -> X 50-50 % delay at SLEW / CLOAD, and leakage from KAPWR, A low and high, with
#             VPWR at 1.8 V (row on) and 0 V (row off)
# Anchors read at run time from the kit's Liberty (never copied into the repository):
# sky130_fd_sc_hd__lpflow_clkbufkapwr_* and _isobufsrc_* area, A->X delay at the same
# slew / load (bilinear in the NLDM table), cell_leakage_power.
set t_start [::tcl::clock::milliseconds]
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root kit mag.tcl]
source [file join $root kit leak_split.tcl]
set report [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $root reports power_cells.md]}]]
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} { puts stderr "PDK_ROOT is not set (the sky130A kit lies under it)"; exit 1 }
set pdk $env(PDK_ROOT)
set tech [file join $pdk sky130A libs.tech]
set LIB [file join $pdk sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
set run [file join $root build power bench]
file mkdir $run

set VDD 1.8
set TEMPS {-40 27 125}
# 25 uA per 0.8 um finger: about 10 % of VDD across hdr_1 (the drop a switched rail is usually
# allowed), and the same current per finger for hdr_4 so the two R_on compare; as cells/hdr_1/sleep.md
set ILOAD {hdr_1 50e-6 hdr_4 200e-6}
# 1 pF per hdr_1-worth of conductance (4 pF on hdr_4): equal RC, so the wake-up times compare
set CWAKE {hdr_1 1e-12 hdr_4 4e-12}
# input slew 20-80 % (the Liberty's slew thresholds) and output load of the buffer, the hd anchors
# read at the same point
set SLEW 50e-12
set CLOAD 5e-15
# leakage: gmin/abstol of the two op runs, agreement needed, smallest current printed (as kit/domino.tcl)
set LEAK_OPTS {{gmin=1e-18 abstol=1e-19} {gmin=1e-20 abstol=1e-21}}
set LEAK_RES 0.01
set LEAK_FLOOR 1e-17
set ANCHORS {sky130_fd_sc_hd__lpflow_clkbufkapwr_1 sky130_fd_sc_hd__lpflow_clkbufkapwr_2
    sky130_fd_sc_hd__lpflow_isobufsrc_1 sky130_fd_sc_hd__lpflow_isobufsrc_2}

proc slurp {p} { set f [open $p r]; set s [read $f]; close $f; return $s }
proc spit {p s} { set f [open $p w]; puts -nonewline $f $s; close $f }

# ---- 1. extracted netlists and cell widths
set net [dict create]
foreach c {hdr_1 hdr_4 aobuf_2} {
    set f [file join $root build qa repo cells $c qa zv7t__$c.rc.spice]
    if {![file exists $f]} { puts stderr "$f missing: run `make reports/power_cells.md` (it extracts with ./zvqa check --only lvs cells/$c)"; exit 1 }
    set txt [slurp $f]
    if {![regexp -line "^\\.subckt zv7t__$c (.*)$" $txt -> ports]} { puts stderr "$f: no .subckt zv7t__$c line"; exit 1 }
    set ndev [regexp -all -line {^X\S+ .* sky130_fd_pr__} $txt]
    # devices: name -> {terms {d g s b} model}, nets folded as below
    set devs [dict create]
    foreach {- n a b cc dd m} [regexp -all -line -inline {^(X\S+) (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__(\S+)} $txt] {
        dict set devs $n [dict create terms [lmap t [list $a $b $cc $dd] {lindex [split $t .] 0}] model $m]
    }
    # nets that reach a device terminal (d g s b), extracted sub-nodes (VPWR.t0) folded to their net
    set devnets {}
    foreach l [split $txt "\n"] {
        if {[regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) sky130_fd_pr__} $l -> a b cc d]} {
            foreach n [list $a $b $cc $d] { lappend devnets [lindex [split $n .] 0] }
        }
    }
    # the smallest resistor on KAPWR or the nwell: one floating-point step of VDD across it is the
    # finest current the supply sources' branch currents resolve
    set rmin ""
    foreach {- a b r} [regexp -all -line -inline {^R\S+ (\S+) (\S+) (\S+)} $txt] {
        if {[lindex [split $a .] 0] ni {KAPWR VPB} && [lindex [split $b .] 0] ni {KAPWR VPB}} continue
        if {$rmin eq "" || $r < $rmin} { set rmin $r }
    }
    dict set net $c [dict create file $f ports [string trim $ports] ndev $ndev devnets [lsort -unique $devnets] devs $devs rmin $rmin]
}
set width [dict create]
foreach c {hdr_1 hdr_4 aobuf_2 tapkapwr} {
    set m [mag::read [file join $root cells $c zv7t__$c.mag]]
    lassign [dict get $m bbox] x1 y1 x2 y2
    dict set width $c [expr {($x2 - $x1) * 0.005}]
}
# the always-on buffer must not touch VPWR: then the row's VPWR cannot change its DC state
set aobuf_vpwr_devs [expr {"VPWR" in [dict get $net aobuf_2 devnets]}]

# an instance line: port names (of the .subckt line) mapped to nodes
proc inst {name cell map} {
    set nodes {}
    foreach p [dict get $::net $cell ports] {
        if {![dict exists $map $p]} { error "$cell: port $p not connected in $name" }
        lappend nodes [dict get $map $p]
    }
    return "X$name [join $nodes] zv7t__$cell\n"
}

# ---- 2. the deck
set full [expr {$SLEW / 0.6}]
set T0 1e-9
set d "* Zivra power bench (kit/bench_power.tcl)\n.options klu\n.lib [file join $tech combined sky130.lib.spice] tt\n"
foreach c {hdr_1 hdr_4 aobuf_2} { append d ".include [dict get $net $c file]\n" }
set ics {}
foreach c {hdr_1 hdr_4} {
    # R_on
    append d [inst r_$c $c [list KAPWR kr_$c SLEEP 0 VPWR vr_$c VGND 0 VPB kr_$c VNB 0]]
    append d "Vkr_$c kr_$c 0 $VDD\nIr_$c vr_$c 0 DC [dict get $ILOAD $c]\n"
    # off leakage, VPWR at 0 and at VDD
    foreach {tag v} [list 0 0 1 $VDD] {
        # the nwell on its own source (at KAPWR): the channel's share is then I(KAPWR port) alone
        append d [inst o${tag}_$c $c [list KAPWR ko${tag}_$c SLEEP soff VPWR vo${tag}_$c VGND 0 VPB kb${tag}_$c VNB 0]]
        append d "Vko${tag}_$c ko${tag}_$c 0 $VDD\nVkb${tag}_$c kb${tag}_$c 0 $VDD\nVvo${tag}_$c vo${tag}_$c 0 $v\n"
    }
    # wake-up: SLEEP falls at T0; VPWR held at 0 V by .ic until the transient starts
    append d [inst w_$c $c [list KAPWR kw_$c SLEEP sw VPWR vw_$c VGND 0 VPB kw_$c VNB 0]]
    # 1 GOhm to ground: without it VPWR floats in the op runs (an off header and a capacitor) and
    # the op fails for every instance; in the wake-up it draws 1.8 nA against a mA inrush
    append d "Vkw_$c kw_$c 0 $VDD\nCw_$c vw_$c 0 [dict get $CWAKE $c]\nRw_$c vw_$c 0 1e9\n"
    lappend ics "v(vw_$c)=0"
}
append d "Vsoff soff 0 $VDD\nVsw sw 0 PWL(0 $VDD $T0 $VDD [expr {$T0 + $full}] 0)\n"
# always-on buffer, row on (p) and off (n): delay instances driven by one ramp, leakage with A low/high
set TA [expr {$T0 + 2e-9}]
foreach {r vp} [list p $VDD n 0] {
    append d [inst d$r aobuf_2 [list KAPWR kd$r A ain X xd$r VPWR vpd$r VGND 0 VPB kd$r VNB 0]]
    append d "Vkd$r kd$r 0 $VDD\nVvpd$r vpd$r 0 $vp\nCd$r xd$r 0 $CLOAD\n"
    foreach {a va} [list 0 0 1 $VDD] {
        append d [inst l$r$a aobuf_2 [list KAPWR kl$r$a A al$a X xl$r$a VPWR vpl$r$a VGND 0 VPB kl$r$a VNB 0]]
        append d "Vkl$r$a kl$r$a 0 $VDD\nVvpl$r$a vpl$r$a 0 $vp\n"
    }
}
append d "Val0 al0 0 0\nVal1 al1 0 $VDD\n"
append d "Vain ain 0 PWL(0 0 $TA 0 [expr {$TA+$full}] $VDD [expr {$TA+2e-9}] $VDD [expr {$TA+2e-9+$full}] 0)\n"
append d ".ic [join $ics]\n"
# wake-up of 4 pF through ~1 kOhm: 30 ns covers it; ngspice's step stays <= TSTEP
set TSTOP 30e-9
set TSTEP [expr {[info exists env(TSTEP)] ? $env(TSTEP) : 5e-12}]
append d ".control\n"
foreach t $TEMPS {
    set tt [string map {- m} $t]
    append d "option temp=$t\n"
    foreach o $LEAK_OPTS k {1 2} {
        append d "option $o\nop\n"
        foreach c {hdr_1 hdr_4} {
            foreach tag {0 1} {
                append d "let lh${tag}_${c}_${tt}_$k = -i(vko${tag}_$c) - i(vkb${tag}_$c)\nprint lh${tag}_${c}_${tt}_$k\n"
                append d "let lc${tag}_${c}_${tt}_$k = -i(vko${tag}_$c)\nprint lc${tag}_${c}_${tt}_$k\n"
            }
            if {$k == 2} {
                append d "let drop_${c}_$tt = v(kr_$c) - v(vr_$c)\nprint drop_${c}_$tt\n"
                foreach tag {0 1} {
                    dict for {n dv} [dict get $net $c devs] { append d [leak_q_prints q_${tt}_${tag}_${c}_$n xo${tag}_$c $n [dict get $dv model]] }
                }
            }
        }
        foreach r {p n} { foreach a {0 1} { append d "let la$r${a}_${tt}_$k = -i(vkl$r$a)\nprint la$r${a}_${tt}_$k\n" } }
    }
    # transient at ngspice's default tolerances
    append d "option gmin=1e-12 abstol=1e-12\ntran $TSTEP $TSTOP\n"
    set half [expr {$VDD/2}]
    foreach c {hdr_1 hdr_4} {
        append d "meas tran twake_${c}_$tt trig v(sw) val=$half fall=1 targ v(vw_$c) val=[expr {0.9*$VDD}] rise=1\n"
        append d "let ik_$c = -i(vkw_$c)\nmeas tran ipk_${c}_$tt max ik_$c\n"
    }
    foreach r {p n} {
        append d "meas tran tr$r$tt trig v(ain) val=$half rise=1 targ v(xd$r) val=$half rise=1\n"
        append d "meas tran tf$r$tt trig v(ain) val=$half fall=1 targ v(xd$r) val=$half fall=1\n"
    }
}
append d ".endc\n.end\n"
spit [file join $run power.spice] $d
# ngspice's own spinit, plus one thread: make runs jobs side by side and ngspice stalls otherwise
spit [file join $run .spiceinit] "[slurp [file join $tech ngspice spinit]]\nset num_threads=1\n"
set t_ng [::tcl::clock::milliseconds]
catch {exec sh -c "cd '$run' && ngspice -b power.spice 2>&1"} log
set ng_s [expr {([::tcl::clock::milliseconds] - $t_ng) / 1000.0}]
spit [file join $run power.log] $log

proc val {key} {
    if {[regexp -nocase -line "^[string tolower $key]\\s*=\\s*(\\S+)" $::log -> v] && [string is double -strict $v]} { return $v }
    return ""
}
proc need {key} {
    set v [val $key]
    if {$v eq ""} { puts stderr "no value for $key in $::run/power.log"; exit 1 }
    return $v
}
# a leakage, resolved or not: the current of the tighter run, or the reason it is not printed
proc leak {key} {
    set a [need ${key}_1]; set b [need ${key}_2]
    if {abs($b) < $::LEAK_FLOOR && abs($a) < $::LEAK_FLOOR} { return [list "< [pA $::LEAK_FLOOR]" ""] }
    # unresolved: only a bound, the larger magnitude of the two runs rounded up
    if {abs($a - $b) > $::LEAK_RES * abs($b)} { return [list "< [pA [up [expr {max(abs($a), abs($b))}]]] (not resolved)" ""] }
    if {abs($b) < $::LEAK_FLOOR} { return [list "< [pA $::LEAK_FLOOR]" ""] }
    return [list [pA $b] $b]
}
# a total and its channel share; a share under LEAK_RES of the total is not printed (ngspice's reltol
# leaves fA of noise in a branch current next to pA: a share that small could not move the total anyway)
proc share {tkey ckey} {
    lassign [leak $tkey] ts tv
    if {$tv eq ""} { return $ts }
    lassign [leak $ckey] cs cv
    if {$cv eq "" || abs($cv) < $::LEAK_RES * abs($tv)} { return "$ts (channel < [expr {round($::LEAK_RES*100)}] %)" }
    return "$ts (channel $cs)"
}
# 1, 2 or 5 times a power of ten, at or above x
proc up {x} {
    set e [expr {10**floor(log10($x))}]
    foreach m {1 2 5 10} { if {$m*$e >= $x} { return [expr {$m*$e}] } }
}
proc pA {a} {
    set x [expr {abs($a)}]
    set s [expr {$a < 0 ? "-" : ""}]
    foreach {lim k u} {1e-12 1e15 fA 1e-9 1e12 pA 1 1e9 nA} { if {$x < $lim} break }
    set v [expr {$x*$k}]
    # three significant digits, trailing zeros kept
    set dec [expr {$v >= 100 ? 0 : $v >= 10 ? 1 : 2}]
    return [format "%s%.${dec}f %s" $s $v $u]
}

# ---- 3. Liberty anchors (read now, never stored)
proc lib_cell {text name} {
    set i [string first "cell (\"$name\")" $text]
    if {$i < 0} { error "$name not in the Liberty" }
    set j [string first "\{" $text $i]
    set depth 0
    for {set k $j} {$k < [string length $text]} {incr k} {
        set ch [string index $text $k]
        if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} { incr depth -1; if {!$depth} break }
    }
    return [string range $text $j $k]
}
# the groups "kind (...) { ... }" of a block, top level only: list of {header body}
proc lib_groups {block kind} {
    set out {}
    set start 0
    while {[regexp -start $start -indices "$kind \\(\[^)\]*\\) \\\{" $block m]} {
        lassign $m a b
        set depth 0
        for {set k $b} {$k < [string length $block]} {incr k} {
            set ch [string index $block $k]
            if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} { incr depth -1; if {!$depth} break }
        }
        lappend out [list [string range $block $a $b] [string range $block $b $k]]
        set start $k
    }
    return $out
}
proc nums {s} { return [regexp -all -inline {[-0-9.eE+]+} [string map {\\ " " \" " " , " "} $s]] }
# bilinear in (slew, load), clamped to the table
proc lut {body x y} {
    regexp {index_1\("([^"]*)"\)} $body -> i1
    regexp {index_2\("([^"]*)"\)} $body -> i2
    regexp {values\((.*?)\);} $body -> vs
    set i1 [nums $i1]; set i2 [nums $i2]; set v [nums $vs]
    set n2 [llength $i2]
    foreach {ax ix} [list x $i1 y $i2] {
        set val [set $ax]
        set p 0
        while {$p < [llength $ix] - 2 && [lindex $ix $p+1] < $val} { incr p }
        set ${ax}p $p
        set ${ax}f [expr {($val - [lindex $ix $p]) / double([lindex $ix $p+1] - [lindex $ix $p])}]
    }
    set q {}
    foreach di {0 1} { foreach dj {0 1} { lappend q [lindex $v [expr {($xp+$di)*$n2 + $yp+$dj}]] } }
    lassign $q a b c e
    return [expr {(1-$xf)*((1-$yf)*$a + $yf*$b) + $xf*((1-$yf)*$c + $yf*$e)}]
}
set libtxt [slurp $LIB]
set anchors {}
foreach name $ANCHORS {
    set b [lib_cell $libtxt $name]
    regexp {\n\s*area : ([0-9.]+);} $b -> area
    regexp {cell_leakage_power : ([0-9.eE+-]+);} $b -> leak_nw
    set ar ""; set af ""
    foreach pin [lib_groups $b pin] {
        foreach tg [lib_groups [lindex $pin 1] timing] {
            set tb [lindex $tg 1]
            if {![regexp {related_pin : "A";} $tb]} continue
            foreach g [lib_groups $tb cell_rise] { set ar [lut [lindex $g 1] [expr {$SLEW*1e9}] [expr {$CLOAD*1e12}]] }
            foreach g [lib_groups $tb cell_fall] { set af [lut [lindex $g 1] [expr {$SLEW*1e9}] [expr {$CLOAD*1e12}]] }
        }
    }
    # hd row height 2.72 um: width from area
    lappend anchors [list $name $area [expr {$area/2.72}] $ar $af $leak_nw]
}

# ---- 4. results
set errs {}
set rows_h {}
foreach c {hdr_1 hdr_4} {
    foreach t $TEMPS {
        set tt [string map {- m} $t]
        set il [dict get $ILOAD $c]
        set drop [need drop_${c}_$tt]
        set tw [val twake_${c}_$tt]
        set ip [need ipk_${c}_$tt]
        if {$tw eq ""} { lappend errs "$c ${t} C: VPWR did not reach 90 % within [expr {$TSTOP*1e9}] ns" }
        set ls {}
        foreach tag {0 1} { lappend ls [share lh${tag}_${c}_$tt lc${tag}_${c}_$tt] }
        lappend rows_h [list $c $t $il $drop [expr {$drop/$il}] {*}$ls $tw $ip]
    }
}
# off leakage by mechanism, each printed total at the tighter op: rows {header T VPWR total
# channel gidl junction {KAPWR {ch gi ju} VPB {ch gi ju}} {device net A ...}}; the parts must add
# up. A total under SPLIT_ULPS floating-point steps of VDD across the smallest resistor on KAPWR or
# the nwell is no device current (seen: 2.5 fA out of KAPWR whose sign follows that resistor's
# value, devices carrying 1e-32 A): not split, listed in rows_u {header T VPWR total devices' sum}
set SPLIT_ULPS 10
set ulp [expr {2.0**(floor(log($VDD)/log(2)) - 52)}]
set rows_s {}; set rows_u {}
foreach c {hdr_1 hdr_4} {
    set ires [expr {$ulp / [dict get $net $c rmin]}]
    foreach t $TEMPS {
        set tt [string map {- m} $t]
        foreach tag {0 1} {
            lassign [leak lh${tag}_${c}_$tt] ts tot
            if {$tot eq ""} continue
            set r [leak_by_supply $log q_${tt}_${tag}_${c}_ [dict get $net $c devs] {KAPWR VPB}]
            if {abs($tot) < $SPLIT_ULPS * $ires} {
                set dsum 0.0
                dict for {p v} [dict get $r supplies] { set dsum [expr {$dsum + [tcl::mathop::+ {*}$v]}] }
                lappend rows_u [list $c $t $tag $tot $dsum $ires]
                continue
            }
            set sup [dict get $r supplies]
            # measured: the KAPWR port's source, and the nwell's (VPB): the total less the first
            set lc [need lc${tag}_${c}_${tt}_2]
            set meas [dict create KAPWR $lc VPB [expr {$tot - $lc}]]
            set all {0.0 0.0 0.0}
            dict for {p v} $sup {
                set all [lmap x $all y $v {expr {$x + $y}}]
                set ps [tcl::mathop::+ {*}$v]
                if {abs($ps - [dict get $meas $p]) > $LEAK_RES * abs($tot)} {
                    lappend errs [format "%s %s C VPWR %s: %s's channel + GIDL + junction %s, its current %s: off by more than %.0f %% of the total" $c $t [expr {$tag ? "1.8 V" : "0 V"}] $p [pA $ps] [pA [dict get $meas $p]] [expr {100*$LEAK_RES}]]
                }
            }
            if {abs([tcl::mathop::+ {*}$all] - $tot) > $LEAK_RES * abs($tot)} {
                lappend errs [format "%s %s C VPWR %s: channel + GIDL + junction %s, total %s: off by more than %.0f %%" $c $t [expr {$tag ? "1.8 V" : "0 V"}] [pA [tcl::mathop::+ {*}$all]] [pA $tot] [expr {100*$LEAK_RES}]]
            }
            set by {}
            foreach g [dict get $r gidl] { lassign $g n m gn a; if {$a >= 0.1 * [lindex $all 1]} { lappend by $n $gn $a } }
            lappend rows_s [list $c $t $tag $tot {*}$all $sup $by]
        }
    }
}
set rows_a {}
foreach t $TEMPS {
    set tt [string map {- m} $t]
    foreach r {p n} {
        set l0 [leak la${r}0_$tt]; set l1 [leak la${r}1_$tt]
        lappend rows_a [list $t $r [need tr$r$tt] [need tf$r$tt] [lindex $l0 0] [lindex $l1 0] [lindex $l0 1] [lindex $l1 1]]
    }
}
proc ns {v} { return [expr {$v eq "" ? "not reached" : [format %.2f [expr {$v*1e9}]]}] }
proc ps {v} { return [format %.4g [expr {$v*1e12}]] }
proc um {v} { return [format %.2f $v] }

set md "# Power cells: headers and always-on buffer\n\n"
append md "Generated by `kit/bench_power.tcl` (`make reports/power_cells.md`) from the Magic R+C-extracted netlists\n"
append md "`zvqa check` writes (build/qa/repo/cells/<cell>/qa/zv7t__<cell>.rc.spice; the cells are in the\n"
append md "library's CELLS, so every check of `make` has run on them). tt models, 1.80 V. Supplies as in a switched row\n"
append md "with zv7t__tapkapwr: nwell (VPB) on KAPWR, VGND = VNB = 0. Leakage: the current out of the KAPWR\n"
append md "source (nwell included); each op run twice, gmin/abstol [lindex $LEAK_OPTS 0] and 100x tighter\n"
append md "([lindex $LEAK_OPTS 1]); a value is printed only if the two agree to [expr {round($LEAK_RES*100)}] %\n"
append md "and it is at least [pA $LEAK_FLOOR].\n\n"
append md "| cell | width (um) | area (um2) | devices in the extracted netlist |\n|---|---|---|---|\n"
foreach c {hdr_1 hdr_4 aobuf_2 tapkapwr} {
    set w [dict get $width $c]
    set nd [expr {[dict exists $net $c] ? [dict get $net $c ndev] : "0 (taps only, not simulated)"}]
    append md "| zv7t__$c | [um $w] | [format %.2f [expr {$w*2.38}]] | $nd |\n"
}
append md "\n## Headers (pfet_01v8_hvt, KAPWR -> VPWR, SLEEP high = off)\n\n"
set rr [expr {[lindex $rows_h 1 4] / [lindex $rows_h 4 4]}]
append md "- **Load current** [format %g [expr {[dict get $ILOAD hdr_1]*1e6}]] uA on hdr_1, [format %g [expr {[dict get $ILOAD hdr_4]*1e6}]] uA on hdr_4: 25 uA per 0.8 um finger, a drop\n"
append md "  near 10 % of VDD (the usual budget of a switched rail); R_on = drop / I (DC, SLEEP = 0). The same\n"
append md "  current per finger makes the two R_on compare: hdr_1 / hdr_4 = [format %.2f $rr] at 27 C (4 for the devices alone; the rest is wiring).\n"
append md "- **Wake-up**: SLEEP falls 1.8 -> 0 V ([ps $SLEW] ps 20-80 %), VPWR starts at 0 V loaded by [format %g [expr {[dict get $CWAKE hdr_1]*1e12}]] pF (hdr_1) /\n"
append md "  [format %g [expr {[dict get $CWAKE hdr_4]*1e12}]] pF (hdr_4): the same capacitance per unit of on-conductance, so the times compare; it\n"
append md "  stands for a row's VPWR (logic and wiring), which the user must estimate. Time from SLEEP 50 % to\n"
append md "  VPWR = 90 % of VDD; peak current out of KAPWR. The time grows about in proportion to C; the peak is\n"
append md "  the header's saturation current and hardly depends on C. (1 GOhm from VPWR to ground keeps the op\n"
append md "  runs defined; it draws 1.8 nA at most.) sky130_fd_sc_hd has no header switch cell to set beside these.\n\n"
append md "| header | T (C) | I load | drop (V) | R_on (ohm) | off leakage, VPWR = 0 V | off leakage, VPWR = 1.8 V | wake-up to 90 % (ns) | peak inrush (mA) |\n"
append md "|---|---|---|---|---|---|---|---|---|\n"
foreach r $rows_h {
    lassign $r c t il drop ron l0 l1 tw ip
    append md "| zv7t__$c | $t | [format %.0f [expr {$il*1e6}]] uA | [format %.3f $drop] | [format %.0f $ron] | $l0 | $l1 | [ns $tw] | [format %.3f [expr {$ip*1e3}]] |\n"
}
append md "\nOff leakage = all current out of KAPWR (header source and nwell); \"channel\" = the part through the\n"
append md "header's KAPWR diffusion. With VPWR at 1.8 V there is no drain-source voltage and no reverse-biased\n"
append md "junction: a few fA at most, mostly not resolved to 1 %, so only a bound.\n"
# shares over the VPWR = 0 V rows, per temperature: GIDL of the total, junction (A), channel of the total
set hs [dict create]
foreach r $rows_s {
    lassign $r c t tag tot ch gi ju
    if {$tag} continue
    dict lappend hs "$t gidl" [expr {$gi / $tot}]
    dict lappend hs "$t ju" $ju
    dict lappend hs "$t ch" [expr {$ch / $tot}]
    dict lappend hs "$c g" $gi
}
proc lmin {l} { return [tcl::mathfunc::min {*}$l] }
proc lmax {l} { return [tcl::mathfunc::max {*}$l] }
# a range of shares, one number when both ends round alike
proc pct {l} {
    set a [format %.1f [expr {100*[lmin $l]}]]; set b [format %.1f [expr {100*[lmax $l]}]]
    return [expr {$a eq $b ? "$a %" : "$a-$b %"}]
}
# a current as pA prints it, or in A when under a hundredth of a fA
proc pAx {a} { return [expr {abs($a) < 1e-17 ? [format "%.1e A" $a] : [pA $a]}] }
# the largest change of a header's GIDL over the temperatures
set gmove 0.0
foreach c {hdr_1 hdr_4} { set gs [dict get $hs "$c g"]; set gmove [expr {max($gmove, ([lmax $gs] - [lmin $gs]) / [lmax $gs])}] }
append md "\n**Off leakage by mechanism**, at the same ops, from the devices' own BSIM4 currents (kit/leak_split.tcl,\n"
append md "as in reports/domino_leakage.md): for every device terminal on KAPWR or on the nwell (VPB, at KAPWR here), the\n"
append md "current that supply sends into it is channel (drain current), GIDL (gate-induced drain leakage, igidl +\n"
append md "igisl, into the nwell) or junction (the diffusion-nwell diodes, ibd + ibs, ngspice's gmin x V included:\n"
append md "1.8e-20 A a junction at this op). The parts add up to each source's current and to the total within\n"
append md "[expr {round($LEAK_RES*100)}] % (checked: the bench fails otherwise); only resolved totals are split. With VPWR at 0 V the off\n"
append md "leakage is GIDL (all but [format %.2g [expr {100*(1 - [lmin [dict get $hs {-40 gidl}]])}]] % of it at -40 C, [format %.2g [expr {100*(1 - [lmin [dict get $hs {27 gidl}]])}]] % at 27 C): every header pfet has its gate\n"
append md "(SLEEP) at 1.8 V and its VPWR diffusion at 0 V, and that drain's GIDL flows from the nwell into VPWR.\n"
append md "It is flat from -40 to 27 C because the sky130 models' GIDL (BSIM4 version 4.5) has no temperature term:\n"
append md "each header's GIDL moves by at most [format %.2g [expr {100*$gmove}]] % from -40 to 125 C (4x on hdr_4, four times the fingers). The junctions carry\n"
append md "[format "%.2g-%.2g pA" [expr {1e12*[lmin [dict get $hs {27 ju}]]}] [expr {1e12*[lmax [dict get $hs {27 ju}]]}]] at 27 C; at 125 C the hvt channel takes over ([pct [dict get $hs {125 ch}]] of the total) and the\n"
append md "junctions carry [format "%.3g-%.3g pA" [expr {1e12*[lmin [dict get $hs {125 ju}]]}] [expr {1e12*[lmax [dict get $hs {125 ju}]]}]]. The junction part flows whatever the header does: it belongs\n"
append md "to the well plan (nwell on KAPWR), as cells/hdr_1/sleep.md says for whole rows.\n"
append md "pA; per source channel / GIDL / junction; GIDL carried by: the devices with at\n"
append md "least 10 % of it and the node it flows into.\n\n"
foreach u $rows_u {
    lassign $u c t tag tot dsum ires
    append md "zv7t__$c at $t C with VPWR at [expr {$tag ? "1.8 V" : "0 V"}]: the [pA $tot] above is no device current (the devices' own\n"
    append md "currents add to [format %.2g $dsum] A); it is under $SPLIT_ULPS floating-point steps of 1.8 V across the smallest resistor on KAPWR or\n"
    append md "the nwell ([dict get $net $c rmin] Ohm; one step is [pA $ires] of source current). Not split.\n"
}
if {[llength $rows_u]} { append md "\n" }
append md "| header | T (C) | VPWR | total | channel | GIDL | junction | KAPWR pA | nwell (VPB) pA | GIDL carried by |\n"
append md "|---|---|---|---|---|---|---|---|---|---|\n"
proc p3 {a} { return [format %.3g [expr {$a*1e12}]] }
foreach r $rows_s {
    lassign $r c t tag tot ch gi ju sup by
    set cols [lmap p {KAPWR VPB} {join [lmap x [dict get $sup $p] {p3 $x}] { / }}]
    # devices alike (same node, same current) in one group
    set grp [dict create]
    foreach {n gn a} $by { dict lappend grp "$gn [pA $a]" $n }
    set who [lmap {k ns} $grp {
        lassign $k gn
        set x "[join $ns {, }] (at $gn) [lrange $k 1 end][expr {[llength $ns] > 1 ? " each" : ""}]"
    }]
    append md "| zv7t__$c | $t | [expr {$tag ? "1.8 V" : "0 V"}] | [pA $tot] | [pAx $ch] | [pAx $gi] | [pAx $ju] | [join $cols { | }] | [join $who {; }] |\n"
}
append md "\n## Always-on buffer zv7t__aobuf_2 (A -> X, KAPWR / VGND)\n\n"
append md "Input ramp [ps $SLEW] ps 20-80 %, load [format %g [expr {$CLOAD*1e15}]] fF; delay 50 % -> 50 %. Row on: VPWR = 1.8 V; row off: VPWR = 0 V.\n"
append md "Leakage from KAPWR with A low / A high (nW at 1.8 V in brackets, as the Liberty states it).\n\n"
append md "| T (C) | row VPWR | A->X rise (ps) | A->X fall (ps) | leakage A low | leakage A high |\n|---|---|---|---|---|---|\n"
proc nw {i} { return [expr {$i eq "" ? "" : [format " (%.4g nW)" [expr {$i*1.8e9}]]}] }
foreach r $rows_a {
    lassign $r t vp tr tf l0 l1 i0 i1
    append md "| $t | [expr {$vp eq "p" ? "1.8 V (on)" : "0 V (off)"}] | [ps $tr] | [ps $tf] | $l0[nw $i0] | $l1[nw $i1] |\n"
}
# what VPWR changes: the largest relative difference on/off over every number
set dmax 0.0
foreach {a b} $rows_a {
    foreach i {2 3 6 7} {
        set x [lindex $a $i]; set y [lindex $b $i]
        if {$x ne "" && $y ne "" && $x != 0} { set dmax [expr {max($dmax, abs($x-$y)/abs($x))}] }
    }
}
append md "\nVPWR on vs off: no device terminal of the extracted aobuf_2 is on VPWR ([expr {$aobuf_vpwr_devs ? "FOUND ONE: check the cell" : "checked in the netlist"}]);\n"
append md "VPWR couples to the cell only through extracted wiring capacitance, which sits at a DC level either way.\n"
append md "Largest change of a delay or resolved leakage between the two: [format %.2g [expr {$dmax*100}]] %.\n"
if {$aobuf_vpwr_devs} { lappend errs "aobuf_2 has a device terminal on VPWR" }

append md "\n## Anchors\n\n"
append md "**sky130_fd_sc_hd lpflow cells**, read at run time from the kit's Liberty\n"
append md "(\$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib, tt 25 C 1.80 V; hd row 2.72 um):\n"
append md "A -> X delay at the same [ps $SLEW] ps / [format %g [expr {$CLOAD*1e15}]] fF (bilinear in the NLDM table; isobufsrc with SLEEP low),\n"
append md "cell_leakage_power (and that power / 1.8 V as a current). Compare with the 27 C, row-on lines above.\n\n"
append md "| cell | width (um) | area (um2) | A->X rise (ps) | A->X fall (ps) | cell_leakage_power (nW) | = current |\n|---|---|---|---|---|---|---|\n"
foreach a $anchors {
    lassign $a name area w ar af lk
    append md "| $name | [um $w] | [format %.2f $area] | [expr {$ar eq "" ? "-" : [format %.1f [expr {$ar*1e3}]]}] | [expr {$af eq "" ? "-" : [format %.1f [expr {$af*1e3}]]}] | [format %.4g $lk] | [pA [expr {$lk*1e-9/1.8}]] |\n"
}
set r27 [lindex $rows_a 2]
append md "\nzv7t__aobuf_2 at 27 C, row on: [um [dict get $width aobuf_2]] um wide ([format %.2f [expr {[dict get $width aobuf_2]*2.38}]] um2), rise [ps [lindex $r27 2]] ps, fall [ps [lindex $r27 3]] ps,\n"
append md "leakage [lindex $r27 4] (A low) / [lindex $r27 5] (A high).\n"
append md "\n**Public SKY130 power gates (Tiny Tapeout).** Tiny Tapeout's multiplexer repository\n"
append md "(github.com/TinyTapeout/tt-multiplexer, folder pg/sky130; design by Sylvain Munaut after Harald Pretl's\n"
append md "github.com/iic-jku/sky130_power_gate) ships per-tile switches tt_pg_1v8_{1,2,4} and the later ll (low-leakage,\n"
append md "pfet_01v8_hvt) and hp (pfet_01v8) variants. What its files state (design data, no measured numbers):\n"
append md "tt_pg_1v8_ll_1 is one pfet_01v8_hvt switch of W = 1769 um, L = 0.15 um (244 fingers) in a 9.20 x 111.52 um\n"
append md "macro (xschem/tt_pg_1v8_ll_1.sch, lef/tt_pg_1v8_ll_1.lef); tt_pg_1v8_ll_4 has W = 8424.5 um (1162 fingers;\n"
append md "hp_4 the same W in std-Vt pfet_01v8) in 9.20 x 511.36 um; each adds an active discharge of VPWR, a control inverter and MIM\n"
append md "decoupling. Their on-resistance bench (xschem/tb_rdson.sch) loads the switch with 1 mA. No R_on, leakage or\n"
append md "wake-up figure is published there that we could find, so none is quoted. By width alone\n"
append md "(R_on ~ 1/W, same device and L): hdr_1 has 1.6 um of pfet_01v8_hvt, hdr_4 6.4 um, so one tt_pg_1v8_ll_1\n"
append md "equals about [format %.0f [expr {1769/1.6}]] hdr_1 (or [format %.0f [expr {1769/6.4}]] hdr_4), i.e. an R_on of the order of\n"
set r1 [lindex $rows_h 1]
append md "[format %.1f [expr {[lindex $r1 4]*1.6/1769}]] ohm from hdr_1's 27 C value, before their wiring; a scaling estimate, not their number.\n"
append md "Our headers are standard cells for rows (a 2.38 um row, KAPWR on met2), theirs are macros beside a whole tile.\n"
if {[llength $errs]} { append md "\n**Problems:** [join $errs {; }]\n" }
set secs [expr {([::tcl::clock::milliseconds] - $t_start) / 1000.0}]
append md "\nBench run time: [format %.0f $secs] s on one core (ngspice [format %.0f $ng_s] s: one process, three temperatures).\n"
spit $report $md
puts $md
puts [format "bench_power: %.1f s (ngspice %.1f s), report %s" $secs $ng_s $report]
exit [expr {[llength $errs] ? 1 : 0}]
