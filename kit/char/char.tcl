#!/usr/bin/env tclsh
# Characterize one cell at one corner on its Magic-extracted R+C netlist with ngspice and
# write the cell's Liberty group to OUT (a fragment that kit/char/liberty.tcl assembles).
#   usage: tclsh kit/char/char.tcl CELL CORNER OUT
# One ngspice process per cell and corner: the models are loaded once; one instance of the cell
# (char::bench), whose sources and load are altered between runs: an `op` per input state gives
# the leakage, and every grid point of every arc, each edge, is a transient of its own
# (char::edge_lines) that stops once the output has settled.
source [file join [file dirname [file normalize [info script]]] common.tcl]

# the deck of a one-output combinational cell: leakage per input state (an op each), then every
# arc's grid, both input edges (edge 1: the input rises, 2: it falls), a transient each
proc char::deck_comb {ci cn} {
    variable CAP_POINT; variable TWIN
    set vdd [dict get $cn vdd]
    set ins [dict get $ci ins]; set n [llength $ins]
    set slews [slews]; set loads [loads [dict get $ci cell]]
    set d [bench $ci $cn "combinational"]
    append d ".control\nset noaskquit\nset num_threads=1\n$::char::LEAK_OPTIONS\n"
    for {set i 0} {$i < (1<<$n)} {incr i} {
        # the inputs held high count as tied to the supply
        set hi {}
        foreach p $ins k [lsearch -all $ins *] {
            append d [hold_input $k [expr {(($i >> $k) & 1) * $vdd}]]
            if {($i >> $k) & 1} { lappend hi " + i(vin$k)" }
        }
        append d "op\nlet lk$i = -(i(vd)[join $hi {}])\nprint lk$i\n"
    }
    append d "$::char::SPICE_OPTIONS\n"
    foreach arc [arcs $ci] a [lsearch -all [arcs $ci] *] {
        lassign $arc pin sense side
        set k [lsearch $ins $pin]
        set hi {}
        foreach p $ins q [lsearch -all $ins *] {
            if {$q == $k} continue
            append d [hold_input $q [expr {(($side >> $q) & 1) * $vdd}]]
            if {($side >> $q) & 1} { lappend hi $q }
        }
        foreach s $slews i [lsearch -all $slews *] {
            foreach load $loads j [lsearch -all $loads *] {
                set qi [expr {[list $i $j] eq $CAP_POINT}]
                set rise [expr {$sense eq "positive_unate"}]
                append d [edge_lines 1_a${a}s${i}l$j $k 0 $vdd $s $load $vdd $rise $TWIN [expr {$qi ? {dl tr q qi} : {dl tr q}}] 1 $hi]
                append d [edge_lines 2_a${a}s${i}l$j $k $vdd 0 $s $load $vdd [expr {!$rise}] $TWIN [expr {$qi ? {dl tr q qi} : {dl tr q}}] 1 $hi]
            }
        }
    }
    append d ".endc\n.end\n"
    return $d
}

proc char::deck_tie {ci cn} {
    set name [dict get $ci name]
    set vdd [dict get $cn vdd]
    set d "* zv7t characterization $name [dict get $cn name] (kit/char/char.tcl): leakage\n"
    append d ".lib [spice_models [list [dict get $ci rc]]] [dict get $cn process]\n$::char::SOLVER\n"
    append d ".include [dict get $ci rc]\n.temp [dict get $cn temp]\n"
    set map [supmap $ci vdl0]
    foreach p [dict get $ci outs] { dict set map $p o_$p }
    append d "Vlk0 vdl0 0 $vdd\nXlk0 [lmap p [dict get $ci rcports] {dict get $map $p}] $name\n"
    append d ".control\nset noaskquit\nset num_threads=1\n$::char::LEAK_OPTIONS\nop\nlet lk0 = -i(vlk0)\nprint lk0\n"
    foreach p [dict get $ci outs] { append d "let vo_[string tolower $p] = v(o_$p)\nprint vo_[string tolower $p]\n" }
    append d ".endc\n.end\n"
    return $d
}

# Clocked (domino) cells: windows of DYN_TWIN ns; the bench of the re-simulation check (kit/char/
# resim.tcl: char::dyn_instance, char::dyn_pulse) keeps the maximum step DYN_TMAX of its own.
namespace eval char {
    variable DYN_TWIN 20.0
    variable DYN_TMAX 0.1
}
# the PULSE of an input whose 20-80 % time is SLEW: rises at T0, falls at T0+DYN_TWIN
proc char::dyn_pulse {slew vdd} {
    variable T0; variable DYN_TWIN; variable SLEW_LO; variable SLEW_HI
    set ramp [expr {$slew / ($SLEW_HI - $SLEW_LO)}]
    # plain numbers in seconds: `alter` reads them as a vector
    return [format "0 %s %.6g %.6g %.6g %.6g 1e-06" $vdd [expr {$T0*1e-9}] [expr {$ramp*1e-9}] [expr {$ramp*1e-9}] [expr {($DYN_TWIN - $ramp)*1e-9}]]
}
# one instance of arc ARC = {pin sense side} at load LOAD, named ID (a<arc>l<load>); a data arc's
# clock rises before T0 (evaluate) and stays high
proc char::dyn_instance {ci arc id load vdd} {
    variable T0
    lassign $arc pin sense side
    set name [dict get $ci name]
    set ins [dict get $ci ins]; set out [lindex [dict get $ci outs] 0]
    set clk [dict get $ci clock]
    set map [dict merge [supmap $ci vd$id] [dict create $out o$id $pin i$id]]
    set d "Vd$id vd$id 0 $vdd\n"
    if {$pin ne $clk} {
        dict set map $clk c$id
        append d [format "Vc%s c%s 0 PWL(0 0 %.6gn 0 %.6gn %s)\n" $id $id [expr {$T0/4}] [expr {$T0/4 + 0.02}] $vdd]
    }
    set q 0
    foreach p $ins {
        if {$p ne $pin && $p ne $clk} { dict set map $p [expr {(($side >> $q) & 1) ? "vd$id" : "0"}] }
        incr q
    }
    append d "Vi$id i$id 0 PULSE([dyn_pulse [lindex [slews] 0] $vdd])\n"
    append d "X$id [lmap p [dict get $ci rcports] {dict get $map $p}] $name\n"
    append d "Cl$id o$id 0 ${load}p\n"
    return $d
}
# the leakage states of a clocked cell, named by what STA can see: {when tag what input-values
# dynamic-node-level}, the last four as kit/domino.tcl's leak_measure takes a state
proc char::dyn_states {ci} {
    set clk [dict get $ci clock]; set out [lindex [dict get $ci outs] 0]
    set data [dict get $ci dyn data]
    set zero [dict create]; set ones [dict create]
    foreach p [dict get $ci ins] { dict set zero $p 0; dict set ones $p [expr {$p in $data}] }
    return [list [list "!$clk" P "precharge" [dict set zero $clk 0] high] \
                 [list "$clk&!$out" H "evaluated, node high" [dict set zero $clk 1] high] \
                 [list "$clk&$out" L "evaluated, node low" [dict set ones $clk 1] low]]
}

# the deck of a clocked (domino) cell. The clock arc, side inputs sensitizing: edge 1 the clock
# rises (evaluate, the output rises), edge 2 it falls (precharge, the output falls). A data arc
# (the clock rising at T0/4 from a precharge, as the earlier method ran it): edge 1 at T0 the input
# rises and the output with it; at CAP_POINT also edge 2, the input falls with the output held high
# (its fall capacitance), a full window with no stop: the output must still be high at its end (the
# keeper's hold itself: zvqa hold).
proc char::deck_clocked {ci cn} {
    variable T0; variable DYN_TWIN; variable CAP_POINT
    set vdd [dict get $cn vdd]
    set ins [dict get $ci ins]; set clk [dict get $ci clock]
    set kc [lsearch $ins $clk]
    set slews [slews]; set loads [loads [dict get $ci cell]]
    set d [bench $ci $cn "clocked on $clk"]
    append d ".control\nset noaskquit\nset num_threads=1\n$::char::SPICE_OPTIONS\n"
    foreach arc [arcs $ci] a [lsearch -all [arcs $ci] *] {
        lassign $arc pin sense side
        set k [lsearch $ins $pin]
        # side inputs held high count as tied to the supply (the clock of a data arc does not)
        set hi {}
        foreach p $ins q [lsearch -all $ins *] {
            if {$q == $k || $q == $kc} continue
            append d [hold_input $q [expr {(($side >> $q) & 1) * $vdd}]]
            if {($side >> $q) & 1} { lappend hi $q }
        }
        foreach s $slews i [lsearch -all $slews *] {
            foreach load $loads j [lsearch -all $loads *] {
                set qi [expr {[list $i $j] eq $CAP_POINT}]
                set id a${a}s${i}l$j
                if {$k == $kc} {
                    append d [edge_lines 1_$id $k 0 $vdd $s $load $vdd 1 $DYN_TWIN [expr {$qi ? {dl tr q qi} : {dl tr q}}] 1 $hi "" 0]
                    append d [edge_lines 2_$id $k $vdd 0 $s $load $vdd 0 $DYN_TWIN [expr {$qi ? {dl tr q qi} : {dl tr q}}] 1 $hi "" 0]
                    continue
                }
                # the clock rises at T0/4 from a precharge, the input at T0 (a unique DC start)
                append d [clock_high $kc $vdd]
                append d [edge_lines 1_$id $k 0 $vdd $s $load $vdd 1 $DYN_TWIN [expr {$qi ? {dl tr q qi} : {dl tr q}}] 1 $hi $T0 0]
                if {$qi} {
                    # from the evaluated state (the clock and the input high: node low, output high)
                    append d [hold_input $kc $vdd]
                    append d [edge_lines 2_$id $k $vdd 0 $s $load $vdd 1 $DYN_TWIN {qi} 0 {} "" 0]
                }
            }
        }
    }
    append d ".endc\n.end\n"
    return $d
}

proc char::need {vals key deck} {
    if {![dict exists $vals $key]} {
        error "measurement $key missing from the ngspice output (see [file rootname $deck].log)"
    }
    return [dict get $vals $key]
}

# --- Liberty text ---------------------------------------------------------------------------
proc char::table {ind tn tmpl i1 i2 rows} {
    set p [string repeat " " $ind]
    set s "$p$tn (\"$tmpl\") \{\n"
    append s "$p    index_1(\"[join $i1 {, }]\");\n"
    append s "$p    index_2(\"[join $i2 {, }]\");\n"
    set rl [lmap r $rows {format {"%s"} [join [lmap x $r {num $x}] {, }]}]
    append s "$p    values([join $rl ", \\\n$p        "]);\n"
    append s "$p\}\n"
    return $s
}

# pg_pins of the cell: the supply ports its schematic has (the tap has no VPB/VNB), by the
# template's names. The true supply KAPWR is a backup_power pin (the kit's lpflow cells), or a
# power switch's primary_power input; the supply a switch drives (VPWR) its internal_power
# output with pg_function (the supply it follows) and switch_function (when it does).
proc char::pg_pins {ci} {
    set ports [dict get $ci ports]
    set sw [expr {[dict exists $ci swin] ? [dict get $ci swin] : ""}]
    set s ""
    foreach pin [lsort [lmap p $ports {if {![dict exists [dict get $ci sup] $p]} continue; set p}]] {
        set extra {}
        switch -- $pin {
            VGND { set type primary_ground; if {"VNB" in $ports} { lappend extra {related_bias_pin : "VNB";} } }
            VNB { set type pwell; lappend extra {physical_connection : "device_layer";} }
            VPB { set type nwell; lappend extra {physical_connection : "device_layer";} }
            VPWR - KAPWR {
                if {$pin eq $sw} {
                    set type primary_power; lappend extra {direction : "input";}
                } elseif {$pin in [dict get $ci swouts]} {
                    set type internal_power
                    lappend extra {direction : "output";} "pg_function : \"$sw\";" "switch_function : \"[dict get $ci swfunc]\";"
                } elseif {$pin eq "KAPWR"} {
                    set type backup_power
                } else {
                    set type primary_power; if {"VPB" in $ports} { lappend extra {related_bias_pin : "VPB";} }
                }
            }
            default { error "cell [dict get $ci cell]: supply port $pin has no Liberty pg_type (the template names VPWR, VGND, VPB, VNB, $::zv7t::KAPWR)" }
        }
        append s "        pg_pin (\"$pin\") \{\n"
        foreach e [lsort [concat [list "pg_type : \"$type\";"] $extra]] { append s "            $e\n" }
        append s "            voltage_name : \"$pin\";\n        \}\n"
    }
    return $s
}

# an input pin's group: capacitance from the charge QR (QF) its source delivered over the rising
# (falling) edge's window, at VDD; EXTRA attribute lines after the others
proc char::input_pin {ci pin qr qf vdd {extra {}}} {
    set cr [expr {abs($qr) / $vdd * 1e12}]
    set cf [expr {abs($qf) / $vdd * 1e12}]
    set s "        pin (\"$pin\") \{\n"
    append s "            capacitance : [num [expr {($cr+$cf)/2}]];\n"
    append s "            direction : \"input\";\n"
    append s "            fall_capacitance : [num $cf];\n"
    append s "            max_transition : [num [lindex [slews] end]];\n"
    append s [signal_related $ci]
    append s "            rise_capacitance : [num $cr];\n"
    foreach e $extra { append s "            $e\n" }
    append s "        \}\n"
    return $s
}

proc char::signal_related {ci} {
    set b [lmap p {VPB VNB} {if {$p ni [dict get $ci ports]} continue; set p}]
    set s ""
    if {[llength $b]} { append s "            related_bias_pin : \"$b\";\n" }
    append s "            related_ground_pin : \"VGND\";\n            related_power_pin : \"[pin_power $ci]\";\n"
    return $s
}

proc char::characterize {cell corner out} {
    set cn [corner $corner]
    set rdir [file join $::ZV_ROOT build char $corner $cell]
    file mkdir $rdir
    set ci [cellinfo $cell $rdir]
    set kind [kind $ci]
    set name [dict get $ci name]
    set vdd [dict get $cn vdd]
    set s "    cell (\"$name\") \{\n"
    if {$kind eq "physical"} {
        if {[dict get $ci ndev]} { error "cell $cell: no signal pins but [dict get $ci ndev] devices in [dict get $ci rc]" }
        append s "        area : [num [dict get $ci area]];\n"
        append s "        cell_footprint : \"$name\";\n"
        append s "        cell_leakage_power : [num 0];\n"
        append s [pg_pins $ci]
        append s "    \}\n"
        write_atomic $out $s
        return
    }
    if {$kind eq "clocked"} { characterize_clocked $ci $cn $out $rdir $s; return }
    if {$kind eq "switch"} { characterize_switch $ci $cn $out $rdir $s; return }
    if {$kind eq "flop"} { characterize_flop $ci $cn $out $rdir $s; return }
    set deck [file join $rdir char.spice]
    spit $deck [expr {$kind eq "tie" ? [deck_tie $ci $cn] : [deck_comb $ci $cn]}]
    set vals [spice_values [ngspice $deck]]
    set ins [dict get $ci ins]; set n [llength $ins]
    # leakage power in nW per input state (VPWR and VPB drawn from one source)
    set leak {}
    for {set i 0} {$i < (1<<$n)} {incr i} {
        set I [need $vals lk$i $deck]
        if {abs($I) < $::char::LEAK_FLOOR} { set I 0.0 }
        lappend leak [expr {$I * $vdd * 1e9}]
    }
    set mean [expr {[tcl::mathop::+ {*}$leak] / double([llength $leak])}]
    if {$n} {
        set groups {}
        for {set i 0} {$i < (1<<$n)} {incr i} {
            lappend groups [list [when_of $ins $i] [lindex $leak $i]]
        }
        foreach g [lsort -index 0 $groups] {
            append s "        leakage_power () \{\n            value : [num [lindex $g 1]];\n"
            append s "            when : \"[lindex $g 0]\";\n        \}\n"
        }
    }
    # a cell powered from the true supply keeps working while its row's VPWR is off
    if {[pin_power $ci] ne "VPWR"} { append s "        always_on : \"true\";\n" }
    append s "        area : [num [dict get $ci area]];\n"
    append s "        cell_footprint : \"[regsub {_\d+$} $name {}]\";\n"
    append s "        cell_leakage_power : [num $mean];\n"
    append s [pg_pins $ci]
    if {$kind eq "tie"} {
        foreach p [dict get $ci outs] bit [lindex [dict get $ci truth] 0] {
            set v [need $vals vo_[string tolower $p] $deck]
            set want [expr {$bit ? $vdd : 0.0}]
            if {abs($v - $want) > [spec::num char.tie_level]*$vdd} {
                error "cell $cell: output $p at [format %.3f $v] V, model says $bit (see [file rootname $deck].log)"
            }
            append s "        pin (\"$p\") \{\n            direction : \"output\";\n"
            append s "            function : \"$bit\";\n"
            append s "            power_down_function : \"(!VPWR + VGND)\";\n"
            append s [signal_related $ci]
            append s "        \}\n"
        }
        append s "    \}\n"
        write_atomic $out $s
        return
    }
    # combinational: pin capacitance, then the output with its arcs
    variable CAP_POINT
    set slews [slews]; set loads [loads $cell]
    set out_pin [lindex [dict get $ci outs] 0]
    set arcs [arcs $ci]
    set a 0
    foreach arc $arcs {
        lassign $arc pin sense side
        set id a${a}s[lindex $CAP_POINT 0]l[lindex $CAP_POINT 1]
        append s [input_pin $ci $pin [need $vals qi1_$id $deck] [need $vals qi2_$id $deck] $vdd]
        incr a
    }
    append s "        pin (\"$out_pin\") \{\n            direction : \"output\";\n"
    append s "            function : \"[function $ci]\";\n"
    set ip ""; set tg ""
    set a 0
    foreach arc $arcs {
        lassign $arc pin sense side
        set k [lsearch $ins $pin]
        # states after the rising (1) and falling (2) input edge, for leakage subtraction
        set st1 [expr {$side | (1<<$k)}]; set st2 $side
        foreach t {cr cf rt ft pr pf} { set $t {} }
        for {set i 0} {$i < [llength $slews]} {incr i} {
            foreach t {cr cf rt ft pr pf} { set row_$t {} }
            for {set j 0} {$j < [llength $loads]} {incr j} {
                set id a${a}s${i}l${j}
                set C [lindex $loads $j]
                foreach e {1 2} {
                    set vend [need $vals v${e}_$id $deck]
                    set oe [expr {($e == 1) == ($sense eq "positive_unate") ? "rise" : "fall"}]
                    set want [expr {$oe eq "rise" ? $vdd : 0.0}]
                    if {abs($vend - $want) > $::char::SETTLE*$vdd} {
                        error "cell $cell arc $pin slew [lindex $slews $i] load $C: output not settled within the [set ::char::TWIN] ns window ([format %.3f $vend] V)"
                    }
                    set dl [expr {[need $vals dl${e}_$id $deck] * 1e9}]
                    set tr [expr {[need $vals tr${e}_$id $deck] * 1e9}]
                    # energy drawn from VPWR+VPB over the edge's transient (W ns from the edge),
                    # less the leakage of the state after the edge, less the 1/2 C V^2 counted as
                    # switching power
                    set st [expr {$e == 1 ? $st1 : $st2}]
                    set q [need $vals q${e}_$id $deck]
                    set W [expr {[need $vals w${e}_$id $deck]*1e9 - $::char::EDGE_T0}]
                    set E [expr {-$q*$vdd*1e12 - [lindex $leak $st]*1e-9*$W*1e-9*1e12 - 0.5*$C*$vdd*$vdd}]
                    if {$oe eq "rise"} {
                        lappend row_cr $dl; lappend row_rt $tr; lappend row_pr $E
                    } else {
                        lappend row_cf $dl; lappend row_ft $tr; lappend row_pf $E
                    }
                }
            }
            foreach t {cr cf rt ft pr pf} { lappend $t [set row_$t] }
        }
        append ip "            internal_power () \{\n"
        append ip [table 16 fall_power power_7x7 $slews $loads $pf]
        append ip "                related_pin : \"$pin\";\n"
        append ip [table 16 rise_power power_7x7 $slews $loads $pr]
        append ip "            \}\n"
        append tg "            timing () \{\n"
        append tg [table 16 cell_fall delay_7x7 $slews $loads $cf]
        append tg [table 16 cell_rise delay_7x7 $slews $loads $cr]
        append tg [table 16 fall_transition delay_7x7 $slews $loads $ft]
        append tg "                related_pin : \"$pin\";\n"
        append tg [table 16 rise_transition delay_7x7 $slews $loads $rt]
        append tg "                timing_sense : \"$sense\";\n"
        append tg "                timing_type : \"combinational\";\n"
        append tg "            \}\n"
        incr a
    }
    append s $ip
    append s "            max_capacitance : [num [lindex $loads end]];\n"
    append s "            power_down_function : \"(!VPWR + VGND)\";\n"
    append s [signal_related $ci]
    append s $tg
    append s "        \}\n    \}\n"
    write_atomic $out $s
}

# a clocked (domino) cell: leakage per dynamic-node state (when through CLK and the output),
# CLK->X (evaluate: rise, precharge: fall) and data->X (combinational_rise: a data input only
# raises the output while the clock is high; its fall leaves the output held)
proc char::characterize_clocked {ci cn out rdir s} {
    set cell [dict get $ci cell]; set name [dict get $ci name]
    set vdd [dict get $cn vdd]
    set deck [file join $rdir char.spice]
    spit $deck [deck_clocked $ci $cn]
    set vals [spice_values [ngspice $deck]]
    set ins [dict get $ci ins]; set clk [dict get $ci clock]
    set out_pin [lindex [dict get $ci outs] 0]
    # leakage per dynamic-node state: the domino leakage bench (kit/domino.tcl) at this corner and
    # at the solver settings of every cell's leakage here (LEAK_OPTIONS: with the clock low at
    # -40 C the foot's node floats and no op converged at a smaller gmin), in a deck of its own
    set r [leak_measure [dict get $ci cdict] $rdir [dict get $ci dyn] leakage \
        [dict create states [lmap st [dyn_states $ci] {lrange $st 1 end}] corner [dict get $cn process] \
             temps [list [dict get $cn temp]] vdd $vdd leak_opts [list [regsub {^option } $::char::LEAK_OPTIONS ""]]]]
    if {[llength [dict get $r errs]]} { error "cell $cell: leakage: [join [dict get $r errs] {; }]" }
    set leak [dict create]
    dict for {tag I} [dict get $r tot [dict get $cn temp]] {
        if {$I < $::char::LEAK_FLOOR} { set I 0.0 }
        dict set leak $tag [expr {$I * $vdd * 1e9}]
    }
    set mean [expr {[tcl::mathop::+ {*}[dict values $leak]] / double([dict size $leak])}]
    foreach st [lsort -index 0 [dyn_states $ci]] {
        lassign $st when tag
        append s "        leakage_power () \{\n            value : [num [dict get $leak $tag]];\n"
        append s "            when : \"$when\";\n        \}\n"
    }
    append s "        area : [num [dict get $ci area]];\n"
    append s "        cell_footprint : \"[regsub {_\d+$} $name {}]\";\n"
    append s "        cell_leakage_power : [num $mean];\n"
    append s [pg_pins $ci]
    variable CAP_POINT
    set slews [slews]; set loads [loads $cell]
    set arcs [arcs $ci]
    foreach arc $arcs a [lsearch -all $arcs *] {
        lassign $arc pin sense side
        if {$sense ne "positive_unate"} { error "cell $cell: pin $pin is $sense; a domino cell's inputs are positive unate" }
        set id a${a}s[lindex $CAP_POINT 0]l[lindex $CAP_POINT 1]
        append s [input_pin $ci $pin [need $vals qi1_$id $deck] [need $vals qi2_$id $deck] $vdd]
    }
    append s "        pin (\"$out_pin\") \{\n            direction : \"output\";\n"
    append s "            function : \"[function $ci]\";\n"
    set ip ""; set tg ""
    foreach arc $arcs a [lsearch -all $arcs *] {
        lassign $arc pin sense side
        set isclk [expr {$pin eq $clk}]
        foreach t {cr cf rt ft pr pf} { set $t {} }
        for {set i 0} {$i < [llength $slews]} {incr i} {
            foreach t {cr cf rt ft pr pf} { set row_$t {} }
            for {set j 0} {$j < [llength $loads]} {incr j} {
                set id a${a}s${i}l${j}
                set C [lindex $loads $j]
                set where "arc $pin slew [lindex $slews $i] load $C"
                foreach e [expr {$isclk ? {1 2} : {1}}] {
                    set vend [need $vals v${e}_$id $deck]
                    set oe [expr {$e == 1 ? "rise" : "fall"}]
                    set want [expr {$oe eq "rise" ? $vdd : 0.0}]
                    if {abs($vend - $want) > $::char::SETTLE*$vdd} {
                        error "cell $cell $where: output not settled within the [set ::char::DYN_TWIN] ns window ([format %.3f $vend] V)"
                    }
                    set dl [expr {[need $vals dl${e}_$id $deck] * 1e9}]
                    set tr [expr {[need $vals tr${e}_$id $deck] * 1e9}]
                    # leakage of the state after the edge: evaluated (L) after a rise, precharge after a fall
                    set lk [dict get $leak [expr {$oe eq "rise" ? "L" : "P"}]]
                    set q [need $vals q${e}_$id $deck]
                    set W [expr {[need $vals w${e}_$id $deck]*1e9 - ($isclk ? $::char::EDGE_T0 : $::char::T0)}]
                    set E [expr {-$q*$vdd*1e12 - $lk*1e-9*$W*1e-9*1e12 - 0.5*$C*$vdd*$vdd}]
                    if {$oe eq "rise"} {
                        lappend row_cr $dl; lappend row_rt $tr; lappend row_pr $E
                    } else {
                        lappend row_cf $dl; lappend row_ft $tr; lappend row_pf $E
                    }
                }
                if {!$isclk && [list $i $j] eq $CAP_POINT} {
                    # the data input's fall leaves the output held high (measured at CAP_POINT's slew)
                    set vh [need $vals v2_$id $deck]
                    if {abs($vh - $vdd) > $::char::SETTLE*$vdd} { error "cell $cell $where: output not held after the data input falls ([format %.3f $vh] V)" }
                }
            }
            foreach t {cr cf rt ft pr pf} { lappend $t [set row_$t] }
        }
        append ip "            internal_power () \{\n"
        if {$isclk} { append ip [table 16 fall_power power_7x7 $slews $loads $pf] }
        append ip "                related_pin : \"$pin\";\n"
        append ip [table 16 rise_power power_7x7 $slews $loads $pr]
        append ip "            \}\n"
        append tg "            timing () \{\n"
        if {$isclk} { append tg [table 16 cell_fall delay_7x7 $slews $loads $cf] }
        append tg [table 16 cell_rise delay_7x7 $slews $loads $cr]
        if {$isclk} { append tg [table 16 fall_transition delay_7x7 $slews $loads $ft] }
        append tg "                related_pin : \"$pin\";\n"
        append tg [table 16 rise_transition delay_7x7 $slews $loads $rt]
        append tg "                timing_sense : \"positive_unate\";\n"
        append tg "                timing_type : \"[expr {$isclk ? "combinational" : "combinational_rise"}]\";\n"
        append tg "            \}\n"
    }
    append s $ip
    append s "            max_capacitance : [num [lindex $loads end]];\n"
    append s "            power_down_function : \"(!VPWR + VGND)\";\n"
    append s [signal_related $ci]
    append s $tg
    append s "        \}\n    \}\n"
    write_atomic $out $s
}

# ---- flip-flops -------------------------------------------------------------------------------
# An edge-triggered cell (kind flop): CLK->Q rising_edge NLDM tables, setup/hold of the data
# inputs and minimum clock pulse widths by bisection, leakage per (D, Q) state with the clock low,
# and for a retention cell the retention attributes. Times in ns.
namespace eval char {
    # the measured clock edge, after an initializing edge at 0.3 ns whose output edge must settle
    # at the largest load first (0.2 pF through the output pfet at ss: several ns)
    variable FF_T0 15.0
    variable FF_TD 14.0       ;# the data move to the measured vector, 1 ns before FF_T0
    variable FF_TW 20.0       ;# window after the measured edge: settling, charge
    # constraints: the slew points (indices into the NLDM slews) of the 3 x 3 tables, the range
    # searched (lo fails, hi passes), bisection steps, pass = output at its value within FF_LEVEL
    # of VDD and CLK->Q at most FF_PUSH times the delay with a generous setup/hold (the specification's)
    variable FF_CPTS {0 3 6}
    variable FF_SETUP {-0.5 1.5}
    variable FF_HOLD {-1.0 1.0}
    variable FF_MPW {0.02 2.0}
    variable FF_STEPS 9
    variable FF_PUSH [spec::num char.constraint_push]
    variable FF_LEVEL [spec::num char.constraint_level]
    variable FF_LEAK_T 400.0  ;# leakage: mean supply current over the last quarter of this transient
}

# the input vectors (over all inputs) of a flop: data DV on the data pins, the clock CK, the
# retention controls low
proc char::ff_vec {ci ck dv} {
    set data [dict get $ci data]
    return [lmap p [dict get $ci ins] {expr {$p eq [dict get $ci clock] ? $ck : ($p in $data ? [lindex $dv [lsearch $data $p]] : 0)}}]
}
# PWL text of an input: VALS a list of {t v} (ns, 0/1) with RAMP (ns) edges at each change
proc char::ff_pwl {pts ramp vdd} {
    set s "0 [expr {[lindex $pts 0 1] * $vdd}]"
    set prev [lindex $pts 0 1]
    foreach pt [lrange $pts 1 end] {
        lassign $pt t v
        if {$v == $prev} continue
        append s [format " %.6gn %s %.6gn %s" $t [expr {$prev * $vdd}] [expr {$t + $ramp}] [expr {$v * $vdd}]]
        set prev $v
    }
    return $s
}
# one flop instance ID: every input by its waveform WAVES (dict pin -> PWL text), supplies on vdID,
# output load LOAD pF; returns netlist text
proc char::ff_instance {ci id waves load vdd} {
    set out [lindex [dict get $ci outs] 0]
    set map [dict merge [supmap $ci vd$id] [dict create $out o$id]]
    set d "Vd$id vd$id 0 $vdd\n"
    foreach p [dict get $ci ins] {
        dict set map $p i${id}_$p
        append d "Vi${id}_$p i${id}_$p 0 PWL([dict get $waves $p])\n"
    }
    append d "X$id [lmap p [dict get $ci rcports] {dict get $map $p}] [dict get $ci name]\nCl$id o$id 0 ${load}p\n"
    return $d
}
# control lines that give instance c's input sources (ff_instance ... c ...) the waves WAVES
# (dict pin -> PWL text in ns) before the next transient
proc char::ff_alter_waves {ins waves} {
    set d ""
    foreach p $ins {
        set vec [regsub -all {(\d+(?:\.\d+)?(?:e-?\d+)?)n} [dict get $waves $p] {\1e-9}]
        append d "alter @vic_$p\[pwl\] = \[ $vec \]\n"
    }
    return $d
}
# the waves of a measured CLK->Q edge: the vector OLD clocked in at 0.3 ns, NEW set at FF_TD,
# the clock rising at FF_T0 with SLEW (ns, 20-80 %)
proc char::ff_edge_waves {ci old new slew vdd} {
    variable FF_T0; variable FF_TD; variable SLEW_LO; variable SLEW_HI
    set r [expr {$slew / ($SLEW_HI - $SLEW_LO)}]
    set clk [dict get $ci clock]
    set w [dict create]
    foreach p [dict get $ci ins] k [lsearch -all [dict get $ci ins] *] {
        if {$p eq $clk} {
            dict set w $p "0 0 0.3n 0 0.32n $vdd 1.5n $vdd 1.52n 0 [format %.6gn $FF_T0] 0 [format %.6gn [expr {$FF_T0 + $r}]] $vdd"
        } else {
            dict set w $p [ff_pwl [list [list 0 [lindex [ff_vec $ci 0 $old] $k]] [list $FF_TD [lindex [ff_vec $ci 0 $new] $k]]] 0.02 $vdd]
        }
    }
    return $w
}
proc char::ff_deck_head {ci cn what} {
    set d "* zv7t characterization [dict get $ci name] [dict get $cn name] (kit/char/char.tcl): flip-flop, $what\n"
    append d ".lib [spice_models [list [dict get $ci rc]]] [dict get $cn process]\n$::char::SOLVER\n"
    append d ".include [dict get $ci rc]\n.temp [dict get $cn temp]\n"
    return $d
}

proc char::characterize_flop {ci cn out rdir s} {
    variable FF_T0; variable FF_TD; variable FF_TW; variable CAP_POINT; variable TSTEP; variable DYN_TMAX
    variable SPICE_OPTIONS; variable SLEW_LO; variable SLEW_HI; variable DELAY_TH
    set cell [dict get $ci cell]; set name [dict get $ci name]
    set vdd [dict get $cn vdd]
    set clk [dict get $ci clock]; set data [dict get $ci data]; set ins [dict get $ci ins]
    set oq [lindex [dict get $ci outs] 0]
    set m [llength $data]
    # the data vectors that clock a 1 and a 0 in (the first of each)
    set v1 ""; set v0 ""
    for {set i 0} {$i < (1<<$m)} {incr i} {
        set q [lindex [dict get $ci truth] $i 0]
        if {$q eq "1" && $v1 eq ""} { set v1 [vec_bits $i $m] }
        if {$q eq "0" && $v0 eq ""} { set v0 [vec_bits $i $m] }
    }
    if {$v1 eq "" || $v0 eq ""} { error "cell $cell: no data vector clocks both a 1 and a 0 into $oq" }
    set slews [slews]; set loads [loads $cell]
    set vm [expr {$DELAY_TH*$vdd}]; set vl [expr {$SLEW_LO*$vdd}]; set vh [expr {$SLEW_HI*$vdd}]
    # --- 1. CLK -> Q: one instance, one transient per slew, load and output edge (its inputs'
    # waves and its load altered in between; ff_constraints says why)
    set d [ff_deck_head $ci $cn "CLK->$oq"]
    set ids {}
    foreach e {r f} old [list $v0 $v1] new [list $v1 $v0] {
        foreach load $loads j [lsearch -all $loads *] { lappend ids [list $e$j $old $new $load] }
    }
    append d [ff_instance $ci c [ff_edge_waves $ci $v0 $v1 [lindex $slews 0] $vdd] [lindex $loads 0] $vdd]
    append d ".control\nset noaskquit\nset num_threads=1\n$SPICE_OPTIONS\n"
    set tend [expr {$FF_T0 + $FF_TW}]
    foreach sl $slews i [lsearch -all $slews *] {
        foreach e $ids {
            lassign $e id old new load
            set w [ff_edge_waves $ci $old $new $sl $vdd]
            append d [ff_alter_waves $ins $w]
            append d "alter clc = ${load}p\n"
            append d [format "tran %gn %gn 0 %gn\n" $TSTEP $tend $DYN_TMAX]
            set x [string index $id 0]
            set oe [expr {$x eq "r" ? "rise" : "fall"}]
            set mid s${i}$id
            append d "meas tran dl_$mid trig v(ic_$clk) val=$vm rise=2 targ v(oc) val=$vm $oe=1\n"
            if {$oe eq "rise"} {
                append d "meas tran tr_$mid trig v(oc) val=$vl rise=1 targ v(oc) val=$vh rise=1\n"
            } else {
                append d "meas tran tr_$mid trig v(oc) val=$vh fall=1 targ v(oc) val=$vl fall=1\n"
            }
            append d [format "meas tran q_%s integ i(vdc) from=%.6gn to=%.6gn\n" $mid $FF_T0 $tend]
            append d [format "meas tran v_%s find v(oc) at=%.6gn\n" $mid [expr {$tend - 0.001}]]
            if {$i == [lindex $CAP_POINT 0]} {
                append d [format "meas tran qc_%s integ i(vic_%s) from=%.6gn to=%.6gn\n" $mid $clk $FF_T0 $tend]
                foreach p $data { append d [format "meas tran qd_%s_%s integ i(vic_%s) from=%.6gn to=%.6gn\n" $mid $p $p [expr {$FF_TD - 0.5}] [expr {$FF_TD + 0.5}]] }
            }
        }
    }
    append d ".endc\n.end\n"
    set deck [file join $rdir char_ff.spice]
    spit $deck $d
    set vals [spice_values [ngspice $deck]]
    # --- 2. leakage per (data, Q) with the clock low: each state clocked in, then the data set,
    # the mean supply current over the last quarter of FF_LEAK_T (the op of a latch has more than
    # one solution; the transient keeps the one it was brought to)
    lassign [ff_leakage $ci $cn $rdir] leak qret
    # --- 3. setup, hold, pulse widths by bisection
    set cons [ff_constraints $ci $cn $rdir $v0 $v1]
    # --- Liberty
    set mean [expr {[tcl::mathop::+ {*}[dict values $leak]] / double([dict size $leak])}]
    foreach w [lsort [dict keys $leak]] {
        append s "        leakage_power () \{\n            value : [num [dict get $leak $w]];\n"
        append s "            when : \"$w\";\n        \}\n"
    }
    append s "        area : [num [dict get $ci area]];\n"
    append s "        cell_footprint : \"[regsub {_\d+$} $name {}]\";\n"
    append s "        cell_leakage_power : [num $mean];\n"
    set rp [dict get $ci retpins]
    set dci [dict replace $ci ins $data]
    set ns [string trim [function $dci]]
    while {[regexp {^\((.*)\)$} $ns -> inner]} { set ns $inner }
    append s "        ff (\"IQ\", \"IQN\") \{\n            clocked_on : \"$clk\";\n            next_state : \"$ns\";\n        \}\n"
    append s [pg_pins $ci]
    if {[llength $rp]} { append s "        retention_cell : \"[regsub {_\d+$} [regsub "^${::zv7t::lib}__" $name {}] {}]\";\n" }
    # pins in alphabetical order as the rest of the writer
    set lt [lindex $slews end]
    set cpi [lindex $CAP_POINT 1]
    foreach p [lsort $ins] {
        set extra {}
        if {$p eq $clk} {
            set qr [need $vals qc_s[lindex $CAP_POINT 0]r$cpi $deck]
            set qf [need $vals qc_s[lindex $CAP_POINT 0]f$cpi $deck]
            lappend extra {clock : "true";} "min_pulse_width_high : [num [dict get $cons mpwh]];" "min_pulse_width_low : [num [dict get $cons mpwl]];"
            set pin [input_pin $ci $p $qr $qr $vdd $extra]
        } elseif {$p in $data} {
            # the data pin's charge over its rise (the r instances) and its fall (the f ones)
            set qr [need $vals qd_s[lindex $CAP_POINT 0]r${cpi}_[string tolower $p] $deck]
            set qf [need $vals qd_s[lindex $CAP_POINT 0]f${cpi}_[string tolower $p] $deck]
            set pin [input_pin $ci $p $qr $qf $vdd]
            set tg ""
            foreach kind {setup hold} {
                append tg "            timing () \{\n"
                foreach e {fall rise} {
                    append tg [table 16 ${e}_constraint constraint_3x3 [lmap k $::char::FF_CPTS {lindex $slews $k}] [lmap k $::char::FF_CPTS {lindex $slews $k}] [dict get $cons $kind $e]]
                }
                append tg "                related_pin : \"$clk\";\n"
                append tg "                timing_type : \"${kind}_rising\";\n            \}\n"
            }
            set pin [string range $pin 0 end-10]$tg[string range $pin end-9 end]
        } else {
            set cls [expr {$p eq [lindex $rp 0] ? "save" : "restore"}]
            lassign [dict get $qret $p] qr qf
            set pin [input_pin $ci $p $qr $qf $vdd [list "retention_pin (\"$cls\", \"0\");"]]
            # the save control drives the latch on the true supply: it is related to KAPWR
            if {$cls eq "save"} { set pin [string map [list "related_power_pin : \"VPWR\";" "related_power_pin : \"$::zv7t::KAPWR\";"] $pin] }
        }
        append s $pin
    }
    # output: CLK -> Q rising_edge tables and internal power
    foreach t {cr cf rt ft pr pf} { set $t {} }
    for {set i 0} {$i < [llength $slews]} {incr i} {
        foreach t {cr cf rt ft pr pf} { set row_$t {} }
        foreach load $loads j [lsearch -all $loads *] {
            foreach e {r f} {
                set mid s${i}$e$j
                set vend [need $vals v_$mid $deck]
                set want [expr {$e eq "r" ? $vdd : 0.0}]
                if {abs($vend - $want) > $::char::SETTLE*$vdd} { error "cell $cell CLK->$oq slew [lindex $slews $i] load $load: output not settled within the $FF_TW ns window ([format %.3f $vend] V)" }
                set dl [expr {[need $vals dl_$mid $deck] * 1e9}]
                set tr [expr {[need $vals tr_$mid $deck] * 1e9}]
                set q [need $vals q_$mid $deck]
                set E [expr {-$q*$vdd*1e12 - $mean*1e-9*$FF_TW*1e-9*1e12 - 0.5*$load*$vdd*$vdd}]
                if {$e eq "r"} { lappend row_cr $dl; lappend row_rt $tr; lappend row_pr $E } else { lappend row_cf $dl; lappend row_ft $tr; lappend row_pf $E }
            }
        }
        foreach t {cr cf rt ft pr pf} { lappend $t [set row_$t] }
    }
    append s "        pin (\"$oq\") \{\n            direction : \"output\";\n            function : \"IQ\";\n"
    append s "            internal_power () \{\n"
    append s [table 16 fall_power power_7x7 $slews $loads $pf]
    append s "                related_pin : \"$clk\";\n"
    append s [table 16 rise_power power_7x7 $slews $loads $pr]
    append s "            \}\n"
    append s "            max_capacitance : [num [lindex $loads end]];\n"
    append s "            power_down_function : \"(!VPWR + VGND)\";\n"
    append s [signal_related [dict replace $ci ports [lmap q [dict get $ci ports] {if {$q eq $::zv7t::KAPWR} continue; set q}]]]
    append s "            timing () \{\n"
    append s [table 16 cell_fall delay_7x7 $slews $loads $cf]
    append s [table 16 cell_rise delay_7x7 $slews $loads $cr]
    append s [table 16 fall_transition delay_7x7 $slews $loads $ft]
    append s "                related_pin : \"$clk\";\n"
    append s [table 16 rise_transition delay_7x7 $slews $loads $rt]
    append s "                timing_sense : \"non_unate\";\n                timing_type : \"rising_edge\";\n            \}\n"
    append s "        \}\n    \}\n"
    write_atomic $out $s
}

# leakage (nW) per state of a flop, dict when -> value: the clock low, each (data vector, Q)
# brought in by a clock edge and the data then set; the mean current of the supplies at VDD over
# the last quarter of FF_LEAK_T, at LEAK_OPTIONS' gmin
proc char::ff_leakage {ci cn rdir} {
    variable FF_LEAK_T
    set vdd [dict get $cn vdd]
    set data [dict get $ci data]; set m [llength $data]; set oq [lindex [dict get $ci outs] 0]
    set clk [dict get $ci clock]
    set states {}
    for {set i 0} {$i < (1<<$m)} {incr i} {
        foreach qv {0 1} {
            # a data vector that clocks QV in
            set cv ""
            for {set k 0} {$k < (1<<$m)} {incr k} { if {[lindex [dict get $ci truth] $k 0] eq $qv} { set cv [vec_bits $k $m]; break } }
            if {$cv eq ""} continue
            lappend states [list $i $qv $cv]
        }
    }
    set d [ff_deck_head $ci $cn "leakage"]
    foreach st $states {
        lassign $st i qv cv
        set dv [vec_bits $i $m]
        set w [dict create]
        foreach p [dict get $ci ins] k [lsearch -all [dict get $ci ins] *] {
            if {$p eq $clk} { dict set w $p "0 0 1n 0 1.02n $vdd 2n $vdd 2.02n 0"; continue }
            dict set w $p [ff_pwl [list [list 0 [lindex [ff_vec $ci 0 $cv] $k]] [list 3.0 [lindex [ff_vec $ci 0 $dv] $k]]] 0.02 $vdd]
        }
        append d [ff_instance $ci l${i}q$qv $w 0.0 $vdd]
    }
    # the retention controls' capacitance: an instance each with the control pulsed high at 100 ns
    # and low at 200 ns (slew of CAP_POINT), everything else low
    set rp [dict get $ci retpins]
    set cs [lindex [slews] [lindex $::char::CAP_POINT 0]]
    set cr [expr {$cs / ($::char::SLEW_HI - $::char::SLEW_LO)}]
    foreach p $rp k [lsearch -all $rp *] {
        set w [dict create]
        foreach q [dict get $ci ins] {
            dict set w $q [expr {$q eq $p ? [format "0 0 100n 0 %.6gn %s 200n %s %.6gn 0" [expr {100 + $cr}] $vdd $vdd [expr {200 + $cr}]] : "0 0"}]
        }
        append d [ff_instance $ci c$k $w 0.0 $vdd]
    }
    regexp {gmin=(\S+)} $::char::LEAK_OPTIONS -> gmin
    append d ".control\nset noaskquit\nset num_threads=1\noption gmin=$gmin\ntran 1n ${FF_LEAK_T}n 0 [expr {$FF_LEAK_T/200.0}]n\n"
    foreach st $states {
        lassign $st i qv
        append d [format "meas tran lk_%s avg i(vdl%sq%s) from=%.6gn to=%.6gn\nmeas tran lq_%s find v(ol%sq%s) at=%.6gn\n" "${i}q$qv" $i $qv [expr {0.75*$FF_LEAK_T}] $FF_LEAK_T "${i}q$qv" $i $qv [expr {$FF_LEAK_T - 1}]]
    }
    foreach p $rp k [lsearch -all $rp *] {
        append d "meas tran qr_c$k integ i(vic${k}_$p) from=99n to=150n\nmeas tran qf_c$k integ i(vic${k}_$p) from=199n to=250n\n"
    }
    append d ".endc\n.end\n"
    set deck [file join $rdir char_ff_leak.spice]
    spit $deck $d
    set vals [spice_values [ngspice $deck]]
    set leak [dict create]
    foreach st $states {
        lassign $st i qv
        set q [need $vals lq_${i}q$qv $deck]
        if {abs($q - $qv*$vdd) > [spec::num leakage.state_level]*$vdd} { error "cell [dict get $ci cell] leakage state $i/$qv: $oq at [format %.3f $q] V" }
        set I [expr {-[need $vals lk_${i}q$qv $deck]}]
        if {abs($I) < $::char::LEAK_FLOOR} { set I 0.0 }
        set when [list "!$clk"]
        foreach p $data b [vec_bits $i $m] { lappend when [expr {$b ? $p : "!$p"}] }
        lappend when [expr {$qv ? $oq : "!$oq"}]
        dict set leak [join $when &] [expr {$I * $vdd * 1e9}]
    }
    set qret [dict create]
    foreach p $rp k [lsearch -all $rp *] {
        dict set qret $p [list [need $vals qr_c$k $deck] [need $vals qf_c$k $deck]]
    }
    return [list $leak $qret]
}

# setup and hold of the data (3 x 3: clock slew x data slew, the data rising and falling) and the
# minimum clock pulse widths, by bisection: each round one ngspice run holding every search as an
# instance. Returns dict {setup {rise rows fall rows} hold {...} mpwh W mpwl W}
proc char::ff_constraints {ci cn rdir v0 v1} {
    variable FF_CPTS; variable FF_SETUP; variable FF_HOLD; variable FF_MPW; variable FF_STEPS; variable FF_PUSH; variable FF_LEVEL
    variable SLEW_LO; variable SLEW_HI; variable DELAY_TH; variable CAP_POINT; variable SPICE_OPTIONS
    set vdd [dict get $cn vdd]; set clk [dict get $ci clock]; set ins [dict get $ci ins]
    set slews [slews]; set load [lindex [loads [dict get $ci cell]] [lindex $CAP_POINT 1]]
    set mids [lindex $slews [lindex $CAP_POINT 0]]
    # the measured edge: late enough that a data edge of the slowest slew set up at 1.6 ns (after
    # the initializing clock pulse) ends before the earliest hold edge (T + FF_HOLD lo - ramp/2)
    set T 6.5
    # searches: {id kind edge clock-slew data-slew lo hi}; edge: the data value clocked in rises/falls
    set srch {}
    foreach kind {setup hold} range [list $FF_SETUP $FF_HOLD] {
        foreach e {rise fall} {
            foreach ci_ $FF_CPTS { foreach di $FF_CPTS {
                lappend srch [list [string index $kind 0][string index $e 0]$ci_$di $kind $e [lindex $slews $ci_] [lindex $slews $di] {*}$range]
            } }
        }
    }
    # pulse widths at the fastest clock slew (a pulse narrower than its edges has no full swing)
    lappend srch [list mh mpwh rise [lindex $slews 0] $mids {*}$FF_MPW] [list ml mpwl rise [lindex $slews 0] $mids {*}$FF_MPW]
    set lo [dict create]; set hi [dict create]; set ref [dict create]
    foreach sr $srch { dict set lo [lindex $sr 0] [lindex $sr 5]; dict set hi [lindex $sr 0] [lindex $sr 6] }
    for {set round 0} {$round <= $FF_STEPS} {incr round} {
        set inst [dict create]; set meas [dict create]
        foreach sr $srch {
            lassign $sr id kind e cs ds
            # round 0 measures at the passing end (the reference delay), then the middle
            set x [expr {$round == 0 ? [dict get $hi $id] : ([dict get $lo $id] + [dict get $hi $id]) / 2.0}]
            set new [expr {$e eq "rise" ? $v1 : $v0}]; set old [expr {$e eq "rise" ? $v0 : $v1}]
            set qv [expr {$e eq "rise" ? 1 : 0}]
            set cr [expr {$cs / ($SLEW_HI - $SLEW_LO)}]; set dr [expr {$ds / ($SLEW_HI - $SLEW_LO)}]
            # clock: an initializing edge (old clocked in), the measured edge at T (50 % point)
            set cw "0 0 0.3n 0 0.32n $vdd 1.5n $vdd 1.52n 0 [format %.6gn [expr {$T - $cr/2}]] 0 [format %.6gn [expr {$T + $cr/2}]] $vdd"
            set dpts {}
            switch -- $kind {
                setup { set dpts [list [list 0 $old] [list [expr {$T - $x - $dr/2}] $new]] }
                hold { set dpts [list [list 0 $old] [list 1.6 $new] [list [expr {$T + $x - $dr/2}] $old]] }
                mpwh {
                    set cw "0 0 0.3n 0 0.32n $vdd 1.5n $vdd 1.52n 0 [format %.6gn [expr {$T - $cr/2}]] 0 [format %.6gn [expr {$T + $cr/2}]] $vdd [format %.6gn [expr {$T + $x - $cr/2}]] $vdd [format %.6gn [expr {$T + $x + $cr/2}]] 0"
                    set dpts [list [list 0 $old] [list 1.6 $new]]
                }
                mpwl {
                    # high from the first edge until T - x, low for x, the measured edge at T
                    set cw "0 0 0.3n 0 0.32n $vdd [format %.6gn [expr {$T - $x - $cr/2}]] $vdd [format %.6gn [expr {$T - $x + $cr/2}]] 0 [format %.6gn [expr {$T - $cr/2}]] 0 [format %.6gn [expr {$T + $cr/2}]] $vdd"
                    set dpts [list [list 0 $old] [list 0.8 $new]]
                }
            }
            set w [dict create]
            foreach p $ins k [lsearch -all $ins *] {
                if {$p eq $clk} { dict set w $p $cw; continue }
                dict set w $p [ff_pwl [lmap pt $dpts {list [lindex $pt 0] [lindex [ff_vec $ci 0 [lindex $pt 1]] $k]}] [expr {$p in [dict get $ci data] ? $dr : 0.02}] $vdd]
            }
            dict set inst $id $w
            set vm [expr {$DELAY_TH*$vdd}]
            dict set meas $id "meas tran dl_$id trig v(ic_$clk) val=$vm rise=2 targ v(oc) val=$vm [expr {$qv ? "rise" : "fall"}]=1\n[format "meas tran v_%s find v(oc) at=%.6gn" $id [expr {$T + 2.0}]]"
        }
        # one instance, one transient per search (its inputs' waves altered in between): in one
        # transient of 38 instances every instance's edges set the time step of all (67 s a
        # round), and a process per search spends 0.6 s of its 0.85 s reading the models
        set d [ff_deck_head $ci $cn "constraints, round $round"]
        append d [ff_instance $ci c [dict get $inst [lindex $srch 0 0]] $load $vdd]
        append d ".control\nset noaskquit\nset num_threads=1\n$SPICE_OPTIONS\n"
        foreach sr $srch {
            set id [lindex $sr 0]
            append d [ff_alter_waves $ins [dict get $inst $id]]
            append d [format "tran %gn %gn 0 %gn\n" $::char::TSTEP [expr {$T + 2.01}] $::char::DYN_TMAX]
            append d [dict get $meas $id]\n
        }
        append d ".endc\n.end\n"
        set deck [file join $rdir char_ff_cons.spice]
        spit $deck $d
        set vals [spice_values [ngspice $deck]]
        foreach sr $srch {
            lassign $sr id kind e
            set qv [expr {$e eq "rise" ? 1 : 0}]
            set v [need $vals v_$id $deck]
            set dl [expr {[dict exists $vals dl_$id] ? [dict get $vals dl_$id] : 1e9}]
            set ok [expr {abs($v - $qv*$vdd) < $FF_LEVEL*$vdd}]
            if {$round == 0} {
                if {!$ok} { error "cell [dict get $ci cell]: $kind search $id fails even at [dict get $hi $id] ns (see [file rootname $deck].log)" }
                dict set ref $id $dl
                continue
            }
            if {$kind in {setup hold}} { set ok [expr {$ok && $dl <= $FF_PUSH * [dict get $ref $id]}] }
            set x [expr {([dict get $lo $id] + [dict get $hi $id]) / 2.0}]
            if {$ok} { dict set hi $id $x } else { dict set lo $id $x }
        }
    }
    # the passing end of each search, rows by clock slew (index_1), columns by data slew
    set res [dict create mpwh [dict get $hi mh] mpwl [dict get $hi ml]]
    foreach kind {setup hold} { foreach e {rise fall} {
        set rows {}
        foreach ci_ $FF_CPTS {
            set row {}
            foreach di $FF_CPTS { lappend row [dict get $hi [string index $kind 0][string index $e 0]$ci_$di] }
            lappend rows $row
        }
        dict set res $kind $e $rows
    } }
    return $res
}

# A power switch (a header: its model drives a supply port, the switched supply SW, from an input
# supply while its inputs say so). The model gives, with every other supply at its level, the input
# states in which SW follows (switch_function) and the supply it follows (pg_function: the one
# whose removal takes SW with it). Leakage per input state from the supplies at VDD: switched off,
# SW held at 0 V (its rail collapsed in standby); switched on, SW left to the switch. Input
# capacitance: the charge into each input over its rising and falling edge (slew and window as
# the other cells' CAP_POINT), SW loaded by nothing but itself.
proc char::characterize_switch {ci cn out rdir s} {
    variable T0; variable TWIN; variable CAP_POINT; variable SLEW_LO; variable SLEW_HI
    set cell [dict get $ci cell]; set name [dict get $ci name]
    set vdd [dict get $cn vdd]
    set ins [dict get $ci ins]; set n [llength $ins]
    if {[llength [dict get $ci swouts]] != 1} { error "cell $cell: drives [join [dict get $ci swouts] {, }]; the characterizer handles a switch of one supply" }
    set sw [lindex [dict get $ci swouts] 0]
    set c [dict get $ci cdict]
    set lv [dict remove [dict get $ci sup] $sw]
    set powers [dict keys [dict filter $lv value vdd]]
    # on-states, and the supply SW follows
    set steps {}
    for {set i 0} {$i < (1<<$n)} {incr i} { lappend steps [vec_bits $i $n] }
    set bits [dict map {p l} $lv {expr {$l eq "vdd" ? 1 : 0}}]
    set on {}
    foreach r [model_run $c $rdir $ins [list $sw] $steps tbsw $bits] i [lsearch -all $steps *] {
        if {$r eq "1"} { lappend on $i }
    }
    if {![llength $on]} { error "cell $cell: the model never connects $sw to a supply" }
    set from ""
    foreach p $powers {
        set b2 $bits; dict set b2 $p 0
        set r [model_run $c $rdir $ins [list $sw] [list [lindex $steps [lindex $on 0]]] tbsw $b2]
        if {$r ne "1"} { set from $p }
    }
    if {$from eq ""} { error "cell $cell: no supply of the model feeds $sw" }
    dict set ci swin $from
    dict set ci swfunc [join [lmap i $on {when_of $ins $i}] " | "]
    # deck: one leakage instance per input state, one capacitance instance per input
    set d "* zv7t characterization $name [dict get $cn name] (kit/char/char.tcl): power switch of $sw from $from\n"
    append d ".lib [spice_models [list [dict get $ci rc]]] [dict get $cn process]\n$::char::SOLVER\n"
    append d ".include [dict get $ci rc]\n.temp [dict get $cn temp]\n"
    for {set i 0} {$i < (1<<$n)} {incr i} {
        set map [dict merge [supmap $ci vdl$i] [dict create $sw [expr {$i in $on ? "swl$i" : "0"}]]]
        set k 0
        foreach p $ins { dict set map $p [expr {(($i >> $k) & 1) ? "vdl$i" : "0"}]; incr k }
        append d "Vlk$i vdl$i 0 $vdd\nXlk$i [lmap p [dict get $ci rcports] {dict get $map $p}] $name\n"
    }
    set slew [lindex [slews] [lindex $CAP_POINT 0]]
    set ramp [expr {$slew / ($SLEW_HI - $SLEW_LO)}]
    set t1 $T0; set t2 [expr {$T0 + $TWIN}]; set tend [expr {$T0 + 2*$TWIN}]
    foreach p $ins k [lsearch -all $ins *] {
        set map [dict merge [supmap $ci vdc$k] [dict create $sw swc$k]]
        foreach q $ins { dict set map $q [expr {$q eq $p ? "ic$k" : 0}] }
        append d "Vdc$k vdc$k 0 $vdd\n"
        append d [format "Vic%d ic%d 0 PWL(0 0 %.6gn 0 %.6gn %s %.6gn %s %.6gn 0)\n" $k $k $t1 [expr {$t1+$ramp}] $vdd $t2 $vdd [expr {$t2+$ramp}]]
        append d "Xc$k [lmap q [dict get $ci rcports] {dict get $map $q}] $name\n"
    }
    append d ".control\nset noaskquit\nset num_threads=1\n$::char::LEAK_OPTIONS\nop\n"
    for {set i 0} {$i < (1<<$n)} {incr i} { append d "let lk$i = -i(vlk$i)\nprint lk$i\n" }
    append d [tran_lines]
    foreach p $ins k [lsearch -all $ins *] {
        append d [format "meas tran qi1_c%d integ i(vic%d) from=%.6gn to=%.6gn\n" $k $k $t1 $t2]
        append d [format "meas tran qi2_c%d integ i(vic%d) from=%.6gn to=%.6gn\n" $k $k $t2 $tend]
    }
    append d ".endc\n.end\n"
    set deck [file join $rdir char.spice]
    spit $deck $d
    set vals [spice_values [ngspice $deck]]
    set groups {}
    set sum 0.0
    for {set i 0} {$i < (1<<$n)} {incr i} {
        set I [need $vals lk$i $deck]
        if {abs($I) < $::char::LEAK_FLOOR} { set I 0.0 }
        set P [expr {$I * $vdd * 1e9}]
        set sum [expr {$sum + $P}]
        lappend groups [list [when_of $ins $i] $P]
    }
    foreach g [lsort -index 0 $groups] {
        append s "        leakage_power () \{\n            value : [num [lindex $g 1]];\n"
        append s "            when : \"[lindex $g 0]\";\n        \}\n"
    }
    append s "        area : [num [dict get $ci area]];\n"
    append s "        cell_footprint : \"[regsub {_\d+$} $name {}]\";\n"
    append s "        cell_leakage_power : [num [expr {$sum / (1<<$n)}]];\n"
    append s [pg_pins $ci]
    foreach p $ins k [lsearch -all $ins *] {
        # a switch's control is driven from the supply that stays on: its input supply
        append s [string map [list "related_power_pin : \"VPWR\";" "related_power_pin : \"$from\";"] \
            [input_pin $ci $p [need $vals qi1_c$k $deck] [need $vals qi2_c$k $deck] $vdd [list "switch_pin : true;"]]]
    }
    append s "        switch_cell_type : \"coarse_grain\";\n"
    append s "    \}\n"
    write_atomic $out $s
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh kit/char/char.tcl CELL CORNER OUT"
        exit 2
    }
    if {[catch {char::characterize {*}$argv} e]} {
        puts stderr "ERROR char [lindex $argv 0] [lindex $argv 1]: $e"
        exit 1
    }
}
