# zv7t characterizer: what every part of it shares (corners, grids, cell facts, number format,
# a reader for our own Liberty tables, bilinear interpolation).
# Cell facts are never retyped: pins and directions from the xschem netlist's PININFO, logic
# from the Verilog model (run in iverilog), area from the .mag FIXED_BBOX, ports of the
# extracted netlist from its .subckt line.
source [file join [file dirname [file normalize [info script]]] .. zvqa.tcl]

namespace eval char {
    # Liberty corners: the specification's (names as the kit's files), read as
    # name {process temperature(C) VDD}
    variable CORNERS {}
    foreach c [spec::names corner] {
        if {![regexp {^(tt|ss|ff)_(n?)(\d+)C_(\d)v(\d\d)$} $c -> p neg t v1 v2]} {
            error "spec: corner '$c' is not named process_TTTC_VvVV"
        }
        dict set CORNERS $c [list $p [expr {($neg eq "n" ? -1 : 1) * [scan $t %d]}] $v1.$v2]
    }
    # NLDM grid: input slews (20-80 %, ns) and loads (pF) are geometric series between
    # these ends; the top load scales with the drive strength (the _N suffix of the name).
    variable SLEW_MIN 0.01
    variable SLEW_MAX 1.5
    variable LOAD_MIN 0.0005
    variable LOAD_MAX_X1 0.2
    variable N 7
    # measurement thresholds (fractions of VDD), written into the Liberty header
    variable SLEW_LO 0.2
    variable SLEW_HI 0.8
    variable DELAY_TH 0.5
    # the grid point whose input charge gives the pin capacitance (slew index, load index)
    variable CAP_POINT {3 3}
    # time of the first input edge and the window each edge gets to settle (ns)
    variable T0 0.2
    variable TWIN 25.0
    # ngspice transient: print step and maximum internal step (ns), and tolerances. Tight
    # reltol/trtol let the step grow in the long settling tails and shrink on the edges.
    # chgtol 1e-15 C (ngspice's default 1e-14 is ten times the charge of the smallest load, 0.5 fF
    # at 1.8 V, so the step error on small nodes went unchecked): on inv_1 (tt) every table entry
    # then lies within 0.5 % (or 1 ps) of a run with a 2 ps maximum step and chgtol 1e-16;
    # with the default, transitions at the smallest load were 1.2 % off.
    variable TSTEP 0.001
    variable TMAX 0.1
    # in a static gate, an input ramp longer than RAMP_SLOW (ns) lets the step grow to TMAX while
    # the short-circuit current flows; TMAX_SLOW bounds it there (inv_4, ff, slowest slew: energy
    # 1.3 % off a 2 ps-step run with 100 ps, within 0.1 % with 20 ps). A domino cell's evaluate
    # has no such current (the precharge pfet is off): its runs keep TMAX.
    variable RAMP_SLOW 1.0
    variable TMAX_SLOW 0.02
    # a transient of the characterization stops once its output is within this fraction of VDD
    # of its rail: what is left of the edge's supply charge is then below 2 x 1e-4 of C VDD
    variable STOP 1e-4
    # the measured edge starts with the transient: no idle steps before it
    variable EDGE_T0 0.0
    # after the stop the run goes on TAIL ns; if the supply's charge in them exceeds both Q_TAIL
    # (C) and Q_TAIL_REL of the edge's charge, to the window's end. A tail decaying as 1/t (a node
    # charged through a source follower) that moved less has less than 2.5 times that left in a
    # 25 ns window: under a quarter of the 0.01 fF x VDD, or 1 %, the energies are held to.
    variable TAIL 2.0
    variable Q_TAIL 2e-18
    variable Q_TAIL_REL 5e-4
    variable SPICE_OPTIONS "option reltol=1e-5 trtol=1 gmin=1e-12 abstol=1e-12 chgtol=1e-15"
    # KLU: a deck holds dozens of instances of a cell; ngspice's default solver took 2.3 times
    # as long on a domino OR8's 63 (numbers equal)
    variable SOLVER ".options klu"
    # leakage (op): ngspice's default gmin (1e-12 S across every junction) and abstol (1 pA)
    # are as large as an off transistor's current; these make them negligible
    variable LEAK_OPTIONS "option gmin=1e-15 abstol=1e-16"
    # supply currents below this (A, ten times that abstol) are below the solver's resolution
    # and are written as 0
    variable LEAK_FLOOR 1e-15
    # every table point's output must end its window within this fraction of VDD of its rail
    variable SETTLE [spec::num char.settle]
}

proc char::corner {name} {
    variable CORNERS
    if {![dict exists $CORNERS $name]} {
        error "unknown corner '$name' (known: [join [dict keys $CORNERS] {, }])"
    }
    lassign [dict get $CORNERS $name] proc temp vdd
    return [dict create name $name process $proc temp $temp vdd $vdd]
}

# number format used everywhere in the Liberty: 4 significant digits, fixed point, no exponent
proc char::num {x} {
    set x [expr {double($x)}]
    if {$x == 0.0} { return "0.0000" }
    set e [expr {int(floor(log10(abs($x))))}]
    set r [format %.3e $x]            ;# round to 4 significant digits first
    set x [expr {double($r)}]
    set e [expr {int(floor(log10(abs($x))))}]
    set dec [expr {3 - $e}]
    if {$dec < 0} { set dec 0 }
    set s [format "%.${dec}f" $x]
    if {$s eq "-0" || [regexp {^-0\.0*$} $s]} { set s [string range $s 1 end] }
    return $s
}

proc char::geom {a b n} {
    set l {}
    for {set i 0} {$i < $n} {incr i} {
        lappend l [num [expr {$a * pow(double($b)/$a, double($i)/($n-1))}]]
    }
    return $l
}

proc char::drive {cell} {
    if {[regexp {_(\d+)$} $cell -> d]} { return $d }
    return 1
}

proc char::slews {} { variable SLEW_MIN; variable SLEW_MAX; variable N; return [geom $SLEW_MIN $SLEW_MAX $N] }
proc char::loads {cell} {
    variable LOAD_MIN; variable LOAD_MAX_X1; variable N
    return [geom $LOAD_MIN [expr {$LOAD_MAX_X1 * [drive $cell]}] $N]
}

# Everything known about cell CELL (short name, e.g. inv_1) from the repository and the
# per-cell QA build folder; WORK is a scratch folder for the model's test bench.
# Raises an error naming the missing file.
proc char::cellinfo {cell {work ""}} {
    set name zv7t__$cell
    set cdir [file join $::ZV_ROOT cells $cell]
    # the QA build folder holding the netlists (ZV_CHAR_QA points elsewhere, for the kit's tests)
    set qa [expr {[info exists ::env(ZV_CHAR_QA)] ? $::env(ZV_CHAR_QA) : [file join $::ZV_ROOT build qa]}]
    set bdir [qa_outdir $::ZV_ROOT $cdir $qa]
    set mag [file join $cdir $name.mag]
    set sch [file join $bdir $name.sch.spice]
    set rc [file join $bdir $name.rc.spice]
    set v [file join $cdir $name.v]
    if {![file isdirectory $cdir]} { error "cell $cell: no folder $cdir" }
    foreach {f what} [list $mag layout $sch "schematic netlist (made by zvqa check)" \
                          $rc "extracted R+C netlist (made by zvqa check)" $v "Verilog model"] {
        if {![file exists $f]} { error "cell $cell: $what $f missing" }
        if {[file size $f] == 0} { error "cell $cell: $what $f is empty" }
    }
    set m [mag::read $mag]
    lassign [dict get $m bbox] x1 y1 x2 y2
    # FIXED_BBOX is in Magic internal units of 5 nm (magscale 1 2)
    set w_nm [expr {($x2-$x1)*5}]; set h_nm [expr {($y2-$y1)*5}]
    set area [expr {$w_nm*$h_nm/1.0e6}]
    lassign [pininfo $sch $name] ins outs ports
    if {[llength $ports] == 0} { error "cell $cell: $sch has no *.PININFO line" }
    set rcs [slurp $rc]
    if {![regexp -line "^\\.subckt $name (.*)$" $rcs -> rcports]} {
        error "cell $cell: $rc has no '.subckt $name' line"
    }
    set rcports [string trim $rcports]
    foreach p $ports {
        if {$p ni $rcports} { error "cell $cell: port $p of the schematic missing from '.subckt $name' in $rc" }
    }
    set ndev [llength [regexp -all -inline -line {^X\S*} $rcs]]
    set d [dict create cell $cell name $name area $area width [expr {$w_nm/1000.0}] \
        ins $ins outs $outs ports $ports rc $rc rcports $rcports ndev $ndev bdir $bdir]
    # supplies by what they are (a rail, a well, a port use: kit/domino.tcl supply_levels), and a
    # power switch's switched supply (the one its model drives, kit/extsim.tcl)
    set c [dict create name $name v $v mag $mag dir $cdir]
    dict set d sup [supply_levels $c]
    dict set d swouts [model_supply_outputs $c]
    dict set d cdict $c
    if {[llength $outs]} {
        # the model runs in the caller's own work folder (parallel runs never share one)
        set tmp [expr {$work ne "" ? $work : [file join $::ZV_ROOT build char model_${cell}_[pid]]}]
        file mkdir $tmp
        set clk [model_clock $c $ins]
        dict set d clock $clk
        if {$clk eq ""} {
            set tt [model_truth $c $tmp $ins $outs]
        } elseif {[model_edge_triggered $c $tmp $ins $outs $clk]} {
            # a flip-flop: its data inputs (not the clock, not retention controls, which stay low
            # here) and the output after a rising edge for each of their vectors (next_state)
            set rp [retention_pins $c $ins $ports]
            set data [lmap p $ins {if {$p eq $clk || $p in $rp} continue; set p}]
            set m [llength $data]
            set steps {}
            for {set i 0} {$i < (1<<$m)} {incr i} {
                set dv [vec_bits $i $m]
                foreach ck {0 1} { lappend steps [lmap p $ins {expr {$p eq $clk ? $ck : ($p in $data ? [lindex $dv [lsearch $data $p]] : 0)}}] }
            }
            set r [model_run $c $tmp $ins $outs $steps tbff]
            set tt {}
            for {set i 0} {$i < (1<<$m)} {incr i} { lappend tt [lindex $r [expr {2*$i+1}]] }
            dict set d edge 1
            dict set d data $data
            dict set d retpins $rp
        } else {
            # a clocked (domino) cell: each vector after a precharge (clock low, inputs 0), so the
            # truth table is the static view X = CLK & f(data) that STA sees
            set steps {}
            set n [llength $ins]
            for {set i 0} {$i < (1<<$n)} {incr i} { lappend steps [lrepeat $n 0] [vec_bits $i $n] }
            set r [model_run $c $tmp $ins $outs $steps tbchar]
            set tt {}
            # an output the model leaves x (a SLEEP input fighting the precharge while the clock is
            # low) is taken as 0: the Liberty describes the gate as it is used, the contention not
            for {set i 0} {$i < (1<<$n)} {incr i} { lappend tt [lmap b [lindex $r [expr {2*$i+1}]] {expr {$b in {0 1} ? $b : 0}}] }
            set f [dyn_facts $c $bdir $sch]
            if {$f eq ""} { error "cell $cell: the model is clocked on $clk but the extracted netlist has no precharged node" }
            dict set d dyn $f
        }
        dict set d truth $tt
    }
    return $d
}

# kind: physical (no signal pins), switch (a power switch: inputs, no signal output, its model
# drives a supply port), tie (outputs, no inputs), comb (inputs and one output), flop (an
# edge-triggered cell: its model keeps a clocked value through the low phase), clocked (a domino
# cell: a clock input precharging a dynamic node)
proc char::kind {ci} {
    if {[llength [dict get $ci swouts]]} {
        if {[llength [dict get $ci outs]] || ![llength [dict get $ci ins]]} {
            error "cell [dict get $ci cell]: a power switch (its model drives [join [dict get $ci swouts] {, }]) with signal outputs or no input; the characterizer handles a switch with inputs only"
        }
        return switch
    }
    if {[llength [dict get $ci outs]] == 0} { return physical }
    if {[llength [dict get $ci ins]] == 0} { return tie }
    if {[llength [dict get $ci outs]] != 1} {
        error "cell [dict get $ci cell]: [llength [dict get $ci outs]] outputs; the characterizer handles one"
    }
    if {[dict exists $ci edge]} { return flop }
    if {[dict exists $ci clock] && [dict get $ci clock] ne ""} { return clocked }
    return comb
}

# every supply port of the cell on SRC (those at VDD) or 0 (ground): dict port -> node
proc char::supmap {ci src} {
    return [dict map {p lv} [dict get $ci sup] {expr {$lv eq "vdd" ? $src : 0}}]
}
# the supply that powers the cell's signal pins: VPWR when a device of the extracted netlist sits
# on it, else the true supply KAPWR (an always-on cell, whose VPWR rail runs through unconnected)
proc char::pin_power {ci} {
    if {$::zv7t::KAPWR ni [dict get $ci ports]} { return VPWR }
    foreach l [split [slurp [dict get $ci rc]] "\n"] {
        if {[regexp {^X\S+\s+(\S+\s+\S+\s+\S+\s+\S+)} $l -> terms] && [regexp {(^|\s)VPWR(\.\S+)?(\s|$)} $terms]} { return VPWR }
    }
    return $::zv7t::KAPWR
}

# output bit for input vector i (bit k of i is input k, as model_truth enumerates)
proc char::outbit {ci i} { return [lindex [dict get $ci truth] $i 0] }

# Liberty function of the single output from the truth table
proc char::function {ci} {
    set ins [dict get $ci ins]
    set n [llength $ins]
    set tt [dict get $ci truth]
    if {$n == 0} { return [lindex $tt 0 0] }
    # a single literal?
    foreach p $ins {
        set k [lsearch $ins $p]
        set pos 1; set neg 1
        for {set i 0} {$i < (1<<$n)} {incr i} {
            set b [expr {($i >> $k) & 1}]
            if {[outbit $ci $i] != $b} { set pos 0 }
            if {[outbit $ci $i] != !$b} { set neg 0 }
        }
        if {$pos} { return "($p)" }
        if {$neg} { return "(!$p)" }
    }
    # a positive (monotone) function: the sum of its minimal true vectors (its prime implicants)
    set mono 1
    for {set i 0} {$i < (1<<$n)} {incr i} {
        for {set k 0} {$k < $n} {incr k} {
            if {($i >> $k) & 1} continue
            if {[outbit $ci $i] eq "1" && [outbit $ci [expr {$i | (1<<$k)}]] ne "1"} { set mono 0 }
        }
    }
    set terms {}
    if {$mono} {
        for {set i 1} {$i < (1<<$n)} {incr i} {
            if {[outbit $ci $i] ne "1"} continue
            set minimal 1
            for {set k 0} {$k < $n} {incr k} {
                if {(($i >> $k) & 1) && [outbit $ci [expr {$i & ~(1<<$k)}]] eq "1"} { set minimal 0 }
            }
            if {!$minimal} continue
            set lits {}
            for {set k 0} {$k < $n} {incr k} { if {($i >> $k) & 1} { lappend lits [lindex $ins $k] } }
            lappend terms "([join $lits &])"
        }
        if {[llength $terms] == 0} { return "0" }
        return "([join $terms { | }])"
    }
    for {set i 0} {$i < (1<<$n)} {incr i} {
        if {[outbit $ci $i] ne "1"} continue
        lappend terms "([when_of $ins $i])"
    }
    if {[llength $terms] == 0} { return "0" }
    return "([join $terms { | }])"
}

# Liberty boolean of the input state i: "A&!B"
proc char::when_of {ins i} {
    set l {}
    set k 0
    foreach p $ins {
        lappend l [expr {(($i >> $k) & 1) ? $p : "!$p"}]
        incr k
    }
    return [join $l &]
}

# timing arcs of a one-output cell: for every input, the first state of the other inputs in
# which the input toggles the output. Returns {pin sense sidestate} where sidestate is the
# input vector with the pin at 0.
proc char::arcs {ci} {
    set ins [dict get $ci ins]
    set n [llength $ins]
    set arcs {}
    set k 0
    foreach p $ins {
        set found 0
        for {set i 0} {$i < (1<<$n)} {incr i} {
            if {($i >> $k) & 1} continue
            set o0 [outbit $ci $i]; set o1 [outbit $ci [expr {$i | (1<<$k)}]]
            if {$o0 eq $o1} continue
            set sense [expr {$o1 eq "1" ? "positive_unate" : "negative_unate"}]
            # the other states must agree on the sense, else the arc is non-unate
            for {set j 0} {$j < (1<<$n)} {incr j} {
                if {($j >> $k) & 1} continue
                set a [outbit $ci $j]; set b [outbit $ci [expr {$j | (1<<$k)}]]
                if {$a ne $b && ($b eq "1") != ($o1 eq "1")} {
                    error "cell [dict get $ci cell]: pin $p is non-unate; the characterizer handles unate arcs only"
                }
            }
            lappend arcs [list $p $sense $i]
            set found 1
            break
        }
        if {!$found} { error "cell [dict get $ci cell]: input $p never changes the output" }
        incr k
    }
    return $arcs
}

# --- Liberty, read back ----------------------------------------------------------------------
# A small Liberty parser: text -> group {type args attrs groups}; attrs a list of
# {name value} (simple attribute) or {name {arg ...}} (complex attribute, e.g. values).
proc char::lib_tokens {s} {
    # drop comments and line continuations
    set out ""
    set i 0
    while {[set j [string first "/*" $s $i]] >= 0} {
        append out [string range $s $i [expr {$j-1}]]
        set k [string first "*/" $s [expr {$j+2}]]
        if {$k < 0} { error "unterminated comment" }
        set i [expr {$k+2}]
    }
    append out [string range $s $i end]
    set out [string map [list "\\\n" " " "\\\r\n" " "] $out]
    return [regexp -all -inline {"[^"]*"|[{}();:,]|[^\s{}();:,"]+} $out]
}
proc char::unq {t} { if {[string index $t 0] eq "\""} { return [string range $t 1 end-1] }; return $t }
proc char::lib_group {toks iv} {
    upvar $iv i
    # at: type ( args ) then the group body
    set type [lindex $toks $i]; incr i
    if {[lindex $toks $i] ne "("} { error "expected ( after $type" }
    incr i
    set args {}
    while {[lindex $toks $i] ne ")"} {
        if {$i >= [llength $toks]} { error "unterminated ( after $type" }
        if {[lindex $toks $i] ne ","} { lappend args [unq [lindex $toks $i]] }
        incr i
    }
    incr i
    if {[lindex $toks $i] ne "\{"} { error "expected \{ after $type ($args)" }
    incr i
    set attrs {}; set groups {}
    while {1} {
        if {$i >= [llength $toks]} { error "unterminated group $type ($args)" }
        set t [lindex $toks $i]
        if {$t eq "\}"} { incr i; break }
        set nx [lindex $toks $i+1]
        if {$nx eq ":"} {
            lappend attrs [list $t [unq [lindex $toks $i+2]]]
            incr i 3
            if {[lindex $toks $i] eq ";"} { incr i }
        } elseif {$nx eq "("} {
            # complex attribute or group: find the matching ) then look at what follows
            set j [expr {$i+2}]
            set cargs {}
            while {[lindex $toks $j] ne ")"} {
                if {$j >= [llength $toks]} { error "unterminated ( after $t" }
                if {[lindex $toks $j] ne ","} { lappend cargs [unq [lindex $toks $j]] }
                incr j
            }
            if {[lindex $toks $j+1] eq "\{"} {
                lappend groups [lib_group $toks i]
            } else {
                lappend attrs [list $t $cargs]
                set i [expr {$j+1}]
                if {[lindex $toks $i] eq ";"} { incr i }
            }
        } else {
            error "unexpected '$t' in group $type ($args)"
        }
    }
    return [list $type $args $attrs $groups]
}
proc char::lib_parse {s} {
    set toks [lib_tokens $s]
    set i 0
    return [lib_group $toks i]
}
proc char::gattr {g name {default ""}} {
    foreach a [lindex $g 2] { if {[lindex $a 0] eq $name} { return [lindex $a 1] } }
    return $default
}
proc char::gchildren {g type} {
    return [lmap c [lindex $g 3] { if {[lindex $c 0] ne $type} continue; set c }]
}
# the text of cell NAME's group in a (large) Liberty text, found by brace matching
proc char::cell_text {s name} {
    set a [string first "cell (\"$name\")" $s]
    if {$a < 0} { set a [string first "cell(\"$name\")" $s] }
    if {$a < 0} { return "" }
    set i [string first "\{" $s $a]
    set depth 0
    set n [string length $s]
    while {$i < $n} {
        set o [string first "\{" $s $i]; set c [string first "\}" $s $i]
        if {$c < 0} { return "" }
        if {$o >= 0 && $o < $c} { incr depth; set i [expr {$o+1}] } else {
            incr depth -1; set i [expr {$c+1}]
            if {$depth == 0} { return [string range $s $a $c] }
        }
    }
    return ""
}
# a cell group -> dict {area .. cell_leakage_power .. leakage {when value ...}
#   pins {pin {capacitance .. direction .. function ..}} tables {"OUT REL TABLE" {idx1 idx2 rows}}}
proc char::cell_dict {g} {
    set d [dict create tables {} leakage {} pins {}]
    foreach k {area cell_leakage_power} { dict set d $k [gattr $g $k] }
    foreach lp [gchildren $g leakage_power] {
        dict lappend d leakage [gattr $lp when] [gattr $lp value]
    }
    foreach p [gchildren $g pin] {
        set pin [lindex $p 1 0]
        set pd [dict create]
        foreach k {capacitance rise_capacitance fall_capacitance direction function min_pulse_width_high min_pulse_width_low} { dict set pd $k [gattr $p $k] }
        dict set d pins $pin $pd
        foreach grp [concat [gchildren $p timing] [gchildren $p internal_power]] {
            set rel [gattr $grp related_pin]
            foreach t [lindex $grp 3] {
                set i1 [lmap x [split [lindex [gattr $t index_1] 0] ,] {string trim $x}]
                set i2 [lmap x [split [lindex [gattr $t index_2] 0] ,] {string trim $x}]
                # a one-index table (the kit's input-pin internal power, by input slew): not compared
                if {![llength $i2]} continue
                set rows [lmap r [gattr $t values] {lmap x [split $r ,] {string trim $x}}]
                if {[llength $rows] != [llength $i1] || [llength [lindex $rows 0]] != [llength $i2]} {
                    error "cell [lindex $g 1 0] pin $pin [lindex $t 0]: table is [llength $rows]x[llength [lindex $rows 0]], index [llength $i1]x[llength $i2]"
                }
                # a constraint (setup, hold) is keyed with its timing_type too: setup and hold
                # tables have the same names
                set tn [lindex $t 0]
                if {[string match *_constraint $tn]} { set tn "[gattr $grp timing_type] $tn" }
                dict set d tables "$pin $rel $tn" [list $i1 $i2 $rows]
            }
        }
    }
    return $d
}
# our Liberty file -> dict cell -> cell_dict
proc char::read_liberty {path} {
    if {![file exists $path]} { error "$path: Liberty file not found" }
    if {[catch {lib_parse [slurp $path]} g]} { error "$path: $g" }
    if {[lindex $g 0] ne "library"} { error "$path: not a Liberty library" }
    set lib [dict create]
    foreach c [gchildren $g cell] {
        if {[catch {cell_dict $c} cd]} { error "$path: $cd" }
        dict set lib [lindex $c 1 0] $cd
    }
    if {[dict size $lib] == 0} { error "$path: no cell groups" }
    return $lib
}
# one cell of a large Liberty (the kit's), without parsing the whole file
proc char::read_lib_cell {path name} {
    if {![file exists $path]} { error "$path: Liberty file not found" }
    set t [cell_text [slurp $path] $name]
    if {$t eq ""} { error "$path: no cell $name" }
    if {[catch {lib_parse $t} g]} { error "$path: cell $name: $g" }
    return [cell_dict $g]
}

# bilinear interpolation in a table {idx1 idx2 rows} at (x along index_1, y along index_2);
# outside the grid it extrapolates from the outermost cell, as STA tools do
proc char::bilinear {tab x y} {
    lassign $tab i1 i2 rows
    set a [seg $i1 $x]; set b [seg $i2 $y]
    set x0 [lindex $i1 $a]; set x1 [lindex $i1 $a+1]
    set y0 [lindex $i2 $b]; set y1 [lindex $i2 $b+1]
    set u [expr {($x - $x0) / double($x1 - $x0)}]
    set v [expr {($y - $y0) / double($y1 - $y0)}]
    set f00 [lindex $rows $a $b];   set f01 [lindex $rows $a $b+1]
    set f10 [lindex $rows $a+1 $b]; set f11 [lindex $rows $a+1 $b+1]
    return [expr {(1-$u)*(1-$v)*$f00 + (1-$u)*$v*$f01 + $u*(1-$v)*$f10 + $u*$v*$f11}]
}
proc char::seg {idx x} {
    set n [llength $idx]
    for {set i 0} {$i < $n-2} {incr i} {
        if {$x < [lindex $idx $i+1]} { return $i }
    }
    return [expr {$n-2}]
}

# write a file atomically: never leaves a half-written file under the final name
proc char::write_atomic {path s} {
    file mkdir [file dirname $path]
    set f [open $path.tmp w]
    puts -nonewline $f $s
    close $f
    file rename -force $path.tmp $path
}

# run ngspice on DECK in its folder (with the PDK's spinit as .spiceinit); return its output
proc char::ngspice {deck} {
    set dir [file dirname $deck]
    spiceinit $dir
    lassign [run sh -c "cd '$dir' && ngspice -b '[file tail $deck]'"] rc out
    spit [file rootname $deck].log $out
    if {$rc} { error "ngspice failed on $deck (exit $rc, see [file rootname $deck].log)" }
    return $out
}

# values printed by ngspice: "name = value" lines (meas results and print), lower-case names
proc char::spice_values {out} {
    set d [dict create]
    foreach {all k v} [regexp -all -inline -line {^([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)} $out] {
        dict set d $k $v
    }
    return $d
}

# The characterization bench: one instance X1 of the cell, every input on a PWL source of its own
# (vinK, node inK: input K of the cell's list), every supply on the source vd (or on 0), the
# output on node o loaded by cl. WHAT: the deck's title.
proc char::bench {ci cn what} {
    variable LOAD_MIN
    set d "* zv7t characterization [dict get $ci name] [dict get $cn name] (kit/char/char.tcl): $what\n"
    append d ".lib [spice_models [list [dict get $ci rc]]] [dict get $cn process]\n$::char::SOLVER\n"
    append d ".include [dict get $ci rc]\n.temp [dict get $cn temp]\n"
    set map [dict merge [supmap $ci vd] [dict create [lindex [dict get $ci outs] 0] o]]
    append d "Vd vd 0 [dict get $cn vdd]\n"
    foreach p [dict get $ci ins] k [lsearch -all [dict get $ci ins] *] {
        dict set map $p in$k
        append d "Vin$k in$k 0 PWL(0 0 1 0)\n"
    }
    append d "X1 [lmap p [dict get $ci rcports] {dict get $map $p}] [dict get $ci name]\n"
    append d "Cl o 0 ${LOAD_MIN}p\n"
    return $d
}
# the .control line that holds input K of the bench at V volts
proc char::hold_input {k v} { return "alter @vin$k\[pwl\] = \[ 0 $v 1 $v \]\n" }
# the .control line that raises input K (a clock) at T0/4, before an edge at T0
proc char::clock_high {k vdd} {
    variable T0
    return [format "alter @vin%d\[pwl\] = \[ 0 0 %.6g 0 %.6g %s \]\n" $k [expr {$T0/4*1e-9}] [expr {($T0/4+0.02)*1e-9}] $vdd]
}
# The .control lines of one measured edge of the bench: input K ramps from V0 to V1 at T0 (a
# linear ramp whose 20-80 % time is SLEW ns), the load is LOAD pF,
# the output rises (OUTRISE 1) or falls. The transient starts from the operating point and stops
# once the output and the input are within STOP x VDD of their rails (ngspice `stop when`), at
# WIN ns at the latest (STOP 0: never before).
# Printed, each named with ID: w (the transient's end, s) and v (the output there), and of
# WHAT: dl (50 %-50 %), tr (20-80 % of the output), q (charge of vd from T0, with that of the
# inputs in SIDES: side inputs held at VDD count as tied to the supply), qi (charge of the input's
# source from T0). T0: the edge's start (ns), EDGE_T0 unless given. SLOWMAX 1: a ramp longer than
# RAMP_SLOW runs at the maximum step TMAX_SLOW (a static gate's short-circuit current).
proc char::edge_lines {id k v0 v1 slew load vdd outrise win what {stop 1} {sides {}} {t0 ""} {slowmax 1}} {
    variable EDGE_T0; variable TSTEP; variable TMAX; variable SLEW_LO; variable SLEW_HI; variable DELAY_TH; variable STOP; variable TAIL; variable Q_TAIL; variable Q_TAIL_REL; variable RAMP_SLOW; variable TMAX_SLOW
    set ramp [expr {$slew / ($SLEW_HI - $SLEW_LO)}]
    set T0 [expr {$t0 eq "" ? $EDGE_T0 : $t0}]
    set pwl [expr {$T0 > 0 ? [format "0 %s %.6g %s" $v0 [expr {$T0*1e-9}] $v0] : "0 $v0"}]
    set d [format "alter @vin%d\[pwl\] = \[ %s %.6g %s \]\nalter cl = %sp\n" $k $pwl [expr {($T0+$ramp)*1e-9}] $v1 $load]
    if {$stop} {
        # the input's ramp over too: a slow one still draws short-circuit current
        append d [format "stop when v(o) %s %.6g when v(in%d) %s %.6g\n" \
            [expr {$outrise ? ">" : "<"}] [expr {$outrise ? (1-$STOP)*$vdd : $STOP*$vdd}] \
            $k [expr {$v1 > $v0 ? ">" : "<"}] [expr {$v1 > $v0 ? (1-$STOP)*$vdd : $STOP*$vdd}]]
    }
    set tran [format "tran %gn %gn 0 %gn" $TSTEP [expr {$T0 + $win}] [expr {$slowmax && $ramp > $RAMP_SLOW ? $TMAX_SLOW : $TMAX}]]
    # a stop met on a transient's last point can leave a pause pending that ends the next
    # transient at its first point (seen on 4 of some 40,000 runs): such a run is made again
    append d "$tran\nif length(time) < 3\n  destroy all\n  $tran\nend\n"
    if {$stop} {
        # an internal node charged through a source follower draws a tail of supply current for
        # tens of ns after the output has settled: the run goes on TAIL ns, and to the end of the
        # window if the supply moved more than Q_TAIL and more than Q_TAIL_REL of the edge's
        # charge in them; a stop less than TAIL + 0.5 ns before the window's end runs to its end
        set wend [expr {($T0 + $win)*1e-9}]
        append d [format "let ts = time\[length(time)-1\]\nif ts < %.6g\n  let te = ts + %.6g\n  delete all\n  stop when time > \$&te\n  resume\n" \
            [expr {$wend - ($TAIL + 0.5)*1e-9}] [expr {$TAIL*1e-9}]]
        append d [format "  meas tran dqt integ i(vd) from=\$&ts to=\$&te\n  meas tran qst integ i(vd) from=0 to=\$&ts\n  if abs(dqt) > %g & abs(dqt) > %g*abs(qst)\n    delete all\n    resume\n  end\nelse\n  if ts < %.6g\n    delete all\n    resume\n  end\nend\n" \
            $Q_TAIL $Q_TAIL_REL [expr {$wend*(1 - 1e-6)}]]
    }
    set ie [expr {$v1 > $v0 ? "rise" : "fall"}]; set oe [expr {$outrise ? "rise" : "fall"}]
    set vm [expr {$DELAY_TH*$vdd}]; set vl [expr {$SLEW_LO*$vdd}]; set vh [expr {$SLEW_HI*$vdd}]
    foreach m $what {
        switch -- $m {
            dl { append d "meas tran dl$id trig v(in$k) val=$vm $ie=1 targ v(o) val=$vm $oe=1\n" }
            tr { append d "meas tran tr$id trig v(o) val=[expr {$outrise ? $vl : $vh}] $oe=1 targ v(o) val=[expr {$outrise ? $vh : $vl}] $oe=1\n" }
            q {
                append d "let isup = i(vd)[join [lmap x $sides {string cat " + i(vin$x)"}] {}]\n"
                append d [format "meas tran q%s integ isup from=%.6gn\n" $id $T0]
            }
            qi { append d [format "meas tran qi%s integ i(vin%d) from=%.6gn\n" $id $k $T0] }
        }
    }
    append d "let w$id = time\[length(time)-1\]\nprint w$id\nlet v$id = v(o)\[length(time)-1\]\nprint v$id\n"
    append d "destroy all\n"
    if {$stop} { append d "delete all\n" }
    return $d
}

# the .control lines that run the transient of a characterization deck
proc char::tran_lines {} {
    variable TSTEP; variable TMAX; variable SPICE_OPTIONS; variable T0; variable TWIN
    return "$SPICE_OPTIONS\n[format "tran %gn %gn 0 %gn" $TSTEP [expr {$T0 + 2*$TWIN}] $TMAX]\n"
}

# The re-simulation's bench (kit/char/resim.tcl): one instance of a one-output cell for arc
# ARC = {pin sense sidestate}, named ID, with its own supply source vdID (VPWR and VPB), input
# source viID and load clID at output node oID.
# The input rises at T0 and falls at T0+TWIN: a linear ramp whose 20-80 % time is SLEW (ns).
# Returns {netlist-text measure-lines}: delays dl1/dl2 (50 %-50 %), transitions tr1/tr2
# (20-80 %), supply charge q1/q2 over each edge's window, output v1/v2 at each window's end.
proc char::instance {ci arc id slew load vdd} {
    variable T0; variable TWIN; variable SLEW_LO; variable SLEW_HI; variable DELAY_TH
    lassign $arc pin sense side
    set name [dict get $ci name]
    set ins [dict get $ci ins]; set out [lindex [dict get $ci outs] 0]
    set t1 $T0; set t2 [expr {$T0 + $TWIN}]; set tend [expr {$T0 + 2*$TWIN}]
    set ramp [expr {$slew / ($SLEW_HI - $SLEW_LO)}]
    set map [dict merge [supmap $ci vd$id] [dict create $out o$id $pin i$id]]
    set q 0
    foreach p $ins {
        if {$p ne $pin} { dict set map $p [expr {(($side >> $q) & 1) ? "vd$id" : "0"}] }
        incr q
    }
    set d "Vd$id vd$id 0 $vdd\n"
    append d [format "Vi%s i%s 0 PWL(0 0 %.6gn 0 %.6gn %s %.6gn %s %.6gn 0)\n" $id $id \
        $t1 [expr {$t1+$ramp}] $vdd $t2 $vdd [expr {$t2+$ramp}]]
    append d "X$id [lmap p [dict get $ci rcports] {dict get $map $p}] $name\n"
    append d "Cl$id o$id 0 ${load}p\n"
    set oe1 [expr {$sense eq "positive_unate" ? "rise" : "fall"}]
    set oe2 [expr {$oe1 eq "rise" ? "fall" : "rise"}]
    set vm [expr {$DELAY_TH*$vdd}]; set vl [expr {$SLEW_LO*$vdd}]; set vh [expr {$SLEW_HI*$vdd}]
    set meas {}
    foreach {e ie oe} [list 1 rise $oe1 2 fall $oe2] {
        lappend meas "meas tran dl${e}_$id trig v(i$id) val=$vm $ie=1 targ v(o$id) val=$vm $oe=1"
        if {$oe eq "rise"} {
            lappend meas "meas tran tr${e}_$id trig v(o$id) val=$vl rise=1 targ v(o$id) val=$vh rise=1"
        } else {
            lappend meas "meas tran tr${e}_$id trig v(o$id) val=$vh fall=1 targ v(o$id) val=$vl fall=1"
        }
    }
    lappend meas [format "meas tran q1_%s integ i(vd%s) from=%.6gn to=%.6gn" $id $id $t1 $t2]
    lappend meas [format "meas tran q2_%s integ i(vd%s) from=%.6gn to=%.6gn" $id $id $t2 $tend]
    lappend meas [format "meas tran v1_%s find v(o%s) at=%.6gn" $id $id [expr {$t2 - 0.001}]]
    lappend meas [format "meas tran v2_%s find v(o%s) at=%.6gn" $id $id [expr {$tend - 0.001}]]
    return [list $d $meas]
}

# --- delays before and after a change of the netlists or the method ---------------------------
# every timing arc's cell_rise and cell_fall of every cell of LIB (read_liberty's dict) at slew S
# (ns) and load C (pF): {cell {arc {rise fall} ...} ...}, arc "OUT<-PIN TYPE" (a missing table: "")
proc char::delay_points {lib s c} {
    set out [dict create]
    dict for {cell cd} $lib {
        dict for {key tab} [dict get $cd tables] {
            lassign $key op ip tn
            if {$tn ni {cell_rise cell_fall}} continue
            dict set out $cell "$op<-$ip" $tn [bilinear $tab $s $c]
        }
    }
    return $out
}
# the TSV a report reads its "before" delays from: cell arc rise fall (ns, "-" when absent)
proc char::delay_tsv {pts} {
    set s ""
    dict for {cell arcs} $pts {
        dict for {arc d} $arcs {
            append s [format "%s\t%s\t%s\t%s\n" $cell $arc \
                [expr {[dict exists $d cell_rise] ? [format %.5f [dict get $d cell_rise]] : "-"}] \
                [expr {[dict exists $d cell_fall] ? [format %.5f [dict get $d cell_fall]] : "-"}]]
        }
    }
    return $s
}
proc char::read_delay_tsv {f} {
    set out [dict create]
    foreach l [split [slurp $f] "\n"] {
        if {$l eq "" || [string index $l 0] eq "#"} continue
        lassign [split $l "\t"] cell arc r fl
        if {$r ne "-"} { dict set out $cell $arc cell_rise $r }
        if {$fl ne "-"} { dict set out $cell $arc cell_fall $fl }
    }
    return $out
}
# a Markdown table of the change of every arc's delays of CELLS from BEFORE to NOW (delay_points)
proc char::delay_change_md {before now cells} {
    set s "| cell | arc | rise before ns | rise now ns | change | fall before ns | fall now ns | change |\n|[string repeat {---|} 8]\n"
    foreach cell $cells {
        if {![dict exists $now $cell]} continue
        dict for {arc d} [dict get $now $cell] {
            set row [list $cell $arc]
            foreach t {cell_rise cell_fall} {
                set b [expr {[dict exists $before $cell $arc $t] ? [dict get $before $cell $arc $t] : ""}]
                set n [expr {[dict exists $d $t] ? [dict get $d $t] : ""}]
                lappend row [expr {$b eq "" ? "-" : [format %.4f $b]}] [expr {$n eq "" ? "-" : [format %.4f $n]}] \
                    [expr {$b eq "" || $n eq "" || $b == 0 ? "-" : [format "%+.1f %%" [expr {100.0*($n-$b)/$b}]]}]
            }
            append s "| [join $row { | }] |\n"
        }
    }
    return $s
}
# the section of a report that shows the change of every delay of CELLS since the R+C netlists
# counted each coupling capacitance once: BEFORE, the delays of 555d456's Liberty (delay_tsv's
# file); LIB, read_liberty's dict of this run's; at slew S (ns) and load C (pF)
proc char::delay_change_section {lib before cells s c} {
    set b [read_delay_tsv $before]
    set t "\n## Delays since the capacitance fix\n\n"
    append t "Every arc's delay at $s ns and [expr {$c*1000}] fF, tt_025C_1v80: before, from `[file tail $before]`\n"
    append t "(the Liberty of 555d456, whose R+C netlists counted each coupling capacitance twice and dropped the\n"
    append t "capacitors of the nets Magic's extresist renamed), and now: every capacitance counted once (zvqa\n"
    append t "parasitics), characterized by the method that reports/char_method.md compares with 555d456's on\n"
    append t "the same netlists (every Liberty entry within 1 % or its floor of that method's).\n\n"
    append t [delay_change_md $b [delay_points $lib $s $c] $cells]
    return $t
}
