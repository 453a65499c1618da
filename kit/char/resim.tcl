#!/usr/bin/env tclsh
# Re-simulation check: for every cell with timing in LIB, its first arc (a clocked cell: its clock
# arc, evaluate and precharge; a flip-flop: CLK -> Q, Q rising and falling) is simulated afresh on
# the extracted R+C netlist at an input slew and a load that lie between grid points, and the
# measured cell_rise, cell_fall, rise_transition and fall_transition must each lie within
# TOL of the Liberty's value there (bilinear interpolation, kit/char/common.tcl).
#   usage: tclsh kit/char/resim.tcl CORNER LIB RUNDIR CELL...
# Prints one line per cell: PASS|FAIL zv7t__<cell> resim <corner> <detail>, or NA for a cell with
# no timing arc (tie, switch, physical cell). RUNDIR: this run's own folder (decks, netlists).
# One ngspice process per call (models loaded once), every cell an instance in one circuit.
source [file join [file dirname [file normalize [info script]]] common.tcl]
# the clocked bench (char::dyn_instance, char::dyn_pulse)
source [file join [file dirname [file normalize [info script]]] char.tcl]

namespace eval char {
    variable RESIM_TOL [spec::num resim.tolerance]
    # the point: geometric middle of slew cell (3,4) and of load cell (2,3) of the grid
    variable RESIM_CELL {3 2}
}

proc char::resim {corner libf rdir cells} {
    variable RESIM_TOL; variable RESIM_CELL; variable TSTEP; variable T0; variable TWIN
    set cn [corner $corner]
    set vdd [dict get $cn vdd]
    set lib [read_liberty $libf]
    file mkdir $rdir
    set d "* zv7t re-simulation check [dict get $cn name] against $libf (kit/char/resim.tcl)\n"
    # the model library line once every cell's netlist is known (kit/zvqa.tcl spice_models)
    append d "@MODELS@\n$::char::SOLVER\n"
    set nets {}
    append d ".temp [dict get $cn temp]\n"
    set meas {}
    set todo {}
    foreach cell $cells {
        set ci [cellinfo $cell [file join $rdir $cell]]
        set kind [kind $ci]
        if {$kind ni {comb clocked flop}} {
            lappend todo [list $cell na [dict get {tie "a tie cell: a constant, no timing arc" switch "a power switch: no signal timing arc" physical "no signal output: no timing arc"} $kind]]
            continue
        }
        set name [dict get $ci name]
        if {![dict exists $lib $name]} { lappend todo [list $cell missing]; continue }
        lassign $RESIM_CELL si li
        set sl [slews]; set ld [loads $cell]
        set slew [num [expr {sqrt([lindex $sl $si]*[lindex $sl $si+1])}]]
        set load [num [expr {sqrt([lindex $ld $li]*[lindex $ld $li+1])}]]
        append d ".include [dict get $ci rc]\n"
        lappend nets [dict get $ci rc]
        if {$kind eq "comb"} {
            set arc [lindex [arcs $ci] 0]
            lassign [instance $ci $arc r_$cell $slew $load $vdd] net m
        } elseif {$kind eq "flop"} {
            # a flip-flop: CLK -> Q on the measured rising edge, Q rising (instance r_) and
            # falling (f_), each from the other value clocked in before (kit/char/char.tcl)
            set clk [dict get $ci clock]; set m [llength [dict get $ci data]]
            set v1 ""; set v0 ""
            for {set i 0} {$i < (1<<$m)} {incr i} {
                set q [lindex [dict get $ci truth] $i 0]
                if {$q eq "1" && $v1 eq ""} { set v1 [vec_bits $i $m] }
                if {$q eq "0" && $v0 eq ""} { set v0 [vec_bits $i $m] }
            }
            set vm [expr {$::char::DELAY_TH*$vdd}]; set vl [expr {$::char::SLEW_LO*$vdd}]; set vh [expr {$::char::SLEW_HI*$vdd}]
            set net ""; set m {}
            foreach e {1 2} id [list r_$cell f_$cell] old [list $v0 $v1] new [list $v1 $v0] oe {rise fall} {
                # the edge's waves ({t v} points, ns) as PWL text
                set w [dict map {p pts} [char::ff_edge_waves $ci $old $new $slew $vdd] {join [lmap pt $pts {format "%.12gn %.12g" {*}$pt}]}]
                append net [char::ff_instance $ci $id $w $load $vdd]
                lappend m "meas tran dl${e}_r_$cell trig v(i${id}_$clk) val=$vm rise=2 targ v(o$id) val=$vm $oe=1"
                lappend m [expr {$oe eq "rise" ? "meas tran tr${e}_r_$cell trig v(o$id) val=$vl rise=1 targ v(o$id) val=$vh rise=1" : \
                    "meas tran tr${e}_r_$cell trig v(o$id) val=$vh fall=1 targ v(o$id) val=$vl fall=1"}]
            }
            set arc [list $clk positive_unate edge]
        } else {
            # a clocked cell: its clock arc, evaluate (X rises) and precharge (X falls)
            set clk [dict get $ci clock]
            set arc [lsearch -inline -index 0 [arcs $ci] $clk]
            set id r_$cell
            dict set ci vdd $vdd
            set net [char::dyn_instance $ci $arc $id $load $vdd]
            regsub {PULSE\([^)]*\)} $net "PULSE([char::dyn_pulse $slew $vdd])" net
            set vm [expr {$::char::DELAY_TH*$vdd}]; set vl [expr {$::char::SLEW_LO*$vdd}]; set vh [expr {$::char::SLEW_HI*$vdd}]
            set m [list "meas tran dl1_$id trig v(i$id) val=$vm rise=1 targ v(o$id) val=$vm rise=1" \
                "meas tran tr1_$id trig v(o$id) val=$vl rise=1 targ v(o$id) val=$vh rise=1" \
                "meas tran dl2_$id trig v(i$id) val=$vm fall=1 targ v(o$id) val=$vm fall=1" \
                "meas tran tr2_$id trig v(o$id) val=$vh fall=1 targ v(o$id) val=$vl fall=1"]
            set arc [list $clk positive_unate clocked]
        }
        append d $net
        lappend meas {*}$m
        lappend todo [list $cell $ci $arc $slew $load]
    }
    append d ".control\nset noaskquit\nset num_threads=1\n"
    append d [tran_lines]
    append d [join $meas "\n"]\n.endc\n.end\n
    set d [string map [list @MODELS@ ".lib [spice_models $nets] [dict get $cn process]"] $d]
    set vals {}
    if {[llength $meas]} {
        set deck [file join $rdir resim.spice]
        spit $deck $d
        set vals [spice_values [ngspice $deck]]
    }
    set out {}
    foreach t $todo {
        lassign $t cell ci arc slew load
        set name zv7t__$cell
        if {$ci eq "missing"} { lappend out "FAIL $name resim $corner: no cell $name in $libf"; continue }
        if {$ci eq "na"} { lappend out "NA $name resim $corner: $arc"; continue }
        lassign $arc pin sense how
        set outp [lindex [dict get $ci outs] 0]
        # a clocked cell's clock: the output rises on the clock's rise (1) and falls on its fall (2)
        set rise_e [expr {$sense eq "positive_unate" ? 1 : 2}]
        set fall_e [expr {3 - $rise_e}]
        set errs {}; set info {}
        set worst 0.0
        foreach {tn key} [list cell_rise dl${rise_e} cell_fall dl${fall_e} rise_transition tr${rise_e} fall_transition tr${fall_e}] {
            set tk "$outp $pin $tn"
            if {![dict exists $lib $name tables $tk]} { lappend errs "no $tn table for $pin->$outp"; continue }
            set want [bilinear [dict get $lib $name tables $tk] $slew $load]
            set mk ${key}_r_[string tolower $cell]
            if {![dict exists $vals $mk]} { lappend errs "$tn not measured (see $rdir/resim.log)"; continue }
            set got [expr {[dict get $vals $mk]*1e9}]
            set err [expr {($got - $want)/$want}]
            set worst [expr {max($worst, abs($err))}]
            set txt [format "%s sim %.4f lib %.4f ns (%+.1f%%)" $tn $got $want [expr {100*$err}]]
            lappend info $txt
            if {abs($err) > $RESIM_TOL} { lappend errs $txt }
        }
        set where "$corner arc $pin->$outp at slew $slew ns, load $load pF"
        if {[llength $errs]} {
            lappend out "FAIL $name resim $where: outside [expr {round(100*$RESIM_TOL)}]%: [join $errs {; }]"
        } else {
            lappend out [format "PASS %s resim %s: worst %.1f%% (tol %d%%): %s" $name $where [expr {100*$worst}] [expr {round(100*$RESIM_TOL)}] [join $info {; }]]
        }
    }
    return $out
}

if {[info script] eq $argv0} {
    if {[llength $argv] < 4} { puts stderr "usage: tclsh kit/char/resim.tcl CORNER LIB RUNDIR CELL..."; exit 2 }
    if {[catch {char::resim [lindex $argv 0] [lindex $argv 1] [lindex $argv 2] [lrange $argv 3 end]} r]} {
        puts "ERROR resim [lindex $argv 0] [lindex $argv 1]: $r"
        exit 1
    }
    puts [join $r "\n"]
}
