# Retention check of `zvqa check` (sourced by kit/zvqa.tcl): a flip-flop with a retention latch on the
# true supply keeps its state across a sleep of its virtual rail.
# Applies to an edge-triggered cell (kit/extsim.tcl) with a port of the template's true supply
# (KAPWR) and retention controls: the inputs the model names in lines "// zvqa: save PIN" and
# "// zvqa: restore PIN", else inputs named SAVE and RESTORE.
# The bench (R+C-extracted cell, tt, 1.80 V, -40 / 27 / 125 C, one ngspice process): the kit's
# header zv7t__hdr_1 (cells/hdr_1, R+C-extracted too) feeds the cell's VPWR from KAPWR; the nwell
# (VPB) is on KAPWR as in a switched row. Two instances, one saving 0 and one saving 1, each with
# its own header:
#   the value clocked in (every data input at it), the data inverted, SAVE pulsed (clock low);
#   SLEEP high, and a stated discharge (RET_RDIS from VPWR to ground while SLEEP is high: an
#   active discharge as real switched domains have) takes the rail below 0.1 V; held RET_HOLD;
#   SLEEP low, RESTORE pulsed with the data still inverted; Q must show the saved value before
#   the first clock edge, and after an edge with the saved value back on the data.
# Measured: the virtual rail's minimum in sleep, the state nodes' margins at the end of the sleep
# (the gate nodes whose level differs between the two saved values: each must sit within
# RET_MARGIN x VDD of a rail) and the current out of the cell's KAPWR during the last half of the sleep.
set ::RET [dict create temps {-40 27 125} vdd 1.80 hold [spec::num retention.sleep_time] rdis 10k vlow [spec::num retention.rail_max] \
    margin [spec::num retention.node_margin] qlevel [spec::num retention.q_level] \
    header hdr_1 sleep_pin SLEEP]

# {save restore} of a cell, "" if it is no retention cell
proc retention_pins {c ins ports} {
    if {$::zv7t::KAPWR ni $ports} { return "" }
    set save ""; set restore ""
    if {[file exists [dict get $c v]]} {
        set t [slurp [dict get $c v]]
        regexp -line {//\s*zvqa:\s*save\s+(\S+)} $t -> save
        regexp -line {//\s*zvqa:\s*restore\s+(\S+)} $t -> restore
    }
    if {$save eq "" && "SAVE" in $ins} { set save SAVE }
    if {$restore eq "" && "RESTORE" in $ins} { set restore RESTORE }
    if {$save eq "" || $restore eq "" || $save ni $ins || $restore ni $ins} { return "" }
    return [list $save $restore]
}

proc check_retention {c bdir schnet} {
    set name [dict get $c name]
    lassign [pininfo $schnet $name] ins outs ports
    set rp [retention_pins $c $ins $ports]
    if {$rp eq ""} { report NA $name retention "not a retention cell (no $::zv7t::KAPWR port with save and restore inputs)"; return }
    lassign $rp save restore
    set clk [model_clock $c $ins]
    if {$clk eq "" || ![model_edge_triggered $c $bdir $ins $outs $clk]} {
        report FAIL $name retention "retention controls $save/$restore but no edge-triggered clock in the model"
        return
    }
    dict with ::RET {}
    set data [lsearch -all -inline -not -regexp $ins "^($clk|$save|$restore)\$"]
    # the model's value after the restore and after the next edge, for each saved value
    set expect [dict create]
    foreach v {0 1} {
        set st {}
        foreach {ck dv sv rv} [list 0 $v 0 0  1 $v 0 0  0 [expr {!$v}] 0 0  0 [expr {!$v}] 1 0  0 [expr {!$v}] 0 0 \
                                   0 [expr {!$v}] 0 1  0 [expr {!$v}] 0 0  0 $v 0 0  1 $v 0 0] {
            lappend st [lmap p $ins {expr {$p eq $clk ? $ck : ($p eq $save ? $sv : ($p eq $restore ? $rv : $dv))}}]
        }
        set r [model_run $c $bdir $ins $outs $st tbret]
        dict set expect $v [list [lindex $r 6] [lindex $r 8]]
    }
    # the kit's header, extracted as the kit extracts cells
    set hdir [file join $::ZV_ROOT cells $header]
    if {[catch {
        set hc [cell_inputs $hdir]
        set hb [file join $bdir header]
        file mkdir $hb
        magic_run $hc $hb
        canon_spice [file join $hb [dict get $hc name].rc.spice]
    } e]} { report FAIL $name retention "the kit's header $hdir could not be extracted: $e"; return }
    set hnet [file join $hb [dict get $hc name].rc.spice]
    set rcnet [file join $bdir $name.rc.spice]
    regexp -line "^\\.subckt $name (.*)$" [slurp $rcnet] -> fports
    regexp -line "^\\.subckt [dict get $hc name] (.*)$" [slurp $hnet] -> hports
    set sup [supply_levels $c]
    # timeline (ns)
    set t_wake [expr {8.0 + 50.0 + $hold}]
    set s1 [expr {$t_wake + 25}]; set s2 [expr {$t_wake + 32}]
    set d "* zvqa retention $name: save, sleep $hold ns, restore (header [dict get $hc name])\n"
    append d ".lib [spice_models [list $rcnet $hnet]] tt\n.include $rcnet\n.include $hnet\n"
    append d "VCLK clk 0 PWL(0 0 1n 0 1.05n $vdd 3n $vdd 3.05n 0 [expr {$t_wake+28}]n 0 [expr {$t_wake+28.05}]n $vdd [expr {$t_wake+30}]n $vdd [expr {$t_wake+30.05}]n 0)\n"
    append d "VSAVE sv 0 [ret_pulse 5 7 $vdd]\nVREST rs 0 [ret_pulse [expr {$t_wake+20}] [expr {$t_wake+22}] $vdd]\n"
    append d "VSLEEP slp 0 PWL(0 0 8n 0 8.05n $vdd ${t_wake}n $vdd [expr {$t_wake+0.05}]n 0)\n"
    append d ".model ret_sw sw vt=[expr {$vdd/2}] vh=0.1 ron=$rdis roff=1e15\n"
    set nodes [ret_nodes $rcnet $name $fports]
    foreach v {0 1} {
        append d "VK$v k$v 0 $vdd\nVKH$v kh$v 0 $vdd\n"
        # data: v, inverted at 4 ns, back to v after the restore
        append d [format "VD%d d%d 0 PWL(0 %s 4n %s 4.05n %s %.3fn %s %.3fn %s)\n" $v $v [expr {$v*$vdd}] [expr {$v*$vdd}] [expr {(1-$v)*$vdd}] [expr {$t_wake+26}] [expr {(1-$v)*$vdd}] [expr {$t_wake+26.05}] [expr {$v*$vdd}]]
        set conn {}
        foreach p $fports {
            if {$p eq $clk} { lappend conn clk } elseif {$p eq $save} { lappend conn sv } elseif {$p eq $restore} { lappend conn rs } \
            elseif {$p in $data} { lappend conn d$v } elseif {$p eq "VPWR"} { lappend conn vv$v } \
            elseif {[dict exists $sup $p]} { lappend conn [expr {[dict get $sup $p] eq "vdd" ? "k$v" : 0}] } \
            else { lappend conn ${p}_$v }
        }
        append d "XF$v [join $conn { }] $name\n"
        foreach p $outs { append d "C${p}_$v ${p}_$v 0 5f\n" }
        set hconn [lmap p $hports {expr {$p eq $sleep_pin ? "slp" : ($p eq "VPWR" ? "vv$v" : ($p eq $::zv7t::KAPWR || $p eq "VPB" ? "kh$v" : 0))}}]
        append d "XH$v [join $hconn { }] [dict get $hc name]\n"
        append d "SDIS$v vv$v 0 slp 0 ret_sw\n"
    }
    append d ".control\n"
    set ta [expr {$t_wake - $hold/2.0}]
    foreach t $temps {
        set tt [string map {- m} $t]
        # gmin 1e-15 S: ngspice's 1e-12 S across every junction would be the sleep current
        append d "option temp=$t gmin=1e-15\ntran 0.1n ${s2}n 0 5n\n"
        foreach v {0 1} {
            foreach p $outs {
                append d "meas tran q1_${tt}_${v}_$p find v(${p}_$v) at=${s1}n\nmeas tran q2_${tt}_${v}_$p find v(${p}_$v) at=${s2}n\n"
            }
            append d "meas tran vmin_${tt}_$v min v(vv$v) from=[expr {8.0+50}]n to=${t_wake}n\n"
            append d "meas tran ik_${tt}_$v avg i(vk$v) from=${ta}n to=${t_wake}n\n"
            foreach n $nodes k [lsearch -all $nodes *] {
                append d "meas tran n${k}_${tt}_$v find v(xf$v.$n) at=[expr {$t_wake - 1}]n\n"
            }
        }
    }
    append d ".endc\n.end\n"
    lassign [dyn_run $bdir retention $d] out secs
    set errs {}; set parts {}
    foreach t $temps {
        set tt [string map {- m} $t]
        set worst ""; set wnode ""; set nstate 0; set ik {}
        foreach v {0 1} {
            lassign [dict get $expect $v] e1 e2
            foreach p $outs b1 $e1 b2 $e2 {
                foreach k {1 2} b [list $b1 $b2] when {"after the restore, before a clock edge" "after the next clock edge"} {
                    set q [dyn_val $out "q${k}_${tt}_${v}_$p"]
                    if {$q eq ""} { lappend errs "${t}C: no value of $p (see $bdir/retention.log)"; continue }
                    if {$b in {0 1} && abs($q - $b*$vdd) > $qlevel*$vdd} {
                        lappend errs [format "%sC saved %s: %s = %.3f V %s, the model says %s" $t $v $p $q $when $b]
                    }
                }
            }
            set vm [dyn_val $out "vmin_${tt}_$v"]
            if {$vm eq "" || $vm > $vlow*$vdd} { lappend errs "${t}C saved $v: the virtual rail stayed above [expr {$vlow*$vdd}] V in sleep ([expr {$vm eq "" ? "no value" : [format %.3f $vm]}])" }
            lappend ik [dyn_val $out "ik_${tt}_$v"]
        }
        foreach n $nodes k [lsearch -all $nodes *] {
            set a [dyn_val $out "n${k}_${tt}_0"]; set b [dyn_val $out "n${k}_${tt}_1"]
            if {$a eq "" || $b eq "" || abs($a - $b) < 0.5*$vdd} continue
            incr nstate
            foreach x [list $a $b] {
                set m [expr {min(abs($x), abs($vdd - $x))}]
                if {$worst eq "" || $m > $worst} { set worst $m; set wnode $n }
            }
        }
        if {!$nstate} { lappend errs "${t}C: no node holds the saved value at the end of the sleep" }
        if {$worst ne "" && $worst > $margin*$vdd} { lappend errs [format "%sC: state node %s %.3f V from its rail at the end of the sleep (limit %.3f)" $t $wnode $worst [expr {$margin*$vdd}]] }
        set vmins [lmap v {0 1} {dyn_val $out "vmin_${tt}_$v"}]
        lappend parts [format "%sC rail min %.3f V, %d state nodes within %.1f mV of a rail, I(KAPWR) in sleep %s / %s (saved 0/1)" $t \
            [tcl::mathfunc::max {*}[lmap x $vmins {expr {$x eq "" ? 0 : $x}}]] $nstate [expr {($worst eq "" ? 0 : $worst)*1000}] \
            [fmt_pA [expr {abs([lindex $ik 0])}]] [fmt_pA [expr {abs([lindex $ik 1])}]]]
    }
    if {[llength $errs]} {
        report FAIL $name retention "[join [lrange $errs 0 3] {; }]"
    } else {
        report PASS $name retention [format "saved 0 and 1 across a %s ns sleep of VPWR (header %s, discharge %s), restored by %s before a clock edge and kept after it: %s (%.1f s)" \
            $hold [dict get $hc name] $rdis $restore [join $parts {; }] $secs]
    }
}

# a 0 -> VDD -> 0 pulse of the bench, edges 50 ps
proc ret_pulse {on off vdd} { format "PWL(0 0 %.3fn 0 %.3fn %s %.3fn %s %.3fn 0)" $on [expr {$on+0.05}] $vdd $off $vdd [expr {$off+0.05}] }

# the internal gate nodes of the R+C netlist (not its ports), for the state-node search: a node
# that holds state drives a gate; a stack node between two devices (which an off device may
# leave anywhere between the rails) does not
proc ret_nodes {rcnet name ports} {
    set ns {}
    foreach l [split [slurp $rcnet] "\n"] {
        if {[regexp {^X\S*\s+\S+\s+(\S+)\s} $l -> g] && $g ni $ports} { lappend ns $g }
    }
    return [lsort -unique $ns]
}
