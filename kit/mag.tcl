# Reader of Magic .mag text: validates the file and returns a dict
#   bbox {x1 y1 x2 y2} (FIXED_BBOX, internal units of 5 nm), rects {type {x1 y1 x2 y2 ...}},
#   props {name value}, labels {{layer name x1 y1 x2 y2}}.
# Any malformed line raises an error naming the file and the line.
namespace eval mag {}

proc mag::read {path} {
    if {![file exists $path]} { error "$path: file not found" }
    set f [open $path r]
    set lines [split [::read $f] "\n"]
    close $f
    set r [dict create rects {} props {} labels {} subcells {}]
    set n 0
    set section ""
    set magscale 1
    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "$path:1: not a Magic layout (first line is not \"magic\")"
    }
    foreach line $lines {
        incr n
        set line [string trim $line]
        if {$line eq "" || $n == 1} continue
        set w [regexp -all -inline {\S+} $line]
        set key [lindex $w 0]
        if {[regexp {^<< (\S+) >>$} $line -> section]} {
            if {$section eq "end"} break
            continue
        }
        switch -- $key {
            tech { if {[lindex $w 1] ne "sky130A"} { error "$path:$n: technology [lindex $w 1], expected sky130A" } }
            magscale { set magscale [lindex $w 2]; if {$line ne "magscale 1 2"} { error "$path:$n: $line, expected magscale 1 2" } }
            timestamp - use - array - transform - box - flabel - rlabel - port - timestamp {
                if {$key eq "flabel" || $key eq "rlabel"} {
                    set lab [lindex $w end]
                    if {$key eq "flabel"} { lassign [lrange $w 2 5] x1 y1 x2 y2 } else { lassign [lrange $w 2 5] x1 y1 x2 y2 }
                    foreach v [list $x1 $y1 $x2 $y2] {
                        if {![string is integer -strict $v]} { error "$path:$n: malformed label line: $line" }
                    }
                    dict lappend r labels [list [lindex $w 1] $lab $x1 $y1 $x2 $y2]
                }
                if {$key eq "use"} { dict lappend r subcells [lindex $w 1] }
            }
            rect {
                if {[llength $w] != 5} { error "$path:$n: malformed rect line in section $section: $line" }
                foreach v [lrange $w 1 4] {
                    if {![string is integer -strict $v]} { error "$path:$n: malformed rect line in section $section: $line" }
                }
                lassign [lrange $w 1 4] x1 y1 x2 y2
                if {$x1 >= $x2 || $y1 >= $y2} { error "$path:$n: empty rect in section $section: $line" }
                if {$section eq "" || $section eq "properties" || $section eq "labels"} {
                    error "$path:$n: rect outside a layer section: $line"
                }
                if {$section ne "checkpaint"} {
                    dict update r rects rects { dict lappend rects $section [lrange $w 1 4] }
                }
            }
            string {
                if {$section ne "properties"} { error "$path:$n: property outside << properties >>: $line" }
                dict set r props [lindex $w 1] [lrange $w 2 end]
            }
            default {
                error "$path:$n: unexpected line in section \"$section\": $line"
            }
        }
    }
    if {$section ne "end"} { error "$path: truncated (no << end >> line)" }
    if {![dict exists $r props FIXED_BBOX]} { error "$path: no FIXED_BBOX property (cell boundary)" }
    dict set r bbox [dict get $r props FIXED_BBOX]
    return $r
}

# Area (in internal units^2) of the union of rects of the given types inside box.
# Magic stores the tiles of one plane without overlap, so a sum of clipped areas is exact
# as long as the types are on one plane.
proc mag::covered {m types box} {
    lassign $box bx1 by1 bx2 by2
    set a 0
    foreach t $types {
        if {![dict exists $m rects $t]} continue
        foreach rc [dict get $m rects $t] {
            lassign $rc x1 y1 x2 y2
            set w [expr {min($x2,$bx2) - max($x1,$bx1)}]
            set h [expr {min($y2,$by2) - max($y1,$by1)}]
            if {$w > 0 && $h > 0} { incr a [expr {$w*$h}] }
        }
    }
    return $a
}
