# extsim: the cell's R+C-extracted netlist in ngspice against its Verilog model in iverilog, on one
# sequence of input steps that both simulators run. One procedure for every cell:
#  - combinational cells: every input vector in turn (binary count);
#  - clocked cells (an input named CLK, or named by a line "// zvqa: clock PIN" in the model):
#    edge-triggered ones (the model keeps a clocked value through the low phase: flip-flops) get
#    every vector of the other inputs set up, clocked in on a rising edge and held while the data
#    change (edge_steps), cycle by cycle; level-clocked ones (domino gates) every data vector
#    evaluated after a precharge/low clock phase, then held with the data back at 0 (CLK still
#    high), and each minimal vector that changes the output raised during the high clock phase
#    (inputs rising during evaluate);
#  - cells with outputs and no inputs (ties): one step, 100 kOhm load to the opposite rail;
#  - cells with no outputs (tap, fill): a structural test of the extracted supplies.
# Floating outputs fail: before each sample every output is pulled towards the opposite of the
# model's value through 50 kOhm for 0.8 ns (the preset), then released. A driven output returns
# within the step; a floating one keeps the preset level. Levels are bounded on both sides.

set ::EXTSIM [dict create step 2.0 slew 0.05 pre_on 0.5 pre_off 1.3 sample 1.95 rpre 50k cload 5f \
    hi_min [spec::num extsim.high_min] hi_max [spec::num extsim.high_max] \
    lo_min [spec::num extsim.low_min] lo_max [spec::num extsim.low_max] rload 100k]
# a power switch's output left undriven (z) decays through rload: steps of this length (ns)
set ::EXTSIM_ZSTEP 20.0

# the clock input of a cell, "" if none
proc model_clock {c ins} {
    set v [dict get $c v]
    if {[file exists $v] && [regexp -line {//\s*zvqa:\s*clock\s+(\S+)} [slurp $v] -> clk]} {
        if {$clk ni $ins} { error "$v: the model names clock $clk, which is not an input pin of the schematic ([join $ins {, }])" }
        return $clk
    }
    if {"CLK" in $ins} { return CLK }
    return ""
}

# Run the Verilog model on STEPS (each a list of bits, one per input in INS order); returns one
# list of output values (0/1/x/z) per step, sampled at the end of the step.
# SUPPLIES (dict port -> 1|0): the model is compiled with USE_POWER_PINS and those ports driven
# at their levels (a power switch's model drives one of its supply ports: it is then in OUTS).
proc model_run {c bdir ins outs steps {tag tb} {supplies {}}} {
    set name [dict get $c name]
    set v [dict get $c v]
    if {![file exists $v]} { error "$v: Verilog model missing" }
    set tb "`timescale 1ns/1ps\nmodule $tag;\n"
    foreach p $ins { append tb "reg $p;\n" }
    foreach p $outs { append tb "wire $p;\n" }
    dict for {p lv} $supplies { append tb "wire $p = 1'b$lv;\n" }
    set conns [lmap p [concat $ins $outs [dict keys $supplies]] {format ".%s(%s)" $p $p}]
    append tb "$name dut([join $conns {, }]);\ninitial begin\n"
    set i 0
    set fmt [join [lmap p $outs {string cat %b}] " "]
    foreach st $steps {
        foreach p $ins b $st { append tb "  $p = 1'b$b;" }
        append tb " #1 \$display(\"step $i $fmt\"[join [lmap p $outs {format ", %s" $p}] {}]);\n"
        incr i
    }
    append tb "end\nendmodule\n"
    spit [file join $bdir $tag.v] $tb
    set defs [expr {[dict size $supplies] ? "-DUSE_POWER_PINS" : ""}]
    lassign [run iverilog -g2012 {*}$defs -o [file join $bdir $tag.vvp] [file join $bdir $tag.v] $v] rc out
    if {$rc} { error "$v: iverilog cannot compile the model with a test bench: [string range $out 0 400]" }
    lassign [run vvp -n [file join $bdir $tag.vvp]] rc out
    set res {}
    foreach line [split $out "\n"] {
        if {[regexp {^step (\d+) ?(.*)$} $line -> k bits]} { lappend res $bits }
    }
    if {[llength $res] != [llength $steps]} { error "$v: model printed [llength $res] of [llength $steps] steps" }
    return $res
}

# truth table of a combinational model: one output list per input vector (bit k of i = input k)
proc model_truth {c bdir ins outs} {
    set n [llength $ins]
    set steps {}
    for {set i 0} {$i < (1<<$n)} {incr i} { lappend steps [vec_bits $i $n] }
    return [model_run $c $bdir $ins $outs $steps]
}
proc vec_bits {i n} { set b {}; for {set k 0} {$k < $n} {incr k} { lappend b [expr {($i >> $k) & 1}] }; return $b }

# the steps of a clocked cell; returns {steps kinds} (kind of each step, for the report)
proc clocked_steps {c bdir ins outs clk} {
    set ci [lsearch $ins $clk]
    set data [lsearch -all -inline -not -exact $ins $clk]
    set m [llength $data]
    # put CLK and the data bits of vector v into input order
    proc ::mkstep {ins clk ck data dv} {
        set st {}
        foreach p $ins { lappend st [expr {$p eq $clk ? $ck : [lindex $dv [lsearch $data $p]]}] }
        return $st
    }
    set zero [lrepeat $m 0]
    set steps {}; set kinds {}
    for {set v 0} {$v < (1<<$m)} {incr v} {
        set dv [vec_bits $v $m]
        lappend steps [mkstep $ins $clk 0 $data $zero] [mkstep $ins $clk 1 $data $dv] [mkstep $ins $clk 1 $data $zero]
        lappend kinds "low clock" "vector with clock" "data back to 0, clock high"
    }
    # outputs of the evaluated vectors decide which vectors change the output
    set res [model_run $c $bdir $ins $outs $steps tbclk]
    set ev {}
    for {set v 0} {$v < (1<<$m)} {incr v} { lappend ev [lindex $res [expr {3*$v+1}]] }
    set base [lindex $ev 0]
    for {set v 1} {$v < (1<<$m)} {incr v} {
        if {[lindex $ev $v] eq $base} continue
        # minimal: clearing any one set bit gives the base output again
        set minimal 1
        for {set k 0} {$k < $m} {incr k} {
            if {($v >> $k) & 1 && [lindex $ev [expr {$v & ~(1<<$k)}]] ne $base} { set minimal 0; break }
        }
        if {!$minimal} continue
        lappend steps [mkstep $ins $clk 0 $data $zero] [mkstep $ins $clk 1 $data $zero] [mkstep $ins $clk 1 $data [vec_bits $v $m]]
        lappend kinds "low clock" "clock high, data 0" "data rising during clock high"
    }
    return [list $steps $kinds]
}

# Is the cell edge-triggered (a flip-flop) rather than level-clocked (a domino gate)? Asked of the
# model: with every other input low, a high clock phase sets the outputs from the data, and a flop
# keeps them through the next low phase while a domino gate precharges (all other inputs low,
# data at the vector that changed the outputs). Returns 1 for a flop.
proc model_edge_triggered {c bdir ins outs clk} {
    set data [lsearch -all -inline -not -exact $ins $clk]
    # each data input alone, then all of them (an AND-like gate moves only so)
    foreach ps [concat [lmap p $data {list $p}] [list $data]] {
        set st {}
        foreach ck {0 1 0} dv {1 1 0} {
            lappend st [lmap q $ins {expr {$q eq $clk ? $ck : ($q in $ps ? $dv : 0)}}]
        }
        lassign [model_run $c $bdir $ins $outs $st tbedge] r0 r1 r2
        # this data input moved the outputs on the clock; a flop still shows it with the clock low
        if {$r1 ne $r0 && [string match {*[01]*} $r1]} { return [expr {$r2 eq $r1}] }
    }
    return 0
}

# the steps of an edge-triggered cell: for every vector of the other inputs, the vector set up with
# the clock low, the rising edge, the data inverted while the clock is high, and the clock low
# again: the outputs follow the vector on the edge and hold through both later steps, cycle by
# cycle. HOLD: inputs kept low throughout (a retention cell's controls: the retention check
# drives them by their protocol)
proc edge_steps {ins clk {hold {}}} {
    set data [lmap p $ins {if {$p eq $clk || $p in $hold} continue; set p}]
    set m [llength $data]
    set steps {}; set kinds {}
    for {set v 0} {$v < (1<<$m)} {incr v} {
        set dv [vec_bits $v $m]
        set nv [lmap b $dv {expr {!$b}}]
        foreach ck {0 1 1 0} vv [list $dv $dv $nv $nv] k {"set up, clock low" "rising clock edge" "data inverted, clock high" "clock low"} {
            lappend steps [lmap q $ins {expr {$q eq $clk ? $ck : ($q in $hold ? 0 : [lindex $vv [lsearch $data $q]])}}]
            lappend kinds $k
        }
    }
    return [list $steps $kinds]
}

# physical-only cell (no outputs): structural test on the extracted layout
proc extsim_structural {c md m ndev} {
    set name [dict get $c name]
    set vp [dict get $md node VPWR]; set vg [dict get $md node VGND]
    set nw [dict get $md node NWELL]; set pw [dict get $md node PWELL]
    set errs {}
    if {$ndev} { lappend errs "$ndev devices extracted, expected none" }
    if {[lindex $vp 0] eq [lindex $vg 0]} { lappend errs "VPWR and VGND are one node" }
    # a cell with well or substrate taps must tie nwell to a power port and the substrate to a
    # ground port (a switched-row tap ties nwell to the true supply, not to the rail)
    set taps 0
    foreach t {psubdiff nsubdiff psubdiffcont nsubdiffcont} { if {[dict exists $m rects $t]} { set taps 1 } }
    if {$taps} {
        set sl [supply_levels $c]
        set pw_ports [dict keys [dict filter $sl value vdd]]; set gd_ports [dict keys [dict filter $sl value 0]]
        set nwn [lindex $nw 0]; set pwn [lindex $pw 0]
        if {$nwn ni $pw_ports} { lappend errs "nwell at (0.000,2.560) is node '$nwn', no power port ([join $pw_ports {, }])" }
        if {$pwn ni $gd_ports} { lappend errs "substrate at (0.005,0.750) is node '$pwn', no ground port ([join $gd_ports {, }])" }
        if {$nwn eq $pwn} { lappend errs "nwell and substrate are one node" }
        set what "no devices; nwell tied to $nwn, substrate tap on $pwn, rails apart"
    } else {
        set what "no devices, no taps; VPWR and VGND apart"
    }
    if {[llength $errs]} { report FAIL $name extsim [join $errs "; "] } else { report PASS $name extsim "structural: $what" }
}

# supply ports that the model drives (a power switch: `assign VPWR = ... KAPWR ...`)
proc model_supply_outputs {c} {
    set v [dict get $c v]
    if {![file exists $v]} { return {} }
    set sl [supply_levels $c]
    set r {}
    foreach {all p} [regexp -all -inline -line {^\s*assign\s+(\w+)\s*=} [slurp $v]] {
        if {[dict exists $sl $p] && $p ni $r} { lappend r $p }
    }
    return $r
}

proc check_extsim {c bdir schnet md m} {
    set name [dict get $c name]
    set rc_net [file join $bdir $name.rc.spice]
    lassign [pininfo $schnet $name] ins outs ports
    set lay [slurp [file join $bdir $name.lvs.spice]]
    set ndev [llength [regexp -all -inline -line {^X\S*} $lay]]
    # a power switch drives a supply port: that port is its output, checked under a load
    set swouts [model_supply_outputs $c]
    set supplies {}
    if {[llength $swouts]} {
        set outs [concat $outs $swouts]
        dict for {p lv} [supply_levels $c] { if {$p ni $swouts} { dict set supplies $p [expr {$lv eq "vdd" ? 1 : 0}] } }
    }
    if {[llength $outs] == 0} { extsim_structural $c $md $m $ndev; return }
    set clk [model_clock $c $ins]
    if {$clk ne "" && [model_edge_triggered $c $bdir $ins $outs $clk]} {
        set rp [retention_pins $c $ins $ports]
        lassign [edge_steps $ins $clk $rp] steps kinds
        set what "edge-triggered on $clk[expr {[llength $rp] ? " ([join $rp {, }] low: the retention check runs them)" : ""}]"
    } elseif {$clk ne ""} {
        lassign [clocked_steps $c $bdir $ins $outs $clk] steps kinds
        set what "clocked on $clk"
    } else {
        set n [llength $ins]
        set steps {}; set kinds {}
        for {set i 0} {$i < (1<<$n)} {incr i} { lappend steps [vec_bits $i $n]; lappend kinds vector }
        set what "combinational"
    }
    set expect [model_run $c $bdir $ins $outs $steps tb $supplies]
    set defined 0
    foreach e $expect { foreach b $e { if {$b in {0 1 z}} { incr defined } } }
    if {!$defined} { report FAIL $name extsim "the Verilog model gives no 0/1 output in any of [llength $steps] steps"; return }
    spiceinit $bdir
    if {![regexp -line "^\\.subckt $name (.*)$" [slurp $rc_net] -> sub_ports]} {
        error "$rc_net: no .subckt $name in the extracted netlist"
    }
    dict with ::EXTSIM {}
    # an output left undriven (z) decays through its load: longer steps
    if {[string match *z* $expect]} { set step $::EXTSIM_ZSTEP; set sample [expr {$step - 0.05}] }
    if {[llength $swouts]} { set what "power switch of [join $swouts {, }] ($rload to ground; z = not driven: the load takes it to <= $lo_max VDD within $step ns)" }
    set nst [llength $steps]
    foreach corner $::zv7t::CORNERS {
        lassign $corner cn temp vdd
        set d "* zvqa extracted simulation $name $cn: $what, $nst steps of $step ns\n"
        append d ".lib [spice_models [list $rc_net]] $cn\n.include $rc_net\n.temp $temp\n"
        # every supply port at its level (power: VDD, ground: 0), whatever its name; a switched
        # supply output gets a resistive load instead
        dict for {p lv} [supply_levels $c] {
            if {$p in $swouts} { append d "RLOAD_$p $p 0 $rload\n"; continue }
            append d "V$p $p 0 [expr {$lv eq "vdd" ? $vdd : 0}]\n"
        }
        # inputs: each step's value from t0 + slew on
        foreach p $ins k [lsearch -all $ins *] {
            set pwl "0 [expr {[lindex $steps 0 $k] ? $vdd : 0}]"
            for {set i 1} {$i < $nst} {incr i} {
                set t0 [expr {$i*$step}]
                set a [lindex $steps [expr {$i-1}] $k]; set b [lindex $steps $i $k]
                if {$a == $b} continue
                append pwl [format " %.3fn %s %.3fn %s" $t0 [expr {$a ? $vdd : 0}] [expr {$t0+$slew}] [expr {$b ? $vdd : 0}]]
            }
            append d "V$p $p 0 PWL($pwl)\n"
        }
        append d "XDUT $sub_ports $name\n"
        # preset: each output pulled to the opposite of the model's value, then released
        append d ".model zvqa_preset sw vt=0.5 vh=0.1 ron=$rpre roff=1e13\n"
        foreach p $outs j [lsearch -all $outs *] {
            append d "CL_$p $p 0 $cload\n"
            set ppwl "0 0"; set cpwl "0 0"
            for {set i 0} {$i < $nst} {incr i} {
                set b [lindex $expect $i $j]
                if {$b ni {0 1}} continue
                set t0 [expr {$i*$step}]
                set opp [expr {$b ? 0 : $vdd}]
                append ppwl [format " %.3fn %s %.3fn %s" [expr {$t0+$pre_on-0.02}] $opp [expr {$t0+$pre_off+0.02}] $opp]
                append cpwl [format " %.3fn 0 %.3fn 1 %.3fn 1 %.3fn 0" [expr {$t0+$pre_on-0.01}] [expr {$t0+$pre_on}] [expr {$t0+$pre_off}] [expr {$t0+$pre_off+0.01}]]
            }
            append d "VPRE_$p PRE_$p 0 PWL($ppwl)\nVCTL_$p CTL_$p 0 PWL($cpwl)\nSPRE_$p $p PRE_$p CTL_$p 0 zvqa_preset\n"
        }
        # tie cells: DC level under a 100 kOhm load to the opposite rail
        if {[llength $ins] == 0} {
            foreach p $outs bit [lindex $expect 0] { append d "RL_$p $p [expr {$bit ? "VGND" : "VPWR"}] 100k\n" }
        }
        # TMAX one input edge: without it ngspice caps the step at TSTEP (10 ps), which made an
        # OR8's 792 steps take minutes; the sampled levels move by < 10 uV
        append d ".tran 10p [expr {$nst*$step}]n 0 ${slew}n\n.control\nrun\n"
        for {set i 0} {$i < $nst} {incr i} {
            foreach p $outs {
                append d [format "meas tran s%d_%s find v(%s) at=%.3fn\n" $i $p $p [expr {$i*$step + $sample}]]
            }
        }
        append d ".endc\n.end\n"
        set deck [file join $bdir extsim_$cn.spice]
        spit $deck $d
        set t0 [::tcl::clock::milliseconds]
        lassign [run sh -c "cd '$bdir' && ngspice -b '$deck'"] rc out
        set secs [expr {([::tcl::clock::milliseconds]-$t0)/1000.0}]
        spit [file join $bdir extsim_$cn.log] $out
        set errs {}
        set checked 0
        for {set i 0} {$i < $nst} {incr i} {
            foreach p $outs bit [lindex $expect $i] {
                if {$bit ni {0 1 z}} continue
                set key [string tolower "s${i}_$p"]
                if {![regexp -line "^$key\\s*=\\s*(\\S+)" $out -> val]} {
                    lappend errs "step $i: no value for $p (ngspice failed, see $bdir/extsim_$cn.log)"
                    continue
                }
                incr checked
                set val [expr {double($val)}]
                if {$bit eq "z"} {
                    set ok [expr {$val >= $lo_min*$vdd && $val <= $lo_max*$vdd}]
                    set lim [format "\[%.3f, %.3f\] (not driven)" [expr {$lo_min*$vdd}] [expr {$lo_max*$vdd}]]
                } elseif {$bit} {
                    set ok [expr {$val >= $hi_min*$vdd && $val <= $hi_max*$vdd}]
                    set lim [format "\[%.3f, %.3f\]" [expr {$hi_min*$vdd}] [expr {$hi_max*$vdd}]]
                } else {
                    set ok [expr {$val >= $lo_min*$vdd && $val <= $lo_max*$vdd}]
                    set lim [format "\[%.3f, %.3f\]" [expr {$lo_min*$vdd}] [expr {$lo_max*$vdd}]]
                }
                if {!$ok} {
                    set inv [join [lmap q $ins b [lindex $steps $i] {string cat $q=$b}] " "]
                    set fl [expr {abs($val - ($bit ? 0 : $vdd)) < 0.3*$vdd ? " (the level of the preset: nothing drives $p)" : ""}]
                    lappend errs [format "step %d (%s; %s): %s=%.3f V, model says %s, bounds %s V%s" $i [lindex $kinds $i] $inv $p $val $bit $lim $fl]
                }
            }
        }
        if {[llength $errs]} {
            report FAIL $name extsim "$cn ${temp}C ${vdd}V: [llength $errs] of $checked samples wrong: [join [lrange $errs 0 2] {; }]"
        } else {
            set how [expr {[llength $ins] ? "$what, $nst steps, $checked samples match the Verilog model" : "DC level under 100k load to the opposite rail"}]
            report PASS $name extsim [format "%s %sC %sV RC-extracted: %s (outputs preset to the opposite level through %s before each sample; %.1f s)" $cn $temp $vdd $how $rpre $secs]
        }
    }
}
