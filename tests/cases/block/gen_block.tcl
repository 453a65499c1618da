#!/usr/bin/env tclsh
# Generator of the zv7t test block: structural Verilog that uses every cell of the library, with an
# always-on region and a switched region.
# usage: tclsh gen_block.tcl OUT.v LEF [LIBERTY]
# Reads the library at build time, so a new cell joins the block by being in the library. Every
# rule below reads the LEF (pins, directions, USE) or the Liberty; no cell is named here.
#   - cells with no signal pins (tap, fill, the switched-row tap) are physical only: the flow inserts
#     them (taps at the latch-up distance, fills in every gap); listed in the header, not instantiated;
#   - power switches: a Liberty group with `switch_cell_type` whose internal_power pg_pin names its
#     input supply in `pg_function` and whose control pin has `switch_pin : true` (libread::
#     lib_switch_cells). The flow inserts them, sized per virtual rail (flow/block.tcl); the
#     generator gives their control net (the line `// switch control: NET` of the header) and a
#     primary input named after the control pin, through an always-on buffer;
#   - a cell with a true-supply pin (a LEF supply pin named as the template's KAPWR) belongs in the
#     switched region. The Liberty says what it is: `always_on : true` (an always-on cell: it carries
#     a switched-region signal out of the region) or `retention_cell` (a retention flop: its
#     `retention_pin (save|restore, ...)` pins come from primary inputs named after the class,
#     through always-on buffers; its data input takes a switched-region signal, its output leaves
#     through an always-on cell). A true-supply cell the Liberty gives neither role stops the
#     generator with an error;
#   - cells with outputs but no inputs (tie cells) are sources: each drives a buffer tree;
#   - clock pins (an input named CLK, the kit's convention, or `clock : true` in the Liberty) hang
#     from one clock net: primary input `clk` through a tree of buffers, at most CLK_FANOUT sinks
#     each; a cell with a clock pin is never a tree cell, its data inputs join the chains;
#   - cells with inputs and outputs are logic. Buffers (Liberty function equal to the input) build
#     the fan-out trees; every logic cell, in turn, builds the inverter/buffer chains hanging from
#     the tree leaves. Generic rule for any logic cell whose function the generator does not know
#     (more than one input, several outputs, or no Liberty yet): its first input continues the chain,
#     its other inputs take recent chain outputs (at most SIDE_FANOUT side inputs each), its
#     first output continues the chain and any further output becomes a primary output.
# Regions: the clock tree and the control buffers are the ALWAYS-ON region (names u<N>): what must
# run while the switched region sleeps. The data logic is the SWITCHED region (names sw_u<N>; the
# flow places every sw_* instance in the switched rows and every other in the always-on rows): the
# sources, the fan-out trees, the chains (every logic cell, the domino cells among them), the
# retention flops and the always-on cells. Chain ends leave the block as primary outputs; N_RET of
# them feed the retention flops instead, whose outputs leave through the always-on cells (at least
# one instance of every always-on cell; one more for each retention flop). (With the trees in the
# always-on rows, every chain input crossed into the switched rows and the router, on met1..met3,
# was left with 16..20 violations at domino pins after 8 iterations.)
# Size: sources = N_IN primary inputs + one instance of every tie cell; each source feeds a tree of
# DEPTH levels with FANOUT; each leaf feeds a chain of CHAIN cells ending in a primary output.
# CHAIN was 8 (333 instances, 20 of every domino cell): the detailed router then needed about
# 40 minutes on six threads to reach 0 violations, because the domino cells' input pins sit in
# one row 0.34 apart (their met1 landings conflict). With 2 (121 instances, 5 of each) it
# converges in about 2.5 minutes on two threads. Pins that land together are the cells' fix.
# With the switched domain: 128 instances (+ the flow's headers), about 80 s of OpenROAD on two cores.
set N_IN 6
set FANOUT 2
set DEPTH 2
set CHAIN 2
set CLK_FANOUT 8
set N_RET 2        ;# instances of every retention cell
set TOP zv7t_block

set here [file dirname [info script]]
source [file join $here .. .. .. flow libread.tcl]
source [file join $here .. .. .. template zv7t.tcl]
lassign $argv out lef lib
set macros [libread::lef_macros $lef]
set funcs [libread::lib_functions $lib]
set switches [libread::lib_switch_cells $lib]
set aoncells [libread::lib_cells_with $lib always_on]
set retcells [libread::lib_cells_with $lib retention_cell]
set retpins [libread::lib_retention_pins $lib]

set clockpins [libread::lib_clock_pins $lib]
proc is_clock {cell pin} {
    global clockpins
    return [expr {$pin eq "CLK" || ([dict exists $clockpins $cell] && $pin in [dict get $clockpins $cell])}]
}
proc has_true_supply {m} { expr {[lsearch -index 0 [libread::supply_pins $m] $::zv7t::KAPWR] >= 0} }
set physical {}; set sources {}; set logic {}; set buffers {}; set clocked {}; set untimed {}
set swcells {}; set always_on {}; set retention {}
foreach name [lsort [dict keys $macros]] {
    set m [dict get $macros $name]
    lassign [libread::signal_pins $m] ins outs
    if {[llength $ins] == 0 && [llength $outs] == 0} { lappend physical $name; continue }
    if {[dict exists $switches $name]} { lappend swcells $name; continue }
    if {[has_true_supply $m]} {
        if {$name in $aoncells} {
            if {[llength $ins] != 1 || [llength $outs] != 1} { puts stderr "gen_block: always-on cell $name: one input and one output expected"; exit 1 }
            lappend always_on $name; continue
        }
        if {$name in $retcells} {
            if {![dict exists $retpins $name save] || ![dict exists $retpins $name restore]} {
                puts stderr "gen_block: retention cell $name: the Liberty names no retention_pin save and restore"; exit 1
            }
            lappend retention $name; continue
        }
        puts stderr "gen_block: $name has a true-supply pin ($::zv7t::KAPWR) but its Liberty makes it neither a switch (switch_cell_type), an always-on cell (always_on) nor a retention cell (retention_cell)"
        exit 1
    }
    if {![dict exists $funcs $name]} { lappend untimed $name }
    if {[llength $ins] == 0} { lappend sources $name; continue }
    lappend logic $name
    if {[llength [lmap p $ins {if {![is_clock $name $p]} continue; set p}]]} { lappend clocked $name; continue }
    if {[llength $ins] == 1 && [llength $outs] == 1 && [dict exists $funcs $name [lindex $outs 0]]} {
        set f [string trim [dict get $funcs $name [lindex $outs 0]]]
        while {[regexp {^\((.*)\)$} $f -> inner]} { set f [string trim $inner] }
        if {$f eq [lindex $ins 0]} { lappend buffers $name }
    }
}
if {[llength $logic] == 0} { puts stderr "gen_block: $lef: no logic cell"; exit 1 }
set treecells [expr {[llength $buffers] ? $buffers : [lmap c $logic {if {$c in $clocked} continue; set c}]}]
if {![llength $treecells]} { puts stderr "gen_block: $lef: no cell without a clock pin to build trees"; exit 1 }
if {([llength $always_on] || [llength $retention]) && ![llength $swcells]} {
    puts stderr "gen_block: cells with a true supply but no power switch (switch_cell_type) in $lib: no switched region can be built"; exit 1
}
if {[llength $swcells] && ![llength $always_on]} {
    puts stderr "gen_block: no always-on cell (always_on : true) to carry a signal out of the switched region"; exit 1
}

set insts {}     ;# lines of instances
set nets {}
set ports_in {}; set ports_out {}
set use [dict create]
set region [dict create]   ;# cell -> {always-on n, switched n}
set nn 0; set ni 0
proc newnet {} { global nn; return "n[incr nn]" }
# instance name: always-on u<N>, switched sw_u<N>
proc iname {cell sw} {
    global ni region
    dict incr region [expr {$sw ? "switched" : "always-on"}]
    return [expr {$sw ? "sw_u[incr ni]" : "u[incr ni]"}]
}
set srcnets {}
for {set i 0} {$i < $N_IN} {incr i} { lappend ports_in "in$i"; lappend srcnets "in$i" }
foreach s $sources {
    lassign [libread::signal_pins [dict get $macros $s]] ins outs
    set conns {}
    foreach o $outs { set n [newnet]; lappend conns ".$o\($n\)"; lappend srcnets $n }
    lappend insts "  $s [iname $s 1] ([join $conns {, }]);"
    dict incr use $s
}
set side 0
set clksinks 0
set SIDE_FANOUT 2
set recent {}; set sidefan [dict create]
proc place {cell innet {first ""} {sw 0}} {
    # instantiate cell with its first data input on innet, clock pins on clock sinks; returns its
    # first output net (new, or first)
    global macros insts ni srcnets side ports_out use clksinks
    lassign [libread::signal_pins [dict get $macros $cell]] ins outs
    set data {}
    set conns {}
    foreach p $ins {
        if {[is_clock $cell $p]} { lappend conns ".$p\(clk_s[incr clksinks]\)" } else { lappend data $p }
    }
    lappend conns ".[lindex $data 0]($innet)"
    # side inputs: recent outputs of the chains (each feeding at most SIDE_FANOUT side inputs),
    # so that no net fans out across the block; the block's sources only while there are none
    foreach p [lrange $data 1 end] {
        set n ""
        foreach r [lreverse $::recent] {
            if {$r ne $innet && [dict get $::sidefan $r] < $::SIDE_FANOUT} { set n $r; break }
        }
        if {$n eq ""} {
            set n [lindex $srcnets [expr {$side % [llength $srcnets]}]]; incr side
        } else {
            dict incr ::sidefan $n
        }
        lappend conns ".$p\($n\)"
    }
    if {$first eq ""} { set first [newnet] }
    lappend ::recent $first; dict set ::sidefan $first 0
    if {[llength $::recent] > 16} { set ::recent [lrange $::recent end-15 end] }
    lappend conns ".[lindex $outs 0]($first)"
    foreach p [lrange $outs 1 end] {
        set o "out[llength $ports_out]"; lappend ports_out $o; lappend conns ".$p\($o\)"
    }
    lappend insts "  $cell [iname $cell $sw] ([join $conns {, }]);"
    dict incr use $cell
    return $first
}
# the chain ends kept inside the switched region: the retention flops' data inputs and the
# always-on cells that have no retention flop to follow
set nret [expr {[llength $retention] * $N_RET}]
set nkeep [expr {max($nret, [llength $always_on])}]
set nleaves [expr {([llength $srcnets]) * int(pow($FANOUT, $DEPTH))}]
if {$nkeep > $nleaves} { puts stderr "gen_block: $nkeep chain ends wanted for the retention flops and always-on cells, $nleaves chains"; exit 1 }
set kt 0; set kc 0
set kept {}
set k 0
foreach root $srcnets {
    set level [list $root]
    for {set d 0} {$d < $DEPTH} {incr d} {
        set next {}
        foreach n $level {
            for {set f 0} {$f < $FANOUT} {incr f} {
                lappend next [place [lindex $treecells [expr {$kt % [llength $treecells]}]] $n "" 1]; incr kt
            }
        }
        set level $next
    }
    foreach n $level {
        # chains spread the kept ends over the sources (every nleaves/nkeep-th chain)
        set keep [expr {$nkeep && [llength $kept] < $nkeep && $k % ($nleaves / $nkeep) == 0}]
        incr k
        if {$keep} { set o [newnet]; lappend kept $o } else { set o "out[llength $ports_out]"; lappend ports_out $o }
        for {set c 1} {$c <= $CHAIN} {incr c} {
            set n [place [lindex $logic [expr {$kc % [llength $logic]}]] $n [expr {$c == $CHAIN ? $o : ""}] 1]; incr kc
        }
    }
}
foreach c [concat $sources $logic] {
    if {![dict exists $use $c]} { puts stderr "gen_block: cell $c not used (block too small)"; exit 1 }
}

# control inputs: a primary input named after each control pin (the switches' control, the
# retention classes), through an always-on buffer of the always-on region
set cb [lindex $treecells 0]
lassign [libread::signal_pins [dict get $macros $cb]] bins bouts
set ctl [dict create]
proc control {port} {
    global cb bins bouts insts use ports_in ctl
    if {[dict exists $ctl $port]} { return [dict get $ctl $port] }
    lappend ports_in $port
    set n "${port}_aon"
    lappend insts "  $cb [iname $cb 0] (.[lindex $bins 0]($port), .[lindex $bouts 0]($n));"
    dict incr use $cb
    dict set ctl $port $n
    return $n
}
set swctl ""
if {[llength $swcells]} {
    set cpins [lsort -unique [lmap c $swcells {dict get $switches $c control}]]
    if {[llength $cpins] != 1} { puts stderr "gen_block: switch cells with different control pins ([join $cpins {, }])"; exit 1 }
    set swctl [control [string tolower [lindex $cpins 0]]]
}
# retention flops (switched region): data from a kept chain end, clock from the clock tree, the
# retention pins from their controls, other inputs from recent chain outputs; output -> always-on
set k 0
set aonin {}
foreach c $retention {
    lassign [libread::signal_pins [dict get $macros $c]] ins outs
    set rp [dict get $retpins $c]
    for {set r 0} {$r < $N_RET} {incr r} {
        set conns {}
        set data {}
        foreach p $ins {
            if {[is_clock $c $p]} {
                lappend conns ".$p\(clk_s[incr clksinks]\)"
            } elseif {$p eq [dict get $rp save]} {
                lappend conns ".$p\([control save]\)"
            } elseif {$p eq [dict get $rp restore]} {
                lappend conns ".$p\([control restore]\)"
            } else { lappend data $p }
        }
        lappend conns ".[lindex $data 0]([lindex $kept $k])"; incr k
        foreach p [lrange $data 1 end] { lappend conns ".$p\([lindex $::recent end]\)" }
        set q [newnet]
        lappend conns ".[lindex $outs 0]($q)"
        foreach p [lrange $outs 1 end] { set o "out[llength $ports_out]"; lappend ports_out $o; lappend conns ".$p\($o\)" }
        lappend insts "  $c [iname $c 1] ([join $conns {, }]);"
        dict incr use $c
        lappend aonin $q
    }
}
# the rest of the kept chain ends, for the always-on cells no retention flop feeds
foreach n [lrange $kept $k end] { lappend aonin $n }
# always-on cells (switched region, on the true supply): each carries one signal out of the region
set k 0
foreach n $aonin {
    set c [lindex $always_on [expr {$k % [llength $always_on]}]]; incr k
    lassign [libread::signal_pins [dict get $macros $c]] ins outs
    set o "out[llength $ports_out]"; lappend ports_out $o
    lappend insts "  $c [iname $c 1] (.[lindex $ins 0]($n), .[lindex $outs 0]($o));"
    dict incr use $c
}
foreach c [concat $always_on $retention] {
    if {![dict exists $use $c]} { puts stderr "gen_block: cell $c not used"; exit 1 }
}

# the clock tree: clk -> buffers -> sinks clk_s1..N; each buffer drives at most CLK_FANOUT loads
set clkwires {}
if {$clksinks} {
    lappend ports_in clk
    set alias [dict create]
    set level {}
    for {set k 1} {$k <= $clksinks} {incr k} { lappend level clk_s$k }
    set lv 0
    # group the loads of a level; one buffer per group, its output net replaces the group's nets
    while {[llength $level] > 1} {
        incr lv
        set up {}
        for {set i 0} {$i < [llength $level]} {incr i $CLK_FANOUT} {
            set g [expr {$i / $CLK_FANOUT}]
            set in "clk_l${lv}_${g}_i"; set o "clk_l${lv}_${g}"
            foreach item [lrange $level $i [expr {$i + $CLK_FANOUT - 1}]] { dict set alias $item $o }
            lappend insts "  $cb [iname $cb 0] (.[lindex $bins 0]($in), .[lindex $bouts 0]($o));"
            dict incr use $cb
            lappend clkwires $o
            lappend up $in
        }
        set level $up
    }
    dict set alias [lindex $level 0] clk
    set insts [lmap l $insts {
        foreach {from to} $alias { set l [string map [list "($from)" "($to)"] $l] }
        set l
    }]
}

set s "// $TOP: generated by tests/cases/block/gen_block.tcl from [file tail $lef]"
append s [expr {$lib ne "" ? " and [file tail $lib]" : ""}] ". Do not edit.\n"
append s "// sources (tie cells): [join $sources {, }]\n// logic cells: [join $logic {, }]\n"
append s "// buffers (tree cells): [join $treecells {, }]\n"
append s "// physical only, inserted by the flow: [join $physical {, }]\n"
append s "// clocked (clock pins on clk, $clksinks sinks): [join [concat $clocked $retention] {, }]\n"
if {[llength $swcells]} {
    append s "// power switches, inserted by the flow on every virtual rail: [join $swcells {, }]\n"
    append s "// switch control: $swctl\n"
}
if {[llength $always_on]} { append s "// always-on cells (switched region, carry its signals out): [join $always_on {, }]\n" }
if {[llength $retention]} { append s "// retention cells (switched region, $N_RET each; save/restore from always-on buffers): [join $retention {, }]\n" }
append s "// regions: [join [lmap {k v} $region {format "%s %d" $k $v}] {, }] instances (switched: sw_*)\n"
if {[llength $untimed]} {
    append s "// NO LIBERTY TIMING YET for [join $untimed {, }]: placed and routed from the LEF; STA waits\n"
    append s "//   for their Liberty and reports them as unconstrained\n"
}
append s "// instances:"
dict for {c k} $use { append s " $c=$k" }
append s "\nmodule $TOP ([join [concat $ports_in $ports_out] {, }]);\n"
foreach p $ports_in { append s "  input $p;\n" }
foreach p $ports_out { append s "  output $p;\n" }
for {set i 1} {$i <= $nn} {incr i} { append s "  wire n$i;\n" }
foreach w $clkwires { append s "  wire $w;\n" }
dict for {p n} $ctl { append s "  wire $n;\n" }
append s [join $insts "\n"] "\nendmodule\n"
file mkdir [file dirname $out]
set h [open $out.tmp w]; puts -nonewline $h $s; close $h
file rename -force $out.tmp $out
puts "gen_block: $out: [dict size $use] cell types, [expr {$ni}] instances ([join [lmap {k v} $region {format "%s %d" $k $v}] {, }]), [llength $ports_in] inputs, [llength $ports_out] outputs"
