#!/usr/bin/env tclsh
# Characterize one cell at one corner on its Magic-extracted R+C netlist with ngspice and
# write the cell's Liberty group to OUT (a fragment that kit/char/liberty.tcl assembles).
#   usage: tclsh kit/char/char.tcl CELL CORNER OUT
# One ngspice process per cell and corner: the models are loaded once; one instance of the cell
# (char::bench), whose sources and load are altered between runs: an `op` per input state gives
# the leakage, and every grid point of every arc, each edge, is a transient of its own
# (char::edge_lines) that stops once the output has settled.
source [file join [file dirname [file normalize [info script]]] common.tcl]

# the .control lines that hold every input but those in SKIP at its level in the side state SIDE
# (bit q: input q), and the inputs held high, whose current counts as the supply's (the earlier
# method tied them to the measured supply): {text high-inputs}
proc char::hold_sides {ins side vdd skip} {
    set d ""; set hi {}
    foreach p $ins q [lsearch -all $ins *] {
        if {$q in $skip} continue
        append d [hold_input $q [expr {(($side >> $q) & 1) * $vdd}]]
        if {($side >> $q) & 1} { lappend hi $q }
    }
    return [list $d $hi]
}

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
        lassign [hold_sides $ins $side $vdd [list $k]] h hi
        append d $h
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
        # the clock of a data arc is no side input: it is driven, not held
        lassign [hold_sides $ins $side $vdd [list $k $kc]] h hi
        append d $h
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
# inputs and minimum clock pulse widths on the grid of a bisection, leakage per (D, Q) state with
# the clock low, and for a retention cell the retention attributes. Times in ns.
# Every edge is measured after an initializing clock pulse. Floating stack nodes keep what that
# pulse left on them (0.85 V against 0.01 V at the op on rdff_1: 2.5 % of a setup trial's delay),
# so the pulse stays in every measurement, but it is simulated once per history: a plain ngspice
# runs each history from the op to its checkpoint (the first edge its trials differ in), and each
# trial restarts there in a second ngspice whose `.ic` holds every node of the cell at the
# checkpoint's voltage during the trial's op (parameters set by `alterparam` and `reset`: 0.16 s,
# where loading the models again takes 1.2 s). Both run in pipe mode, driven from here, so that a
# search places each trial on what the last ones gave.
namespace eval char {
    # CLK->Q: initializing pulse at 0.3 ns, the data to the measured vector at FF_TD, the measured
    # clock edge from FF_T0 (the pulse's output edge settles first at the largest load: several ns)
    variable FF_T0 15.0
    variable FF_TD 14.0
    # window after the measured edge (supply charge, settling); a falling Q still draws about 10 nA
    # 15 ns on, so a window ended at the output's settling left 2 % off the smallest energies
    variable FF_TW 20.0
    # constraints: the measured clock edge's 50 % point (late enough that a hold trial's data
    # edge of the slowest slew, set up at 1.6 ns after the initializing pulse, ends before its
    # earliest return); the slew points (indices into the NLDM slews) of the 3 x 3 tables; the
    # ranges searched (lo fails, hi passes) on a grid of 2^FF_STEPS intervals (the resolution of
    # that many bisection steps); pass = output at its value within FF_LEVEL of VDD and CLK->Q at
    # most FF_PUSH times the delay at hi (the specification's)
    variable FF_CT 6.5
    variable FF_CPTS {0 3 6}
    variable FF_SETUP {-0.5 1.5}
    variable FF_HOLD {-1.0 1.0}
    variable FF_MPW {0.02 2.0}
    variable FF_STEPS 9
    variable FF_PUSH [spec::num char.constraint_push]
    variable FF_LEVEL [spec::num char.constraint_level]
    # search (ff_search): the answer is a passing grid point whose lower neighbour fails, both
    # simulated, which with a monotone pass/fail is the bisection's answer. The first trial goes
    # where the finished entries put it (ff_guess), then steps away from it (FF_STEP grid points,
    # doubling; FF_STEP_SURE from a prediction by the table's row and column differences; never
    # from a neighbour more than FF_NEAR ns of slew away: those miss by 100 points); once trials lie
    # FF_EXCESS or more above the reference delay, ln(delay/ref - 1) is taken as linear in the
    # time (the push-out grows about exponentially) and places at most FF_GUIDED trials while the
    # bracket is wider than FF_FINE points; bisection otherwise
    variable FF_STEP 8
    variable FF_STEP_SURE 1
    variable FF_NEAR 0.5
    variable FF_EXCESS 0.01
    variable FF_GUIDED 4
    variable FF_FINE 8
    # a restart moves the crossing of the push-out bound by up to 0.02 grid points: an answer whose
    # crossing lies within FF_TIE points of the pair's, or whose passing end is within FF_TIE_R of
    # the bound, is judged again by whole trials from the op (as the bisection ran them)
    variable FF_TIE 0.05
    variable FF_TIE_R 3e-3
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
# a PWL text (times in ns with the suffix n, as ff_pwl writes) as a list of {t v} points
proc char::ff_points {pwl} {
    set l {}
    foreach {t v} [regsub -all {n\M} $pwl {}] { lappend l [list [expr {double($t)}] [expr {double($v)}]] }
    return $l
}
# the value of points PTS at T
proc char::ff_at {pts t} {
    set v [lindex $pts 0 1]
    foreach a [lrange $pts 0 end-1] b [lrange $pts 1 end] {
        lassign $a ta va; lassign $b tb vb
        if {$t >= $tb} { set v $vb; continue }
        if {$t > $ta} { set v [expr {$va + ($vb - $va) * ($t - $ta) / ($tb - $ta)}] }
        break
    }
    return $v
}
# points PTS from TP on, TP moved to 0
proc char::ff_cut {pts tp} {
    set l [list [list 0.0 [ff_at $pts $tp]]]
    foreach pt $pts { if {[lindex $pt 0] > $tp} { lappend l [list [expr {[lindex $pt 0] - $tp}] [lindex $pt 1]] } }
    return $l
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
# control lines that give instance c's input sources the waves WAVES (dict pin -> points) and
# its load LOAD (pF) before the next transient
proc char::ff_alter {ins waves load} {
    set d ""
    foreach p $ins {
        append d "alter @vic_$p\[pwl\] = \[ [join [lmap pt [dict get $waves $p] {format "%.12g %.12g" [expr {[lindex $pt 0] * 1e-9}] [lindex $pt 1]}]] \]\n"
    }
    return "${d}alter clc = ${load}p\n"
}
# the waves of a measured CLK->Q edge: the vector OLD clocked in at 0.3 ns, NEW set at FF_TD,
# the clock rising at FF_T0 with SLEW (ns, 20-80 %); dict pin -> points
proc char::ff_edge_waves {ci old new slew vdd} {
    variable FF_T0; variable FF_TD; variable SLEW_LO; variable SLEW_HI
    set r [expr {$slew / ($SLEW_HI - $SLEW_LO)}]
    set clk [dict get $ci clock]
    set w [dict create]
    foreach p [dict get $ci ins] k [lsearch -all [dict get $ci ins] *] {
        if {$p eq $clk} {
            dict set w $p [ff_points "0 0 0.3n 0 0.32n $vdd 1.5n $vdd 1.52n 0 [format %.6gn $FF_T0] 0 [format %.6gn [expr {$FF_T0 + $r}]] $vdd"]
        } else {
            dict set w $p [ff_points [ff_pwl [list [list 0 [lindex [ff_vec $ci 0 $old] $k]] [list $FF_TD [lindex [ff_vec $ci 0 $new] $k]]] 0.02 $vdd]]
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

# --- ngspice in pipe mode: a process {chan log deck}
# start ngspice on DECK (in its folder, with its .spiceinit); everything it prints goes to the
# deck's .log
proc char::ff_open {deck} {
    set dir [file dirname $deck]
    spiceinit $dir
    set ch [open |[list sh -c "cd '$dir' && exec ngspice -p '[file tail $deck]' 2>&1"] r+]
    fconfigure $ch -buffering line
    set s [dict create chan $ch log [open [file rootname $deck].log w] deck $deck]
    ff_cmd $s "set noaskquit\n$::char::SPICE_OPTIONS"
    return $s
}
# send the lines CMDS, return what ngspice printed until it echoed the marker after them; an
# error line other than a failed measurement (a delay that did not happen) stops the run
proc char::ff_cmd {s cmds} {
    set ch [dict get $s chan]
    puts $ch "$cmds\necho @zv7t@"
    set out ""
    while {[gets $ch line] >= 0} {
        if {$line eq "@zv7t@"} break
        append out $line\n
    }
    puts -nonewline [dict get $s log] $out
    set log [file rootname [dict get $s deck]].log
    if {[eof $ch]} { error "ngspice stopped on [dict get $s deck] (see $log)" }
    foreach line [split $out \n] {
        if {[regexp {^Error} $line] && ![string match "Error: measure *" $line]} { error "ngspice: $line (see $log)" }
        if {[string match "*aborted*" $line] || [string match "*Timestep too small*" $line]} { error "ngspice: $line (see $log)" }
    }
    return $out
}
proc char::ff_close {s} {
    catch { puts [dict get $s chan] quit; flush [dict get $s chan] }
    catch { close [dict get $s chan] }
    close [dict get $s log]
}
# node voltages at the last point of ngspice's ascii rawfile PATH: a list {node value ...} of the
# nodes inside instance c and its output (not the model-internal ones, named with #)
proc char::ff_raw_last {path} {
    set lines [split [slurp $path] \n]
    set i [lsearch -exact $lines "Variables:"]
    set j [lsearch -exact $lines "Values:"]
    set names [lmap l [lrange $lines [expr {$i + 1}] [expr {$j - 1}]] {lindex $l 1}]
    set toks [join [lrange $lines [expr {$j + 1}] end]]
    set n [llength $names]
    set vals [lrange $toks end-[expr {$n - 1}] end]
    set st {}
    foreach nm $names v $vals {
        if {![regexp {^v\((xc\.[^#]*|oc)\)$} $nm -> node]} continue
        lappend st $node $v
    }
    return $st
}
# run WAVES with LOAD in the plain process P from its op to TP (ns): node voltages at TP (the
# checkpoint) and the values of the measurement lines MEAS
proc char::ff_checkpoint {p ins waves load tp meas} {
    variable TSTEP; variable DYN_TMAX
    set raw [file join [file dirname [dict get $p deck]] ff_checkpoint.raw]
    file delete $raw
    # output kept from just before TP on (or from the earliest measurement): the steps are the same
    set t0 $tp
    foreach {- from} [regexp -all -inline {from=([0-9.eE+-]+)n} $meas] { set t0 [expr {min($t0, $from)}] }
    set out [ff_cmd $p "[ff_alter $ins $waves $load][format "tran %gn %.12gn %.12gn %gn" $TSTEP $tp [expr {$t0 - $TSTEP}] $DYN_TMAX]\n$meas\nset filetype=ascii\nwrite $raw\ndestroy all"]
    return [list [ff_raw_last $raw] [spice_values $out]]
}
# give process F's `.ic` (parameters zvic0...) the checkpoint ST, then `reset` (which undoes every
# `alter` and option)
proc char::ff_force {f st} {
    if {[dict keys $st] ne [dict get $f nodes]} { error "checkpoint nodes differ from [dict get $f deck]'s" }
    set c ""
    set k 0
    foreach {node v} $st { append c "alterparam zvic$k=$v\n"; incr k }
    ff_cmd $f "${c}reset\n$::char::SPICE_OPTIONS"
}
# one trial in process F: WAVES (cut at the checkpoint) with LOAD for TSTOP ns, MEAS lines;
# returns the values, with v0 (the output at the start, the checkpoint's)
proc char::ff_trial {f ins waves load tstop meas} {
    variable TSTEP; variable DYN_TMAX
    set out [ff_cmd $f "[ff_alter $ins $waves $load][format "tran %gn %.12gn 0 %gn" $TSTEP $tstop $DYN_TMAX]\n$meas\nmeas tran zv0 find v(oc) at=0\ndestroy all"]
    return [spice_values $out]
}
# process F: the deck of process P with every node of checkpoint ST held at the trial's op
proc char::ff_open_forced {pdeck st} {
    set d [string map {".end\n" ""} [slurp $pdeck]]
    set k 0
    foreach {node v} $st { append d ".param zvic$k=0\n.ic v($node)={zvic$k}\n"; incr k }
    set deck [file rootname $pdeck]_trials.spice
    spit $deck "$d.end\n"
    set f [ff_open $deck]
    dict set f nodes [dict keys $st]
    return $f
}

proc char::characterize_flop {ci cn out rdir s} {
    variable FF_T0; variable FF_TD; variable FF_TW
    variable CAP_POINT; variable SLEW_LO; variable SLEW_HI; variable DELAY_TH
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
    # --- 1. leakage per (data, Q) with the clock low: each state clocked in, then the data set,
    # the mean supply current over the last quarter of FF_LEAK_T (the op of a latch has more than
    # one solution; the transient keeps the one it was brought to)
    lassign [ff_leakage $ci $cn $rdir] leak qret
    set mean [expr {[tcl::mathop::+ {*}[dict values $leak]] / double([dict size $leak])}]
    # --- 2. the checkpoints, in the plain process: CLK->Q at FF_T0 (the data pins' charge over
    # the data edge before it, at the load of CAP_POINT), then the constraints' histories
    set pdeck [file join $rdir char_ff.spice]
    spit $pdeck "[ff_deck_head $ci $cn {checkpoints and whole trials}][ff_instance $ci c [dict create {*}[concat {*}[lmap p $ins {list $p {0 0}}]]] [lindex $loads 0] $vdd].end\n"
    set p [ff_open $pdeck]
    set cap [lindex $loads [lindex $CAP_POINT 1]]
    set ck [dict create]; set qd [dict create]
    foreach e {r f} old [list $v0 $v1] new [list $v1 $v0] {
        set meas [join [lmap d $data {format "meas tran qd_%s integ i(vic_%s) from=%.6gn to=%.6gn" [string tolower $d] $d [expr {$FF_TD - 0.5}] [expr {$FF_TD + 0.5}]}] \n]
        lassign [ff_checkpoint $p $ins [ff_edge_waves $ci $old $new [lindex $slews 0] $vdd] $cap $FF_T0 $meas] st vals
        dict set ck c$e $st
        foreach d $data { dict set qd $e$d [need $vals qd_[string tolower $d] [dict get $p deck]] }
    }
    set cons [ff_searches $ci $cn $v0 $v1]
    foreach {key h} [dict get $cons classes] {
        lassign $h waves tp
        dict set ck $key [lindex [ff_checkpoint $p $ins $waves $cap $tp ""] 0]
    }
    # --- 3. CLK -> Q in the trial process: per edge one checkpoint, a transient per slew and load
    set f [ff_open_forced $pdeck [dict get $ck cr]]
    set res [dict create]
    foreach e {r f} old [list $v0 $v1] new [list $v1 $v0] {
        ff_force $f [dict get $ck c$e]
        set oe [expr {$e eq "r" ? "rise" : "fall"}]
        set want [expr {$e eq "r" ? $vdd : 0.0}]
        foreach sl $slews i [lsearch -all $slews *] {
            foreach load $loads j [lsearch -all $loads *] {
                set w [dict map {pin pts} [ff_edge_waves $ci $old $new $sl $vdd] {ff_cut $pts $FF_T0}]
                set meas "meas tran zdl trig v(ic_[string tolower $clk]) val=$vm rise=1 targ v(oc) val=$vm $oe=1\n"
                if {$oe eq "rise"} {
                    append meas "meas tran ztr trig v(oc) val=$vl rise=1 targ v(oc) val=$vh rise=1\n"
                } else {
                    append meas "meas tran ztr trig v(oc) val=$vh fall=1 targ v(oc) val=$vl fall=1\n"
                }
                append meas [format "meas tran zq integ i(vdc) from=0 to=%.6gn\nmeas tran zv find v(oc) at=%.6gn\nmeas tran zqc integ i(vic_%s) from=0 to=%.6gn" $FF_TW [expr {$FF_TW - 0.001}] [string tolower $clk] $FF_TW]
                set vals [ff_trial $f $ins $w $load $FF_TW $meas]
                set deck [dict get $f deck]
                if {abs([need $vals zv0 $deck] - ($e eq "r" ? 0.0 : $vdd)) > $::char::FF_LEVEL*$vdd} { error "cell $cell CLK->$oq: the checkpoint does not hold $oq at [expr {$e eq "r" ? 0 : 1}] (see [file rootname $deck].log)" }
                set vend [need $vals zv $deck]
                if {abs($vend - $want) > $::char::SETTLE*$vdd} { error "cell $cell CLK->$oq slew $sl load $load: output not settled within the $FF_TW ns window ([format %.3f $vend] V)" }
                set dl [expr {[need $vals zdl $deck] * 1e9}]
                set tr [expr {[need $vals ztr $deck] * 1e9}]
                set E [expr {-[need $vals zq $deck]*$vdd*1e12 - $mean*1e-9*$FF_TW*1e-9*1e12 - 0.5*$load*$vdd*$vdd}]
                dict set res $i$e$j [list $dl $tr $E [need $vals zqc $deck]]
            }
        }
    }
    # --- 4. setup, hold, pulse widths
    set cons [ff_constraints $ci $cn $p $f $ck $cons]
    ff_close $f
    ff_close $p
    # --- Liberty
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
    foreach p [lsort $ins] {
        set extra {}
        if {$p eq $clk} {
            set qr [lindex [dict get $res [lindex $CAP_POINT 0]r[lindex $CAP_POINT 1]] 3]
            lappend extra {clock : "true";} "min_pulse_width_high : [num [dict get $cons mpwh]];" "min_pulse_width_low : [num [dict get $cons mpwl]];"
            set pin [input_pin $ci $p $qr $qr $vdd $extra]
        } elseif {$p in $data} {
            # the data pin's charge over its rise (the r edges' history) and its fall (the f ones')
            set pin [input_pin $ci $p [dict get $qd r$p] [dict get $qd f$p] $vdd]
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
            lassign [dict get $res ${i}r$j] dl tr E
            lappend row_cr $dl; lappend row_rt $tr; lappend row_pr $E
            lassign [dict get $res ${i}f$j] dl tr E
            lappend row_cf $dl; lappend row_ft $tr; lappend row_pf $E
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

# the waves (dict pin -> points) of a constraint trial: KIND setup/hold/mpwh/mpwl, the value
# clocked in rising (E rise: vector V0 to V1) or falling, clock slew CS, data slew DS, time X
proc char::ff_cons_waves {ci vdd kind e cs ds x v0 v1} {
    variable FF_CT; variable SLEW_LO; variable SLEW_HI
    set T $FF_CT
    set ins [dict get $ci ins]; set clk [dict get $ci clock]
    set new [expr {$e eq "rise" ? $v1 : $v0}]; set old [expr {$e eq "rise" ? $v0 : $v1}]
    set cr [expr {$cs / ($SLEW_HI - $SLEW_LO)}]; set dr [expr {$ds / ($SLEW_HI - $SLEW_LO)}]
    # clock: an initializing edge (old clocked in), the measured edge at T (50 % point)
    set cw "0 0 0.3n 0 0.32n $vdd 1.5n $vdd 1.52n 0 [format %.6gn [expr {$T - $cr/2}]] 0 [format %.6gn [expr {$T + $cr/2}]] $vdd"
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
        if {$p eq $clk} { dict set w $p [ff_points $cw]; continue }
        dict set w $p [ff_points [ff_pwl [lmap pt $dpts {list [lindex $pt 0] [lindex [ff_vec $ci 0 [lindex $pt 1]] $k]}] [expr {$p in [dict get $ci data] ? $dr : 0.02}] $vdd]]
    }
    return $w
}

# the searches of setup, hold (3 x 3 each: clock slew x data slew, the data rising and falling)
# and the minimum clock pulse widths, and the histories they restart from: dict searches {id
# {kind e cs ds lo hi class tp} ...} classes {class {waves tp} ...} v0 V0 v1 V1. A history is what
# the trials of a class share: the initializing pulse, for hold the data edge after it; its
# checkpoint TP is the first edge any trial of the class moves (at the end of its range), or the
# measured clock edge
proc char::ff_searches {ci cn v0 v1} {
    variable FF_CPTS; variable FF_SETUP; variable FF_HOLD; variable FF_MPW; variable FF_CT; variable CAP_POINT
    variable SLEW_LO; variable SLEW_HI
    set vdd [dict get $cn vdd]; set slews [slews]
    set mids [lindex $slews [lindex $CAP_POINT 0]]
    set T $FF_CT
    set srch [dict create]
    foreach kind {setup hold} range [list $FF_SETUP $FF_HOLD] {
        lassign $range lo hi
        foreach e {rise fall} {
            # data slew outer: a hold class is one data slew (its data edge is in the history)
            foreach di $FF_CPTS { foreach ci_ $FF_CPTS {
                set cr [expr {[lindex $slews $ci_] / ($SLEW_HI - $SLEW_LO)}]; set dr [expr {[lindex $slews $di] / ($SLEW_HI - $SLEW_LO)}]
                if {$kind eq "setup"} {
                    set cl s[string index $e 0]; set tp [expr {min($T - $cr/2, $T - $hi - $dr/2)}]
                } else {
                    set cl h[string index $e 0]$di; set tp [expr {min($T - $cr/2, $T + $lo - $dr/2)}]
                }
                dict set srch [string index $kind 0][string index $e 0]$ci_$di [list $kind $e [lindex $slews $ci_] [lindex $slews $di] $lo $hi $cl $tp]
            } }
        }
    }
    # pulse widths at the fastest clock slew (a pulse narrower than its edges has no full swing)
    lassign $FF_MPW lo hi
    set cr [expr {[lindex $slews 0] / ($SLEW_HI - $SLEW_LO)}]
    dict set srch mh [list mpwh rise [lindex $slews 0] $mids $lo $hi mh [expr {$T - $cr/2}]]
    dict set srch ml [list mpwl rise [lindex $slews 0] $mids $lo $hi ml [expr {$T - $hi - $cr/2}]]
    # each class's checkpoint: the earliest of its searches' (times as the PWL text has them)
    set classes [dict create]
    dict for {id sr} $srch {
        lassign $sr kind e cs ds lo hi cl tp
        set tp [format %.6g $tp]
        if {![dict exists $classes $cl] || $tp < [lindex [dict get $classes $cl] 1]} {
            dict set classes $cl [list [ff_cons_waves $ci $vdd $kind $e $cs $ds $hi $v0 $v1] $tp]
        }
    }
    return [dict create searches $srch classes $classes v0 $v0 v1 $v1]
}

# the smallest grid index k in 1..N whose trial passes while the trial at k-1 fails (index 0, the
# range's failing end, counts as failing untried: the bisection never tried it either). TRY k
# returns {pass delay}; REF the delay at N for a push-out search, else ""; GUESS {index step}
# (a first index, and the first step away from it) or ""; SLOPEV names the family's slope of
# ln(delay/REF - 1) per index (learned here). Returns {k trials}, trials a dict index -> TRY's answer
proc char::ff_search {try N ref guess slopev} {
    variable FF_PUSH; variable FF_EXCESS; variable FF_GUIDED; variable FF_FINE
    upvar $slopev slope
    set ystar [expr {log($FF_PUSH - 1)}]
    set kf 0; set kp $N; set pts {}; set guided 0; set last ""; set seen [dict create]
    lassign $guess kg step
    while {$kp - $kf > 1} {
        set k ""
        if {$ref ne "" && $guided < $FF_GUIDED && [llength $pts] && $kp - $kf > $FF_FINE} {
            # between the nearest trials on either side of the target, else through the two
            # nearest (or one and the family's slope); a prediction outside (kf, kp] is no guide
            set lo_ [lsort -real -index 1 [lmap pt $pts {if {[lindex $pt 1] >= $ystar} { set pt } else continue}]]
            set hi_ [lsort -real -decreasing -index 1 [lmap pt $pts {if {[lindex $pt 1] < $ystar} { set pt } else continue}]]
            if {[llength $lo_] && [llength $hi_]} {
                set two [list [lindex $lo_ 0] [lindex $hi_ 0]]
            } else {
                set two [lrange [lsort -real -index 2 [lmap pt $pts {list {*}$pt [expr {abs([lindex $pt 1] - $ystar)}]}]] 0 1]
            }
            lassign [lindex $two 0] k1 y1
            set b $slope
            if {[llength $two] > 1} {
                lassign [lindex $two 1] k2 y2
                if {$k2 != $k1 && ($y2 - $y1) / double($k2 - $k1) < 0} { set b [expr {($y2 - $y1) / double($k2 - $k1)}] }
            }
            if {$b ne ""} {
                set ke [expr {$k1 + ($ystar - $y1) / $b}]
                if {$ke > $kf && $ke <= $kp} {
                    set k [expr {min($kp - 1, int(ceil($ke - 1e-9)))}]
                    incr guided
                }
            }
        }
        if {$k eq "" && $last eq "" && $kg ne ""} { set k $kg }
        if {$k eq "" && $last ne "" && $kg ne "" && !$guided} {
            # steps from the first trial toward the side not yet tried, while they stay inside
            set k [expr {[lindex $last 1] ? $kp - $step : $kf + $step}]
            set step [expr {2 * $step}]
            if {$k <= $kf || $k >= $kp} { set k "" }
        }
        if {$k eq ""} { set k [expr {($kf + $kp) / 2}] }
        set k [expr {max($kf + 1, min($kp - 1, $k))}]
        lassign [set r [{*}$try $k]] ok dl
        dict set seen $k $r
        set last [list $k $ok]
        if {$ok} { set kp $k } else { set kf $k }
        if {$ref ne "" && $dl ne "" && $dl > $ref * (1 + $FF_EXCESS)} { lappend pts [list $k [expr {log($dl / $ref - 1)}]] }
    }
    # the family's slope: the two trials nearest the target
    if {[llength $pts] > 1} {
        set near [lsort -real -index 2 [lmap pt $pts {list {*}$pt [expr {abs([lindex $pt 1] - $ystar)}]}]]
        lassign [lindex $near 0] k1 y1; lassign [lindex $near 1] k2 y2
        if {$k2 != $k1 && ($y2 - $y1) / double($k2 - $k1) < 0} { set slope [expr {($y2 - $y1) / double($k2 - $k1)}] }
    }
    return [list $kp $seen]
}

# a prediction of table entry CI DI (slew indices) from the finished entries of TAB (dict
# "$ci$di" -> value): {value sure}, sure when the table's row and column differences give it
# (the entries are close to a sum of a clock-slew and a data-slew term), else the entry of a
# neighbour whose slews differ by at most NEAR ns (FF_NEAR), else the mean of the table, else ""
proc char::ff_guess {tab ci di {near ""}} {
    variable FF_CPTS; variable FF_NEAR
    if {$near eq ""} { set near $FF_NEAR }
    set c0 [lindex $FF_CPTS 0]
    if {$ci ne $c0 && $di ne $c0 && [dict exists $tab $ci$c0] && [dict exists $tab $c0$di] && [dict exists $tab $c0$c0]} {
        return [list [expr {[dict get $tab $ci$c0] + [dict get $tab $c0$di] - [dict get $tab $c0$c0]}] 1]
    }
    set slews [slews]; set far 0
    foreach {c d} [list [lindex $FF_CPTS [expr {[lsearch $FF_CPTS $ci] - 1}]] $di $ci [lindex $FF_CPTS [expr {[lsearch $FF_CPTS $di] - 1}]]] {
        if {$c eq "" || $d eq "" || ![dict exists $tab $c$d]} continue
        if {abs([lindex $slews $c] - [lindex $slews $ci]) + abs([lindex $slews $d] - [lindex $slews $di]) <= $near} { return [list [dict get $tab $c$d] 0] }
        set far 1
    }
    if {!$far && [dict size $tab]} { return [list [expr {[tcl::mathop::+ {*}[dict values $tab]] / [dict size $tab]}] 0] }
    return ""
}

# one constraint trial of search SR at time X: {pass delay}, a delay that did not happen is "".
# F is the trial process forced to the search's class, or with the checkpoint at 0 the plain
# process, which runs the trial whole from its op, as the bisection did
proc char::ff_cons_try {ci cn f sr ref x} {
    variable FF_CT; variable FF_PUSH; variable FF_LEVEL; variable DELAY_TH; variable CAP_POINT
    lassign $sr kind e cs ds lo hi cl tp v0 v1
    set vdd [dict get $cn vdd]; set clk [dict get $ci clock]; set ins [dict get $ci ins]
    set qv [expr {$e eq "rise" ? 1 : 0}]
    set w [dict map {pin pts} [ff_cons_waves $ci $vdd $kind $e $cs $ds $x $v0 $v1] {ff_cut $pts $tp}]
    # the measured clock edge: the clock's rises from the checkpoint up to it
    set n 0
    set c [dict get $w $clk]
    foreach a [lrange $c 0 end-1] b [lrange $c 1 end] {
        if {[lindex $b 1] > [lindex $a 1] && [lindex $a 0] < $FF_CT - $tp} { incr n }
    }
    set vm [expr {$DELAY_TH*$vdd}]
    set meas "meas tran zdl trig v(ic_[string tolower $clk]) val=$vm rise=$n targ v(oc) val=$vm [expr {$qv ? "rise" : "fall"}]=1\n[format "meas tran zv find v(oc) at=%.12gn" [expr {$FF_CT + 2.0 - $tp}]]"
    set load [lindex [loads [dict get $ci cell]] [lindex $CAP_POINT 1]]
    set vals [ff_trial $f $ins $w $load [expr {$FF_CT + 2.01 - $tp}] $meas]
    set deck [dict get $f deck]
    if {$tp > 0 && abs([need $vals zv0 $deck] - ($qv ? 0.0 : $vdd)) > $FF_LEVEL*$vdd} { error "cell [dict get $ci cell]: the checkpoint of $kind $e does not hold the output (see [file rootname $deck].log)" }
    set v [need $vals zv $deck]
    set dl [expr {[dict exists $vals zdl] ? [dict get $vals zdl] : ""}]
    set ok [expr {abs($v - $qv*$vdd) < $FF_LEVEL*$vdd}]
    if {$ref ne ""} { set ok [expr {$ok && $dl ne "" && $dl <= $FF_PUSH * $ref}] }
    return [list $ok $dl]
}

# setup and hold (3 x 3: clock slew x data slew, the data rising and falling) and the minimum
# clock pulse widths in process F, class by class from the checkpoints CK, the searches CONS of
# ff_searches. Returns dict {setup {rise rows fall rows} hold {...} mpwh W mpwl W}
proc char::ff_constraints {ci cn p f ck cons} {
    variable FF_CPTS; variable FF_STEPS
    set N [expr {1 << $FF_STEPS}]
    set slope [dict create]
    # finished entries per family: setup x, hold setup + hold (the window)
    set tabs [dict create sr {} sf {} hr {} hf {}]
    dict for {cl h} [dict get $cons classes] {
        ff_force $f [dict get $ck $cl]
        dict for {id sr} [dict get $cons searches] {
            lassign $sr kind e cs ds lo hi c tp
            if {$c ne $cl} continue
            set sr [list {*}[lrange $sr 0 5] $cl [lindex $h 1] [dict get $cons v0] [dict get $cons v1]]
            set g [expr {($hi - $lo) / double($N)}]
            set fam [string range $id 0 1]
            if {![dict exists $slope $fam]} { dict set slope $fam "" }
            set b [dict get $slope $fam]
            set ref ""; set guess ""; set sure 0
            if {$kind in {setup hold}} {
                # the reference delay at hi, which must pass
                lassign [ff_cons_try $ci $cn $f $sr "" $hi] ok ref
                if {!$ok} { error "cell [dict get $ci cell]: $kind search $id fails even at $hi ns (see [file rootname [dict get $f deck]].log)" }
                if {$ref eq ""} { error "cell [dict get $ci cell]: $kind search $id: no delay at $hi ns (see [file rootname [dict get $f deck]].log)" }
                # the first trial where the finished entries put it: a setup table from its own
                # entries; a hold table from the setup of the same data edge (the data falling
                # or rising near the clock: setup + hold, the window, varies little) and the
                # windows found so far
                lassign [split [string range $id 2 end] ""] ci_ di
                if {$kind eq "setup"} {
                    set pg [ff_guess [dict get $tabs $fam] $ci_ $di]
                } else {
                    set sfam s[expr {$e eq "rise" ? "f" : "r"}]
                    set pg [ff_guess [dict get $tabs $fam] $ci_ $di 1e9]
                    # the window varies little: any finished one makes the point sure
                    if {$pg eq ""} { set pg {0.0 0} } else { lset pg 1 1 }
                    lset pg 0 [expr {[lindex $pg 0] - [dict get $tabs $sfam $ci_$di]}]
                }
                if {$pg ne ""} {
                    lassign $pg x sure
                    set guess [list [expr {round(($x - $lo) / $g)}] [expr {$sure ? $::char::FF_STEP_SURE : $::char::FF_STEP}]]
                }
            }
            set try [list apply {{ci cn f sr ref lo g k} {
                char::ff_cons_try $ci $cn $f $sr $ref [expr {$lo + $k * $g}]
            }} $ci $cn $f $sr]
            lassign [ff_search [list {*}$try $ref $lo $g] $N $ref $guess b] k seen
            # an answer near a verdict's other side (FF_TIE): its pair judged again by whole
            # trials in the plain process and walked from there; always for the pulse widths,
            # whose metastable bound no delay places. Near: the push-out bound crossed (between
            # the pair's delays) within FF_TIE grid points of one of them, or the passing end
            # within FF_TIE_R of the bound when its neighbour did not switch
            set near [expr {$ref eq ""}]
            if {!$near} {
                set rp [expr {[dict exists $seen $k] ? [lindex [dict get $seen $k] 1] / $ref : 1.0}]
                set f1 [expr {[dict exists $seen [expr {$k - 1}]] ? [lindex [dict get $seen [expr {$k - 1}]] 1] : ""}]
                if {$f1 ne "" && $f1 / $ref > $rp} {
                    set t [expr {($f1 / $ref - $::char::FF_PUSH) / ($f1 / $ref - $rp)}]
                    set near [expr {min($t, 1 - $t) < $::char::FF_TIE}]
                } elseif {$f1 ne ""} {
                    set near 1
                } elseif {$k > 1} {
                    set near [expr {($::char::FF_PUSH - $rp) / $::char::FF_PUSH < $::char::FF_TIE_R}]
                }
            }
            if {$near} {
                set sp [lreplace $sr 7 7 0.0]
                set pref ""
                if {$ref ne ""} {
                    set pref [lindex [ff_cons_try $ci $cn $p $sp "" $hi] 1]
                    if {$pref eq ""} { error "cell [dict get $ci cell]: $kind search $id: no delay at $hi ns in a whole trial (see [file rootname [dict get $p deck]].log)" }
                }
                set ptry [list apply {{ci cn p sp pref lo g k} {
                    lindex [char::ff_cons_try $ci $cn $p $sp $pref [expr {$lo + $k * $g}]] 0
                }} $ci $cn $p $sp $pref $lo $g]
                while {$k < $N && ![{*}$ptry $k]} { incr k }
                while {$k > 1 && [{*}$ptry [expr {$k - 1}]]} { incr k -1 }
            }
            dict set slope $fam $b
            # a pulse width search with no passing trial: its end must pass, as the reference does
            if {$k == $N && $ref eq "" && ![lindex [ff_cons_try $ci $cn $f $sr "" $hi] 0]} {
                error "cell [dict get $ci cell]: $kind search $id fails even at $hi ns (see [file rootname [dict get $f deck]].log)"
            }
            set x [expr {$lo + $k * $g}]
            if {$kind eq "setup"} { dict set tabs $fam [string range $id 2 end] $x }
            if {$kind eq "hold"} { dict set tabs $fam [string range $id 2 end] [expr {$x + [dict get $tabs s[expr {$e eq "rise" ? "f" : "r"}] [string range $id 2 end]]}] }
            dict set res $id $x
        }
    }
    # rows by clock slew (index_1), columns by data slew
    set out [dict create mpwh [dict get $res mh] mpwl [dict get $res ml]]
    foreach kind {setup hold} { foreach e {rise fall} {
        set rows {}
        foreach ci_ $FF_CPTS {
            set row {}
            foreach di $FF_CPTS { lappend row [dict get $res [string index $kind 0][string index $e 0]$ci_$di] }
            lappend rows $row
        }
        dict set out $kind $e $rows
    } }
    return $out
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
