# Checks of dynamic (domino) cells, run by `zvqa check` on any cell the layout shows to be one:
# a pfet whose gate is the clock input (model_clock) precharges a node that is not a supply: the
# dynamic node. All three run on the Magic R+C-extracted netlist, tt models, 1.80 V, at -40, 27
# and 125 C, each in one ngspice process per cell (models loaded once).
#   leakage       |I| of VPWR and VPB with CLK high, dynamic node high (data inputs low) and low
#                 (data inputs high; for a cell with a SLEEP input also SLEEP high, data low)
#   noise_margin  the DC level on the inputs that gives the same level at the output, clock running
#                 at NM_FREQ, found by bisection to NM_TOL: every data input alone (side inputs at
#                 the values that let it decide the output) and all data inputs together;
#                 ngspice's maximum step NM_TMAX (a clock edge): the margins stay within one
#                 bisection step of a 10 ps run, at 60 % of its time
#   hold          CLK high for HOLD_T with the data inputs low after a precharge: the dynamic node
#                 stays >= HOLD_DYN x VDD and the output <= HOLD_OUT x VDD; the same bench with the
#                 keeper removed shows how long an unkept node holds (it must fail within HOLD_T,
#                 else the check could not fail and says so); its transient runs at the leakage
#                 bench's gmin (the first of LEAK_OPTS; ngspice's default 1e-12 puts 1.8 pA across every
#                 reverse-biased junction, as much as the leakage that discharges the node) and abstol
#                 HOLD_ABSTOL: the leakage bench's 1e-19 stalled the transient (dand2_1 at 27 C: 52 ns
#                 not reached in 300 s, with KLU or without), so did 1e-18 (dand2lvk_1 and dmux4_1 at
#                 27 C); 1e-17 runs in seconds and gives dand2_1 the node levels of 1e-18 to 1 uV. At
#                 this gmin the first transient's initial op of some cells is found by ngspice's
#                 transient op (the log says so); the precharge sets the state the check reads
# The device roles come from the extracted netlist, never from names: precharge pfets (gate = the
# clock, one side a supply), dynamic nodes (their other side), keepers (pfets from a supply to a
# dynamic node whose gate is not the clock). A net that only reaches gates (no DC path after
# extraction) is tied in turn to each rail and the worse case is the verdict, said in the line.

set ::DOM [dict create temps {-40 27 125} vdd 1.80 corner tt \
    nm_freq 1.0e9 nm_tol 0.005 nm_cycles 6 nm_floor [spec::num noise_margin.floor] nm_tmax 0.025 \
    hold_t [spec::num hold.time] hold_dyn [spec::num hold.node_min] hold_out [spec::num hold.out_max] hold_pre 2 \
    hold_abstol 1e-17 \
    leak_opts {{gmin=1e-18 abstol=1e-19} {gmin=1e-20 abstol=1e-21}} leak_rforce 1e9 leak_res [spec::num leakage.tie_share] leak_level [spec::num leakage.state_level] leak_floor 1e-17]

# device lines of an extracted SPICE netlist: dict name -> {terms {d g s b} model}
proc spice_devices {text} {
    set text [regsub -all {\n\+} $text " "]
    set devs [dict create]
    foreach l [split $text "\n"] {
        if {![regexp {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__\S+)} $l -> n d g s b m]} continue
        dict set devs $n [dict create terms [list $d $g $s $b] model [string map {sky130_fd_pr__ ""} $m]]
    }
    return $devs
}

# the supply ports of a cell and the voltage each sits at: {port vdd|0}, from what each port is
# (port_kind: a template rail, a well, or its port use)
proc supply_levels {c} {
    set lv [dict create]
    foreach p [zvrow::mag_ports [dict get $c mag]] {
        lassign [port_kind $p] kind need
        if {$kind ne "supply"} continue
        dict set lv [dict get $p name] [expr {$need eq "power" ? "vdd" : 0}]
    }
    return $lv
}

# the roles of a dynamic cell; "" when the cell is not one
proc dyn_facts {c bdir schnet} {
    set name [dict get $c name]
    lassign [pininfo $schnet $name] ins outs ports
    if {![llength $ins] || ![llength $outs]} { return "" }
    set clk [model_clock $c $ins]
    if {$clk eq ""} { return "" }
    set sup [supply_levels $c]
    set lvs [spice_devices [slurp [file join $bdir $name.lvs.spice]]]
    set rcs [slurp [file join $bdir $name.rc.spice]]
    set rc [spice_devices $rcs]
    set dyn {}; set pre {}; set keep {}
    dict for {n d} $lvs {
        lassign [dict get $d terms] dd g s b
        if {![string match pfet* [dict get $d model]] || $g ne $clk} continue
        foreach {x y} [list $dd $s $s $dd] {
            if {[dict exists $sup $x] && ![dict exists $sup $y] && $y ni $ports} { lappend dyn $y; lappend pre $n }
        }
    }
    # a node that an nfet gated by the clock pulls straight to ground is a static one (a clock
    # inverter's output, in a flip-flop), not a precharged node
    dict for {n d} $lvs {
        lassign [dict get $d terms] dd g s b
        if {![string match nfet* [dict get $d model]] || $g ne $clk} continue
        foreach {x y} [list $dd $s $s $dd] {
            if {[dict exists $sup $x] && [dict get $sup $x] eq "0"} {
                set i [lsearch -exact $dyn $y]
                while {$i >= 0} { set pre [lreplace $pre $i $i]; set dyn [lreplace $dyn $i $i]; set i [lsearch -exact $dyn $y] }
            }
        }
    }
    set dyn [lsort -unique $dyn]
    if {![llength $dyn]} { return "" }
    dict for {n d} $lvs {
        lassign [dict get $d terms] dd g s b
        if {![string match pfet* [dict get $d model]] || $g eq $clk} continue
        if {($dd in $dyn && [dict exists $sup $s]) || ($s in $dyn && [dict exists $sup $dd])} { lappend keep $n }
    }
    # nets that only reach gates and are no port: no DC path
    set use [dict create]
    dict for {n d} $lvs {
        foreach t [dict get $d terms] k {d g s b} { dict lappend use $t $k }
    }
    set floating {}
    dict for {net ks} $use {
        if {$net in $ports} continue
        if {[lsearch -not -exact $ks g] < 0} { lappend floating $net }
    }
    # one node of the R+C netlist for every LVS net, through the device terminals
    set rcnode [dict create]
    dict for {n d} $lvs {
        if {![dict exists $rc $n]} { error "[dict get $c mag]: device $n of the LVS netlist is missing from the R+C netlist" }
        foreach t [dict get $d terms] r [dict get $rc $n terms] {
            if {![dict exists $rcnode $t]} { dict set rcnode $t $r }
        }
    }
    set sleep [expr {"SLEEP" in $ins ? "SLEEP" : ""}]
    set data [lsearch -all -inline -not -regexp $ins "^($clk|SLEEP)\$"]
    regexp -line "^\\.subckt $name (.*)$" $rcs -> rcports
    return [dict create clk $clk dyn $dyn pre $pre keep $keep floating $floating rcnode $rcnode \
        sleep $sleep data $data ins $ins outs $outs ports $ports rcports [string trim $rcports] \
        sup $sup rcnet [file join $bdir $name.rc.spice] lvs $lvs]
}

# the model's outputs after a precharge (clock low, inputs 0) and then VALS (dict pin -> bit;
# the clock high unless VALS holds it)
proc dyn_expect {c bdir f vals} {
    set ins [dict get $f ins]
    set st1 [lmap p $ins {expr {0}}]
    set st2 [lmap p $ins {expr {[dict exists $vals $p] ? [dict get $vals $p] : ($p eq [dict get $f clk] ? 1 : 0)}}]
    return [lindex [model_run $c $bdir $ins [dict get $f outs] [list $st1 $st2] tbdyn] 1]
}

# one instance of the cell: TAG prefixes its private nets; VALS dict pin -> net or voltage source
# spec. Returns netlist text. Supplies of use power get the instance's own VPWR-like source
# (<tag>_<port>) so that each instance's supply current is measured alone.
proc dyn_instance {f tag subckt inputs vdd} {
    set s ""
    set conns {}
    foreach p [dict get $f rcports] {
        if {[dict exists [dict get $f sup] $p]} {
            if {[dict get $f sup $p] eq "vdd"} {
                append s "V${tag}_$p ${tag}_$p 0 $vdd\n"
                lappend conns ${tag}_$p
            } else { lappend conns 0 }
        } elseif {[dict exists $inputs $p]} {
            append s "V${tag}_$p ${tag}_$p 0 [dict get $inputs $p]\n"
            lappend conns ${tag}_$p
        } else {
            lappend conns ${tag}_$p
        }
    }
    append s "X$tag [join $conns { }] $subckt\n"
    return $s
}

# the R+C subcircuit, renamed, with some device instances left out and some nets tied:
# ties dict rcnode -> net (a voltage source to it)
proc dyn_subckt {f newname drop} {
    set out {}
    set in 0
    foreach l [split [slurp [dict get $f rcnet]] "\n"] {
        if {[regexp {^\.subckt (\S+)} $l]} { set l [regsub {^\.subckt \S+} $l ".subckt $newname"]; set in 1 }
        if {$in && [regexp {^(X\S+)\s} $l -> n] && $n in $drop} { lappend out "* $n left out"; continue }
        if {[regexp -nocase {^\.ends} $l]} { lappend out $l; set in 0; continue }
        if {$in} { lappend out $l }
    }
    return [join $out "\n"]
}

proc dyn_run {bdir tag deck {klu 1}} {
    set path [file join $bdir $tag.spice]
    # KLU after the title line: the noise bench holds one cell instance per input (9 on an OR8)
    if {$klu} {
        set i [string first "\n" $deck]
        set deck "[string range $deck 0 $i].options klu\n[string range $deck $i+1 end]"
    }
    spit $path $deck
    spiceinit $bdir
    set t0 [::tcl::clock::milliseconds]
    lassign [run sh -c "cd '$bdir' && ngspice -b '$path'"] rc out
    spit [file join $bdir $tag.log] $out
    return [list $out [expr {([::tcl::clock::milliseconds]-$t0)/1000.0}]]
}
proc dyn_val {out key} {
    if {[regexp -line "^[string tolower $key]\\s*=\\s*(\\S+)" $out -> v]} { return [expr {double($v)}] }
    return ""
}
proc fmt_pA {a} {
    if {$a < 1e-12} { return [format "%.3f fA" [expr {$a*1e15}]] }
    if {$a < 1e-9} { return [format "%.2f pA" [expr {$a*1e12}]] }
    return [format "%.3f nA" [expr {$a*1e9}]]
}

# ---- leakage by node state ------------------------------------------------------------------
# the states of the leakage check: {tag what input-values dynamic-node-level}, CLK high
proc dyn_leak_states {f} {
    set clk [dict get $f clk]
    set zero [dict create $clk 1]; set ones [dict create $clk 1]
    foreach p [dict get $f data] { dict set zero $p 0; dict set ones $p 1 }
    if {[dict get $f sleep] ne ""} { dict set zero SLEEP 0; dict set ones SLEEP 0 }
    set states [list [list H "dynamic node high (data inputs low)" $zero high] \
                     [list L "dynamic node low (data inputs high)" $ones low]]
    if {[dict get $f sleep] ne ""} {
        set sl $zero; dict set sl SLEEP 1
        lappend states [list S "dynamic node low by SLEEP (data inputs low)" $sl low]
    }
    return $states
}

# ---- leakage by mechanism (kit/leak_split.tcl) ------------------------------------------------
# ngspice lines that read every device of state TAG's instance (x<tag>)
proc leak_split_prints {tt tag devs} {
    set s ""
    dict for {n dv} $devs { append s [leak_q_prints s_${tt}_${tag}_$n x$tag $n [dict get $dv model]] }
    return $s
}

# what a device is in the domino cell: precharge, keeper, output pfet/nfet (gate on a dynamic
# node), else its type and gate
proc dyn_role {f n} {
    if {$n in [dict get $f pre]} { return precharge }
    if {$n in [dict get $f keep]} { return keeper }
    if {![dict exists [dict get $f lvs] $n]} { return device }
    set ty [string range [dict get $f lvs $n model] 0 3]
    set g [lindex [dict get $f lvs $n terms] 1]
    if {$g in [dict get $f dyn]} { return "output $ty" }
    return "$ty gate $g"
}

# one state's supply currents by mechanism, from its devices' BSIM4 currents at the op: for every
# device terminal on a supply at VDD (VPWR, VPB), the current that supply sends into it, as
# channel, GIDL (igidl + igisl) and junction (ibd + ibs) (leak_by_supply). A current that leaves a
# supply through an on device's channel and crosses to ground through an off device's GIDL would
# be booked as channel: the nfets' GIDL (anywhere in the cell) is returned so that the report can
# show it is nil (agidl = 0 in the sky130 nfet models). Returns dict: supplies (p -> {channel gidl
# junction}, A), nfet_gidl (A), carriers (list of {device role net A} for every device with GIDL,
# net = where it sits, largest first).
proc leak_split {out tt tag devs f vpw} {
    set r [leak_by_supply $out s_${tt}_${tag}_ $devs $vpw]
    set nfg 0.0; set carriers {}
    foreach g [dict get $r gidl] {
        lassign $g n model net a
        if {[string match nfet* $model]} { set nfg [expr {$nfg + $a}] }
        lappend carriers [list $n [dyn_role $f $n] $net $a]
    }
    return [dict create supplies [dict get $r supplies] nfet_gidl $nfg carriers $carriers]
}

# the leakage bench, one ngspice process: every state its own instance (own supply sources),
# one op per temperature at each setting of LEAK_OPTS (the last reported; with two, each
# supply's share must agree within LEAK_RES). The keeper loop has more than one DC solution
# (node kept, node lost, and the unstable one between), and ngspice's op starts afresh each
# time, so neither a .nodeset nor a sequence of ops held the state (seen: the node at 0.74 V
# with 3 uA through the output inverter). The bench therefore ties each dynamic node and each
# output to the level the state needs through LEAK_RFORCE: a state the cell holds by itself
# draws nothing through it, so the current in those ties must stay below LEAK_RES of the
# state's leakage, else the state is the bench's, not the cell's (an error). ngspice's own
# sparse solver: with KLU the ops at gmin 1e-18 did not converge. OPTS (dict) may set states
# (as dyn_leak_states: tag, what, input values, node level), corner, temps, vdd, leak_opts;
# the check's by default. Returns a dict {errs summary vpw secs tot}, tot: temperature -> tag
# -> |I| summed over the supplies at VDD (A); rows go to BDIR/BENCH.txt. An op ngspice only
# reached by its transient fallback is no DC solution: an error. At the last op of each
# temperature every device's own BSIM4 currents are read too, and each state's supply currents
# split into channel, GIDL and junction (leak_split); rows to BDIR/BENCH_split.txt, read by
# kit/domino_leakage_report.tcl (which checks that the parts add up). The split changes no
# total and no verdict: a split it cannot make is an ERROR row in that file.
proc leak_measure {c bdir f {bench leakage} {opts {}}} {
    set name [dict get $c name]
    dict with ::DOM {}
    set states [expr {[dict exists $opts states] ? [dict get $opts states] : [dyn_leak_states $f]}]
    foreach k {corner temps vdd leak_opts} { if {[dict exists $opts $k]} { set $k [dict get $opts $k] } }
    set vpw [dict keys [dict filter [dict get $f sup] value vdd]]
    # the devices as the deck has them (the all-low-Vt bench changes their models)
    set sdevs [spice_devices [slurp [dict get $f rcnet]]]
    set nk [llength $leak_opts]
    set expect [dict create]
    foreach st $states { dict set expect [lindex $st 0] [dyn_expect $c $bdir $f [lindex $st 2]] }
    set d "* zvqa leakage $name\n.lib [spice_models [list [dict get $f rcnet]]] $corner\n"
    append d [dyn_subckt $f zvqa_cell {}] "\n"
    set ties [dict create]
    foreach st $states {
        lassign $st tag what vals level
        set inputs [dict map {p b} $vals {expr {$b ? $vdd : 0}}]
        append d [dyn_instance $f $tag zvqa_cell $inputs $vdd]
        set tie {}
        foreach n [dict get $f dyn] { lappend tie x$tag.[dict get $f rcnode $n] [expr {$level eq "high" ? $vdd : 0}] }
        foreach o2 [dict get $f outs] bit [dict get $expect $tag] {
            if {$bit in {0 1}} { lappend tie ${tag}_$o2 [expr {$bit * $vdd}] }
        }
        foreach {node v} $tie {
            set k [dict size $ties]
            append d "VF$k f$k 0 $v\nRF$k $node f$k $leak_rforce\n"
            dict set ties $k [list $tag $node]
        }
    }
    append d ".control\n"
    foreach t $temps {
        set tt [string map {- m} $t]
        foreach o $leak_opts k [lsearch -all $leak_opts *] {
            incr k
            append d "option temp=$t $o\nop\n"
            foreach st $states {
                set tag [lindex $st 0]
                foreach p $vpw {
                    set key [format "i_%s_%s_%s_%d" $tt $tag $p $k]
                    append d "let $key = abs(i(v${tag}_$p))\nprint $key\n"
                }
                foreach o2 [dict get $f outs] {
                    set key [format "v_%s_%s_%s_%d" $tt $tag $o2 $k]
                    append d "let $key = v(${tag}_$o2)\nprint $key\n"
                }
            }
            if {$k == $nk} {
                dict for {j tn} $ties { append d [format "let f_%s_%d = abs(i(vf%d))\nprint f_%s_%d\n" $tt $j $j $tt $j] }
                foreach st $states { append d [leak_split_prints $tt [lindex $st 0] $sdevs] }
            }
        }
    }
    append d ".endc\n.end\n"
    lassign [dyn_run $bdir $bench $d 0] out secs
    set errs {}; set rows {}; set summary {}; set totals {}; set srows {}
    if {[regexp -line {^Note: Transient op started} $out]} {
        lappend errs "an op reached only by ngspice's transient fallback (no DC solution; see $bdir/$bench.log)"
    }
    foreach t $temps {
        set tt [string map {- m} $t]
        set tot [dict create]
        foreach st $states {
            lassign $st tag what vals
            foreach o2 [dict get $f outs] bit [dict get $expect $tag] {
                set v [dyn_val $out "v_${tt}_${tag}_${o2}_$nk"]
                if {$v eq ""} { lappend errs "${t}C $tag: no operating point (see $bdir/$bench.log)"; continue }
                if {$bit in {0 1} && abs($v - $bit*$vdd) > $leak_level*$vdd} {
                    lappend errs [format "%sC %s: %s=%.3f V, the state needs %s" $t $what $o2 $v $bit]
                }
            }
            # the state's total (what is reported) must be resolved; so must every supply's share
            # that could move it: one of at least LEAK_RES of the total
            set sum 0.0; set suma 0.0; set parts {}; set ab {}; set meas {}
            foreach p $vpw {
                set a [dyn_val $out "i_${tt}_${tag}_${p}_[expr {max(1, $nk - 1)}]"]; set b [dyn_val $out "i_${tt}_${tag}_${p}_$nk"]
                if {$a eq "" || $b eq ""} { lappend errs "${t}C $tag: no current for $p"; continue }
                lappend ab $p $a $b
                lappend meas $p $b
                set sum [expr {$sum + $b}]; set suma [expr {$suma + $a}]
                lappend parts "$p [expr {$b < $leak_floor ? "< [fmt_pA $leak_floor]" : [fmt_pA $b]}]"
            }
            foreach {p a b} [concat $ab [list total $suma $sum]] {
                if {$b >= $leak_floor && $b >= $leak_res*$sum && abs($a-$b) > $leak_res*$b} {
                    lappend errs [format "%sC %s: I(%s) %s at %s, %s at %s: not resolved to %.0f%%" $t $tag $p [fmt_pA $a] [lindex $leak_opts 0] [fmt_pA $b] [lindex $leak_opts 1] [expr {100*$leak_res}]]
                }
            }
            set held 0.0; set where {}
            dict for {j tn} $ties {
                if {[lindex $tn 0] ne $tag} continue
                set fi [dyn_val $out "f_${tt}_$j"]
                if {$fi eq ""} { lappend errs "${t}C $tag: no current for the tie of [lindex $tn 1]"; continue }
                set held [expr {$held + $fi}]; lappend where "[lindex $tn 1] [fmt_pA $fi]"
            }
            if {$held > $leak_res * $sum && $held >= $leak_floor} {
                lappend errs [format "%sC %s: the state is held by the bench, not the cell: %s through its ties (%s), over %.0f%% of the %s leakage" $t $what [fmt_pA $held] [join $where {, }] [expr {100*$leak_res}] [fmt_pA $sum]]
            }
            dict set tot $tag $sum
            lappend rows [list $t $tag $sum $parts]
            if {[catch {leak_split $out $tt $tag $sdevs $f $vpw} sp]} {
                lappend srows [list $t $tag ERROR $sp]
            } else {
                set ps {}; set all {0.0 0.0 0.0}
                dict for {p v} [dict get $sp supplies] {
                    lappend ps $p [expr {[dict exists $meas $p] ? [dict get $meas $p] : ""}] {*}$v
                    set all [lmap x $all y $v {expr {$x + $y}}]
                }
                lappend srows [list $t $tag $sum {*}$all [dict get $sp nfet_gidl] $ps [dict get $sp carriers]]
            }
        }
        dict set totals $t $tot
        set h [dict get $tot H]; set l [dict get $tot L]
        if {$h < $leak_floor || $l < $leak_floor} { lappend errs "${t}C: a total below the resolution [fmt_pA $leak_floor]" ; continue }
        set pref [expr {$l < $h ? "L" : "H"}]
        set ratio [expr {$l < $h ? $h/$l : $l/$h}]
        set line [format "%sC H %s, L %s" $t [fmt_pA $h] [fmt_pA $l]]
        if {[dict exists $tot S]} { append line [format ", SLEEP %s" [fmt_pA [dict get $tot S]]] }
        append line [format ": %s leaks %.1fx less" [expr {$pref eq "L" ? "node low" : "node high"}] $ratio]
        lappend summary $line
    }
    spit [file join $bdir $bench.txt] [join [lmap r $rows {join $r "\t"}] "\n"]
    spit [file join $bdir ${bench}_split.txt] [join [lmap r $srows {join $r "\t"}] "\n"]
    return [dict create errs $errs summary $summary vpw $vpw secs $secs tot $totals]
}

proc check_leakage {c bdir f} {
    set name [dict get $c name]
    dict with ::DOM {}
    set r [leak_measure $c $bdir $f]
    dict with r {}
    if {[llength $errs]} {
        report FAIL $name leakage "[join [lrange $errs 0 3] {; }]"
    } else {
        report PASS $name leakage [format "|I(%s)| tt 1.80 V CLK high, R+C-extracted, op resolved to %.0f%% (%s vs %s): %s (%.1f s)" \
            [join $vpw +] [expr {100*$leak_res}] [lindex $leak_opts 0] [lindex $leak_opts 1] [join $summary {; }] $secs]
    }
}

# bench (not a check): the same leakage bench on the cell with every device low-Vt
# (nfet_01v8_lvt; pfet_01v8_lvt, whose minimum L is 0.35: shorter pfets get L 0.35), for the
# low-Vt against dual-Vt comparison of Subthreshold Leakage Current Characteristics of Domino
# Logic Circuits (section 2, State dependent subthreshold leakage current characteristics).
# Rows to BDIR/leakage_lvt.txt.
proc bench_all_lvt {c bdir f} {
    set name [dict get $c name]
    set lines {}
    foreach l [split [slurp [dict get $f rcnet]] "\n"] {
        if {[regexp {^X} $l]} {
            set l [regsub {sky130_fd_pr__nfet_01v8(_lvt)?\M} $l sky130_fd_pr__nfet_01v8_lvt]
            if {[regsub {sky130_fd_pr__pfet_01v8(_hvt|_lvt)?\M} $l sky130_fd_pr__pfet_01v8_lvt l]} {
                if {[regexp {\ml=([0-9.]+)} $l -> L] && $L < 0.35} { set l [regsub {\ml=[0-9.]+} $l l=0.35] }
            }
        }
        lappend lines $l
    }
    set net [file join $bdir $name.rc_lvt.spice]
    spit $net [join $lines "\n"]
    dict set f rcnet $net
    return [leak_measure $c $bdir $f leakage_lvt]
}

# for each data input, the side inputs that let it alone decide the output (fewest ones), from
# the model: dict input -> {pin bit ...}; inputs that never decide it are left out
proc dyn_sensitize {c bdir f noisy} {
    set ins [dict get $f ins]; set clk [dict get $f clk]
    set m [llength $noisy]
    set steps {}
    for {set v 0} {$v < (1<<$m)} {incr v} {
        lappend steps [lmap p $ins {expr {0}}]
        lappend steps [lmap p $ins {expr {$p eq $clk ? 1 : (($v >> [lsearch $noisy $p]) & 1)}}]
    }
    set res [model_run $c $bdir $ins [dict get $f outs] $steps tbsens]
    set ev {}
    for {set v 0} {$v < (1<<$m)} {incr v} { lappend ev [lindex $res [expr {2*$v+1}]] }
    set base [lindex $ev 0]
    set out [dict create]
    foreach p $noisy k [lsearch -all $noisy *] {
        set best ""; set bestn 99
        for {set s 0} {$s < (1<<$m)} {incr s} {
            if {($s >> $k) & 1} continue
            if {[lindex $ev $s] ne $base || [lindex $ev [expr {$s | (1<<$k)}]] eq $base} continue
            set n 0; for {set j 0} {$j < $m} {incr j} { incr n [expr {($s >> $j) & 1}] }
            if {$n < $bestn} { set best $s; set bestn $n }
        }
        if {$best eq ""} continue
        set side [dict create]
        foreach q $noisy j [lsearch -all $noisy *] { if {$q ne $p} { dict set side $q [expr {($best >> $j) & 1}] } }
        dict set out $p $side
    }
    return $out
}

# ---- noise margin -------------------------------------------------------------------------
proc check_noise_margin {c bdir f} {
    set name [dict get $c name]
    dict with ::DOM {}
    set clk [dict get $f clk]
    set noisy [lsearch -all -inline -not -exact [dict get $f ins] $clk]
    set sens [dyn_sensitize $c $bdir $f $noisy]
    set out1 [lindex [dict get $f outs] 0]
    # cases: {tag what noisy-pins side-values}
    set cases {}
    dict for {p side} $sens { lappend cases [list n$p "$p alone" [list $p] $side] }
    lappend cases [list nall "all inputs" $noisy {}]
    set per [expr {1.0e9/$nm_freq}]
    set tend [expr {$nm_cycles*$per}]
    set d "* zvqa noise margin $name: clock [expr {$nm_freq/1e9}] GHz 50 %\n.lib [spice_models [list [dict get $f rcnet]]] $corner\n"
    append d [dyn_subckt $f zvqa_cell {}] "\n"
    append d [format "VCLK clk 0 PULSE(0 %s %.4fn 20p 20p %.4fn %.4fn)\n" $vdd [expr {$per/2}] [expr {$per/2-0.02}] $per]
    foreach cs $cases {
        lassign $cs tag what pins side
        set inputs [dict create]
        foreach p [dict get $f ins] {
            if {$p eq $clk} continue
            if {$p in $pins} { dict set inputs $p "DC 0" } else { dict set inputs $p [expr {[dict exists $side $p] && [dict get $side $p] ? $vdd : 0}] }
        }
        set inst [dyn_instance $f $tag zvqa_cell $inputs $vdd]
        # the clock is shared
        set inst [regsub -line "^V${tag}_$clk .*\n" $inst ""]
        set inst [regsub " ${tag}_$clk " $inst " clk "]
        append d $inst "C${tag}_$out1 ${tag}_$out1 0 5f\n"
    }
    set iters [expr {int(ceil(log(0.9*$vdd/$nm_tol)/log(2)))}]
    append d ".control\n"
    foreach t $temps {
        set tt [string map {- m} $t]
        append d "option temp=$t\n"
        # bisection state lives in the const plot, which every later plot can read
        append d "setplot const\n"
        foreach cs $cases { set tag [lindex $cs 0]; append d "let lo_$tag = 0\nlet hi_$tag = [expr {0.9*$vdd}]\nlet mid_$tag = 0\n" }
        # the upper end must make the output pass its input (else no crossing to find)
        foreach cs $cases { lassign $cs tag what pins; foreach p $pins { append d "alter v${tag}_$p dc = const.hi_$tag\n" } }
        append d "tran 10p ${tend}n 0 ${nm_tmax}n\n"
        foreach cs $cases { set tag [lindex $cs 0]; append d "meas tran top_${tt}_$tag max v(${tag}_$out1) from=[expr {$tend/2}]n to=${tend}n\n" }
        append d "repeat $iters\n"
        foreach cs $cases {
            lassign $cs tag what pins
            append d "  let const.mid_$tag = (const.lo_$tag + const.hi_$tag) / 2\n"
            foreach p $pins { append d "  alter v${tag}_$p dc = const.mid_$tag\n" }
        }
        append d "  tran 10p ${tend}n 0 ${nm_tmax}n\n"
        foreach cs $cases {
            set tag [lindex $cs 0]
            append d "  meas tran xm_$tag max v(${tag}_$out1) from=[expr {$tend/2}]n to=${tend}n\n"
            append d "  if xm_$tag > const.mid_$tag\n    let const.hi_$tag = const.mid_$tag\n  else\n    let const.lo_$tag = const.mid_$tag\n  end\n"
        }
        append d "end\n"
        foreach cs $cases { set tag [lindex $cs 0]; append d "let nm_${tt}_$tag = (const.lo_$tag + const.hi_$tag) / 2\nprint nm_${tt}_$tag\n" }
    }
    append d ".endc\n.end\n"
    lassign [dyn_run $bdir noise $d] out secs
    set errs {}; set parts {}; set rows {}
    foreach t $temps {
        set tt [string map {- m} $t]
        set worst ""; set wp ""
        set all ""
        foreach cs $cases {
            lassign $cs tag what pins
            set top [dyn_val $out "top_${tt}_$tag"]
            set nm [dyn_val $out "nm_${tt}_$tag"]
            if {$top eq "" || $nm eq ""} { lappend errs "${t}C $what: no result (see $bdir/noise.log)"; continue }
            if {$top <= 0.9*$vdd} { lappend errs [format "%sC %s: at %.3f V on the input the output reaches only %.3f V: no unity-gain level" $t $what [expr {0.9*$vdd}] $top]; continue }
            if {$nm < $nm_floor*$vdd} { lappend errs [format "%sC %s: noise margin %.3f V below %.2f VDD" $t $what $nm $nm_floor] }
            lappend rows [list $t $what $nm]
            if {$tag eq "nall"} { set all $nm } elseif {$worst eq "" || $nm < $worst} { set worst $nm; set wp [lindex $pins 0] }
        }
        if {$worst ne "" && $all ne ""} { lappend parts [format "%sC worst input %s %.3f V, all inputs %.3f V" $t $wp $worst $all] }
    }
    spit [file join $bdir noise.txt] [join [lmap r $rows {join $r "\t"}] "\n"]
    if {[llength $errs]} {
        report FAIL $name noise_margin [join [lrange $errs 0 3] "; "]
    } else {
        report PASS $name noise_margin [format "DC input level = output level, clock %.1f GHz 50 %%, bisection to %.0f mV, >= %.2f VDD: %s (%.1f s)" \
            [expr {$nm_freq/1e9}] [expr {$nm_tol*1000}] $nm_floor [join $parts {; }] $secs]
    }
}

# ---- keeper hold ------------------------------------------------------------------------------
# Data patterns held: all data inputs low, and for every input the side values that let it alone
# decide the output (dyn_sensitize) with the input itself low: the pull-down then leaks through
# one off device only (an AND's worst case), not a stack.
proc check_hold {c bdir f} {
    set name [dict get $c name]
    dict with ::DOM {}
    set clk [dict get $f clk]
    set out1 [lindex [dict get $f outs] 0]
    set dyn [dict get $f dyn]
    set noisy [lsearch -all -inline -not -exact [dict get $f ins] $clk]
    set pats [list [dict create]]
    dict for {p side} [dyn_sensitize $c $bdir $f $noisy] {
        set pat [dict filter $side value 1]
        if {[lsearch -exact $pats $pat] < 0} { lappend pats $pat }
    }
    set pdesc [lmap pt $pats {expr {[dict size $pt] ? "[join [dict keys $pt] {}]=1" : "all low"}}]
    set fl [dict get $f floating]
    set variants {}
    if {[llength $fl]} {
        foreach lv {vdd 0} tag {kh kl} { lappend variants [list $tag "nets with no DC path tied to [expr {$lv eq "vdd" ? "VPWR" : "VGND"}]" {} $lv] }
    } else {
        lappend variants [list k "as extracted" {} ""]
    }
    if {![llength [dict get $f keep]]} {
        report FAIL $name hold "no keeper: no pfet from a supply to the dynamic node [join $dyn {, }] with a gate other than $clk"
        return
    }
    lappend variants [list u "keeper [join [dict get $f keep] {, }] removed" [dict get $f keep] [expr {[llength $fl] ? "vdd" : ""}]]
    set tend [expr {$hold_pre + $hold_t}]
    if {![regexp {gmin=\S+} [lindex $leak_opts 0] gmin]} { error "no gmin in leak_opts [lindex $leak_opts 0]" }
    set d "* zvqa keeper hold $name: CLK high for $hold_t ns after a $hold_pre ns precharge; data patterns: [join $pdesc {, }]\n"
    append d ".lib [spice_models [list [dict get $f rcnet]]] $corner\n"
    append d [format "VCLK clk 0 PWL(0 0 %.3fn 0 %.3fn %s)\n" $hold_pre [expr {$hold_pre+0.05}] $vdd]
    set ntie 0
    foreach v $variants {
        lassign $v vt what drop tie
        append d [dyn_subckt $f zvqa_$vt $drop] "\n"
        foreach pt $pats k [lsearch -all $pats *] {
            set tag $vt$k
            set inputs [dict create]
            foreach p $noisy { dict set inputs $p [expr {[dict exists $pt $p] ? $vdd : 0}] }
            set inst [dyn_instance $f $tag zvqa_$vt $inputs $vdd]
            set inst [regsub " ${tag}_$clk " $inst " clk "]
            append d $inst "C${tag}_$out1 ${tag}_$out1 0 5f\n"
            if {$tie ne ""} {
                foreach n $fl { append d "VTIE[incr ntie] x$tag.[dict get $f rcnode $n] 0 [expr {$tie eq "vdd" ? $vdd : 0}]\n" }
            }
        }
    }
    append d ".control\n"
    set t1 [expr {$hold_pre + 0.5}]
    set rn [dict get $f rcnode [lindex $dyn 0]]
    foreach t $temps {
        set tt [string map {- m} $t]
        append d "option temp=$t $gmin abstol=$hold_abstol\ntran [expr {$tend/1000.0}]n ${tend}n\n"
        foreach v $variants {
            set vt [lindex $v 0]
            foreach pt $pats k [lsearch -all $pats *] {
                set tag $vt$k
                append d "meas tran dmin_${tt}_$tag min v(x$tag.$rn) from=${t1}n to=${tend}n\n"
                append d "meas tran xmax_${tt}_$tag max v(${tag}_$out1) from=${t1}n to=${tend}n\n"
                if {$vt eq "u"} {
                    append d "meas tran td_${tt}_$tag when v(x$tag.$rn)=[expr {$hold_dyn*$vdd}] fall=1\n"
                    append d "meas tran tx_${tt}_$tag when v(${tag}_$out1)=[expr {$hold_out*$vdd}] rise=1\n"
                }
            }
        }
    }
    append d ".endc\n.end\n"
    lassign [dyn_run $bdir hold $d] out secs
    set errs {}; set parts {}
    set tmax [tcl::mathfunc::max {*}$temps]
    foreach t $temps {
        set tt [string map {- m} $t]
        set lostmin ""; set lostpat ""
        set kd ""; set kx ""
        foreach v $variants {
            lassign $v vt what
            foreach pt $pats k [lsearch -all $pats *] {
                set tag $vt$k
                set dm [dyn_val $out "dmin_${tt}_$tag"]; set xm [dyn_val $out "xmax_${tt}_$tag"]
                if {$dm eq "" || $xm eq ""} { lappend errs "${t}C $what, [lindex $pdesc $k]: no result (see $bdir/hold.log)"; continue }
                if {$vt eq "u"} {
                    foreach x [list [dyn_val $out "td_${tt}_$tag"] [dyn_val $out "tx_${tt}_$tag"]] {
                        if {$x eq ""} continue
                        set lt [expr {$x*1e9 - $hold_pre}]
                        if {$lostmin eq "" || $lt < $lostmin} { set lostmin $lt; set lostpat [lindex $pdesc $k] }
                    }
                    continue
                }
                if {$dm < $hold_dyn*$vdd || $xm > $hold_out*$vdd} {
                    lappend errs [format "%sC %s, data %s: dynamic node min %.3f V (limit >= %.3f), %s max %.3f V (limit <= %.3f) within %s ns" $t $what [lindex $pdesc $k] $dm [expr {$hold_dyn*$vdd}] $out1 $xm [expr {$hold_out*$vdd}] $hold_t]
                }
                if {$kd eq "" || $dm < $kd} { set kd $dm }
                if {$kx eq "" || $xm > $kx} { set kx $xm }
            }
        }
        set ul [expr {$lostmin eq "" ? "unkept node holds $hold_t ns" : [format "unkept node lost after %.0f ns (%s)" $lostmin $lostpat]}]
        if {$kd ne ""} { lappend parts [format "%sC node >= %.3f V, %s <= %.3f V; %s" $t $kd $out1 $kx $ul] }
        if {$t == $tmax && $lostmin eq ""} {
            lappend errs "${t}C: with the keeper removed the node still holds for $hold_t ns, so this check cannot fail for this cell"
        }
    }
    set note [expr {[llength $fl] ? " [llength $fl] net(s) with no DC path after extraction ([join $fl {, }]) tied to VPWR and to VGND in turn, the worse decides;" : ""}]
    if {[llength $errs]} {
        report FAIL $name hold "CLK high $hold_t ns, data [join $pdesc {/}]:$note [join [lrange $errs 0 3] {; }]"
    } else {
        report PASS $name hold [format "CLK high %s ns after a precharge, data %s, tt 1.80 V, limits node >= %.2f VDD, %s <= %.2f VDD:%s %s (%.1f s)" \
            $hold_t [join $pdesc {/}] $hold_dyn $out1 $hold_out $note [join $parts {; }] $secs]
    }
}
