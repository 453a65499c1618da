# Parasitic capacitance of the R+C netlist, counted once.
# Magic's R+C recipe (extresist + ext2spice extresist on) adds each net's coupling capacitance to
# its sub-nodes' substrate capacitance while ext2spice keeps the coupling capacitors too, and a net
# that extresist renames (a_X_Y#) loses its coupling capacitors. pex::fix rebuilds every capacitor
# of the R+C netlist from Magic's lumped extraction of the same cell (extract all; ext2spice
# cthresh 0): each net's substrate capacitance spread over its resistor-network nodes in the
# proportions extresist gave them, each coupling capacitor between the two nets' root nodes.
# pex::compare is the check: per net, the total of every capacitor touching it in the R+C netlist
# against the lumped one (spec parasitics.tolerance, parasitics.floor), and no negative capacitor.
namespace eval pex {}

# value of a SPICE capacitance in fF ("0.02855f", "1.2e-16", "3p"); "" when it is no number
proc pex::fF {v} {
    set mult [dict create f 1.0 a 1e-3 p 1e3 n 1e6 u 1e9]
    if {[regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?\d+)?)([fapnu]?)F?$} $v -> x u]} {
        if {![string is double -strict $x]} { return "" }
        if {$u eq ""} { return [expr {$x * 1e15}] }
        return [expr {$x * [dict get $mult [string tolower $u]]}]
    }
    return ""
}

# the elements of a SPICE netlist text: dict caps {{name a b fF lineno} ...} nodes {node ...}
# (every node of a device, resistor or capacitor); an element line it cannot read is an error
# naming FILE and the line
proc pex::parse {text file} {
    set caps {}; set nodes [dict create]
    set n 0
    foreach l [split [regsub -all {\n\+} $text " "] "\n"] {
        incr n
        set w [regexp -all -inline {\S+} $l]
        if {![llength $w]} continue
        switch -regexp -- [string index [lindex $w 0] 0] {
            {[Cc]} {
                if {[llength $w] < 4 || [set v [fF [lindex $w 3]]] eq ""} { error "$file:$n: unreadable capacitor line '$l'" }
                lappend caps [list [lindex $w 0] [lindex $w 1] [lindex $w 2] $v $n]
                foreach x [lrange $w 1 2] { dict set nodes $x 1 }
            }
            {[Rr]} {
                if {[llength $w] < 4} { error "$file:$n: unreadable resistor line '$l'" }
                foreach x [lrange $w 1 2] { dict set nodes $x 1 }
            }
            {[Xx]} {
                # a device: drain gate source bulk, then its model
                if {[llength $w] < 6} { error "$file:$n: unreadable device line '$l'" }
                foreach x [lrange $w 1 4] { dict set nodes $x 1 }
            }
            {[*.]} {}
            default { error "$file:$n: unknown element line '$l'" }
        }
    }
    return [dict create caps $caps nodes [dict keys $nodes]]
}

# the net of an R+C node: NET.tK / NET.nK belong to NET, and a net extresist renamed (a_X_Y# in
# the lumped netlist) is found by its name with the '#' put back; NETS the lumped netlist's nets
proc pex::net_of {node nets} {
    set base [regsub {\.[nt]\d+$} $node ""]
    if {[dict exists $nets $base]} { return $base }
    if {[dict exists $nets $base#]} { return $base# }
    return ""
}

# per-net total capacitance (fF) of a parsed netlist: each capacitor counts once for each net
# it touches (one between two nodes of the same net counts once); MAP: node -> net ("" = itself)
proc pex::totals {caps {map {}}} {
    set t [dict create]
    foreach cp $caps {
        lassign $cp nm a b v
        set na [expr {[dict exists $map $a] ? [dict get $map $a] : $a}]
        set nb [expr {[dict exists $map $b] ? [dict get $map $b] : $b}]
        dict set t $na [expr {([dict exists $t $na] ? [dict get $t $na] : 0.0) + $v}]
        if {$nb ne $na} { dict set t $nb [expr {([dict exists $t $nb] ? [dict get $t $nb] : 0.0) + $v}] }
    }
    return $t
}

proc pex::slurpf {f what} {
    if {![file exists $f]} { error "$what $f missing" }
    if {[file size $f] == 0} { error "$what $f is empty" }
    set h [open $f]; set t [read $h]; close $h
    return $t
}

# the lumped netlist FILE parsed (parse), with nets (its nodes, a dict) and totals (per net, fF)
proc pex::lumped {f} {
    set l [parse [slurpf $f "lumped netlist"] $f]
    set nets [dict create]
    foreach n [dict get $l nodes] { dict set nets $n 1 }
    dict set l nets $nets
    dict set l totals [totals [dict get $l caps]]
    return $l
}
# the net (among NETS) of every node of the parsed R+C netlist R: {map stray}, map node -> net
# (a node of no net maps to itself and is listed in stray)
proc pex::node_nets {r nets} {
    set map [dict create]; set stray {}
    foreach n [dict get $r nodes] {
        set net [net_of $n $nets]
        if {$net eq ""} { lappend stray $n; set net $n }
        dict set map $n $net
    }
    return [list $map $stray]
}

# the check: R+C netlist RC against the lumped LUMP. Returns {ok summary problems}: problems one
# string each (a net off, a negative capacitor, a net missing on either side)
proc pex::compare {rc lump} {
    set tol [spec::num parasitics.tolerance]; set floor [spec::num parasitics.floor]
    set r [parse [slurpf $rc "R+C netlist"] $rc]
    set l [lumped $lump]
    set lt [dict get $l totals]
    lassign [node_nets $r [dict get $l nets]] map stray
    set rt [totals [dict get $r caps] $map]
    set bad {}
    foreach cp [dict get $r caps] {
        lassign $cp nm a b v ln
        if {$v < 0} { lappend bad [format "negative capacitor %s %s %s %.5f fF (%s:%d)" $nm $a $b $v [file tail $rc] $ln] }
    }
    foreach n [lsort $stray] { lappend bad "node $n of the R+C netlist belongs to no net of the lumped one" }
    set worst ""; set wr -1
    foreach net [lsort [concat [dict keys $lt] [dict keys $rt]]] {
        if {[info exists seen($net)]} continue
        set seen($net) 1
        set cl [expr {[dict exists $lt $net] ? [dict get $lt $net] : 0.0}]
        set cr [expr {[dict exists $rt $net] ? [dict get $rt $net] : 0.0}]
        set lim [expr {max($tol * $cl, $floor)}]
        set d [expr {$cr - $cl}]
        if {abs($d) > $lim} {
            lappend bad [format "net %s %.4f fF in the R+C netlist, %.4f fF lumped (%+.4f fF, %+.2f %%; limit %.4f fF)" \
                $net $cr $cl $d [expr {$cl > 0 ? 100.0 * $d / $cl : 0.0}] $lim]
        }
        if {abs($d) / $lim > $wr} { set wr [expr {abs($d) / $lim}]; set worst [format "%s %+.4f fF of %.4f" $net $d $cl] }
    }
    set nn [array size seen]
    set sum [format "%d nets, %d capacitors, worst %s (%.0f %% of its limit; limit max(%.0f %%, %s fF))" \
        $nn [llength [dict get $r caps]] $worst [expr {100 * max($wr, 0)}] [expr {100 * $tol}] $floor]
    return [list [expr {![llength $bad]}] $sum $bad]
}

# Rebuild the capacitors of the R+C netlist RC (rewritten in place) from the lumped netlist LUMP.
# SUB: the substrate net (the .ext file's `substrate` line). A net's substrate capacitance goes to
# its nodes in the proportions of the substrate capacitors extresist gave them (all of it on the
# root node when it gave none); a coupling capacitor joins the two nets' root nodes: the node
# named as the net, or for a renamed net its node with the largest substrate share.
proc pex::fix {rc lump sub} {
    set text [slurpf $rc "R+C netlist"]
    set r [parse $text $rc]
    set l [lumped $lump]
    if {![dict exists $l nets $sub]} { error "$lump: no substrate net $sub" }
    lassign [node_nets $r [dict get $l nets]] map stray
    if {[llength $stray]} { error "$rc: node [lindex [lsort $stray] 0] belongs to no net of $lump" }
    set members [dict create]
    foreach n [lsort [dict get $r nodes]] { dict lappend members [dict get $map $n] $n }
    set netof [dict create]
    dict for {net ns} $members { foreach n $ns { dict set netof $n $net } }
    # the substrate shares extresist gave each node
    set w [dict create]
    foreach cp [dict get $r caps] {
        lassign $cp nm a b v
        foreach {x y} [list $a $b $b $a] {
            if {[dict get $netof $y] eq $sub && [dict get $netof $x] ne $sub && $v > 0} {
                dict set w $x [expr {([dict exists $w $x] ? [dict get $w $x] : 0.0) + $v}]
            }
        }
    }
    set root [dict create]
    dict for {net ns} $members {
        set bare [string trimright $net #]
        if {$bare in $ns} { dict set root $net $bare; continue }
        set best [lindex $ns 0]; set bw -1
        foreach n $ns { if {[dict exists $w $n] && [dict get $w $n] > $bw} { set best $n; set bw [dict get $w $n] } }
        dict set root $net $best
    }
    set out {}
    set k 0
    foreach cp [dict get $l caps] {
        lassign $cp nm a b v
        if {$b eq $sub && $a ne $sub} { lassign [list $b $a] a b }
        foreach x [list $a $b] { if {![dict exists $members $x]} { error "$rc: net $x of $lump has no node in the R+C netlist" } }
        if {$a eq $sub && $b ne $sub} {
            # substrate capacitance of net b, by the shares of its nodes
            set ns [dict get $members $b]
            set tw 0.0
            foreach n $ns { if {[dict exists $w $n]} { set tw [expr {$tw + [dict get $w $n]}] } }
            if {$tw <= 0} {
                lappend out [format "C%d %s %s %.6gf" [incr k] [dict get $root $sub] [dict get $root $b] $v]
                continue
            }
            foreach n $ns {
                if {![dict exists $w $n]} continue
                lappend out [format "C%d %s %s %.6gf" [incr k] [dict get $root $sub] $n [expr {$v * [dict get $w $n] / $tw}]]
            }
        } else {
            lappend out [format "C%d %s %s %.6gf" [incr k] [dict get $root $a] [dict get $root $b] $v]
        }
    }
    # the netlist without its capacitors, the rebuilt ones before .ends
    set lines {}
    foreach line [split [regsub -all {\n\+} $text " "] "\n"] {
        if {[regexp {^[Cc]} $line]} continue
        if {[regexp -nocase {^\.ends} $line]} { lappend lines {*}$out; set out {} }
        lappend lines $line
    }
    if {[llength $out]} { error "$rc: no .ends line" }
    set h [open $rc.tmp w]; puts -nonewline $h [join $lines "\n"]; close $h
    file rename -force $rc.tmp $rc
}

# the substrate net of an .ext file (its `substrate "NAME" ...` line)
proc pex::substrate {ext} {
    if {[regexp -line {^substrate "([^"]+)"} [slurpf $ext "extraction"] -> s]} { return $s }
    error "$ext: no substrate line"
}
