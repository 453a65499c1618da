# Deliberate test bugs: procedures that damage a copy of a cell's .mag text (internal units, 5 nm:
# rectangles retyped, added, cut or deleted, lines replaced) or of its R+C netlist (a coupling
# capacitor duplicated into substrate), never the cell itself, for the planted faults of faults.tcl.
namespace eval damage {}

proc damage::load {path} { set h [open $path]; set t [read $h]; close $h; return [split $t "\n"] }
proc damage::save {path lines} { set h [open $path w]; puts -nonewline $h [join $lines "\n"]; close $h }

# move every rect of type $from lying inside box to type $to
proc damage::retype {lines from to box} {
    lassign $box bx1 by1 bx2 by2
    set out {}; set moved {}; set sec ""
    foreach l $lines {
        if {[regexp {^<< (\S+) >>$} $l -> sec]} { lappend out $l; continue }
        if {$sec eq $from && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $l -> x1 y1 x2 y2]
            && $x1 >= $bx1 && $y1 >= $by1 && $x2 <= $bx2 && $y2 <= $by2} {
            lappend moved $l; continue
        }
        lappend out $l
    }
    if {![llength $moved]} { error "damage::retype: no $from inside $box" }
    return [addrects $out $to $moved]
}
proc damage::addrects {lines type rects} {
    set i [lsearch -exact $lines "<< $type >>"]
    if {$i < 0} {
        set i [lsearch -exact $lines "<< labels >>"]
        if {$i < 0} { set i [lsearch -exact $lines "<< properties >>"] }
        set lines [linsert $lines $i "<< $type >>"]
    }
    return [linsert $lines [expr {$i+1}] {*}$rects]
}
proc damage::delete_rects {lines type box} {
    lassign $box bx1 by1 bx2 by2
    set out {}; set sec ""; set n 0
    foreach l $lines {
        if {[regexp {^<< (\S+) >>$} $l -> sec]} { lappend out $l; continue }
        if {$sec eq $type && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $l -> x1 y1 x2 y2]
            && $x1 >= $bx1 && $y1 >= $by1 && $x2 <= $bx2 && $y2 <= $by2} { incr n; continue }
        lappend out $l
    }
    if {!$n} { error "damage::delete_rects: no $type inside $box" }
    return $out
}
# cut BOX out of every rect of TYPE (the parts outside it stay): a gap whatever Magic's tiling
proc damage::cut {lines type box} {
    lassign $box bx1 by1 bx2 by2
    set out {}; set sec ""; set n 0
    foreach l $lines {
        if {[regexp {^<< (\S+) >>$} $l -> sec]} { lappend out $l; continue }
        if {$sec eq $type && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $l -> x1 y1 x2 y2]
            && $x1 < $bx2 && $x2 > $bx1 && $y1 < $by2 && $y2 > $by1} {
            incr n
            set ox1 [expr {max($x1, $bx1)}]; set ox2 [expr {min($x2, $bx2)}]
            foreach {a b c d} [list $x1 $y1 $ox1 $y2  $ox2 $y1 $x2 $y2  $ox1 $y1 $ox2 [expr {max($y1, $by1)}]  $ox1 [expr {min($y2, $by2)}] $ox2 $y2] {
                if {$c > $a && $d > $b} { lappend out "rect $a $b $c $d" }
            }
            continue
        }
        lappend out $l
    }
    if {!$n} { error "damage::cut: no $type overlaps $box" }
    return $out
}
proc damage::replace {lines pattern with} {
    set i [lsearch -regexp $lines $pattern]
    if {$i < 0} { error "damage::replace: no line matches $pattern" }
    return [lreplace $lines $i $i $with]
}

# An R+C netlist (text) with one coupling capacitor duplicated into substrate (the extraction
# defect the parasitics check exists for): of the capacitors between two nets, neither the
# substrate SUB, the one whose copy puts its net's total least past the check's limit (LIMIT: a
# command prefix, net -> fF; NETOF: node -> net; TOTAL: net -> fF). Returns {text what}.
proc damage::dup_coupling {text sub netof total limit} {
    set best ""
    foreach l [split $text "\n"] {
        if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)f$} $l -> a b v]} continue
        if {[{*}$netof $a] eq $sub || [{*}$netof $b] eq $sub} continue
        foreach n [list $a $b] {
            set net [{*}$netof $n]
            set r [expr {$v / [{*}$limit $net]}]
            if {$r > 1 && ($best eq "" || $r < [lindex $best 0])} { set best [list $r $n $net $v [{*}$total $net]] }
        }
    }
    if {$best eq ""} { error "damage::dup_coupling: no coupling capacitor exceeds its net's limit" }
    lassign $best r n net v tot
    set text [regsub {\n(\.ends)} $text "\nCdup $n $sub ${v}f\n\\1"]
    return [list $text [format "coupling capacitor %.5f fF of net %s duplicated into substrate (%s): +%.2f %% of its %.4f fF, %.2f x the limit" $v $net $sub [expr {100.0*$v/$tot}] $tot $r]]
}
