#!/usr/bin/env tclsh
# The unmet list: every row of the specification (spec/zv7t.spec) compared with what a run
# measured, read from its result files, the metrics the reports write and reports/ci_time.md.
# Prints ONE list: every figure not met (its value and limit) and every cell, corner, view or
# fault specified but not built. A row that cannot be evaluated (its measurement missing) is a
# FAIL line in VERDICT; an unmet figure is not.
#   usage: tclsh kit/unmet.tcl [--spec F] [--build DIR] [--metrics DIR] [--ci-report F] [--cells LIST]
#            [--corners LIST] [--release] --list OUT --verdict OUT RESULT...
#   --build: where the results of cells (check/zv7t__C.txt), corners (char/libeq_K.txt) and
#   faults (faults/F.txt) lie (default build/); result:FILE paths are the repository's.
#   --cells, --corners: what the build makes (make's CELLS and CHAR_CORNERS); a specified cell or
#   corner outside them is "not built". A view or fault is built when its result file is among
#   RESULT. --release: exit 1 while the list holds a row (no release is cut then).
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root kit spec.tcl]

proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }

set opt [dict create spec "" build [file join $root build] metrics [file join $root build metrics] ci-report [file join $root reports ci_time.md] \
    cells {} corners {} release 0 list "" verdict ""]
set results {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    if {$a eq "--release"} { dict set opt release 1; continue }
    if {[regexp {^--(spec|build|metrics|ci-report|cells|corners|list|verdict)$} $a -> k]} {
        dict set opt $k [lindex $argv [incr i]]; continue
    }
    if {[string match --* $a]} { puts stderr "unmet: unknown option $a"; exit 2 }
    lappend results $a
}
if {[dict get $opt list] eq "" || [dict get $opt verdict] eq ""} {
    puts stderr "usage: tclsh kit/unmet.tcl \[--spec F\] \[--metrics DIR\] \[--ci-report F\] \[--cells LIST\] \[--corners LIST\] \[--release\] --list OUT --verdict OUT RESULT..."
    exit 2
}

set unmet {}      ;# {id what}: the one list
set bad {}        ;# rows that cannot be evaluated, and other faults of the comparison
set notes {}      ;# figures that do not exist for a cell (a tie cell's delay), said once each
set nrows 0
if {[catch { spec::load [dict get $opt spec] } e]} {
    lappend bad "spec: $e"
    set ::spec::rows {}
}

# --- measurements -------------------------------------------------------------------------------
# verdict lines of the run: {status subject check detail file}
set lines {}
set inrun [dict create]
foreach f $results {
    dict set inrun [file normalize $f] 1
    if {![file exists $f]} continue
    foreach l [split [slurp $f] "\n"] {
        if {[regexp {^(PASS|FAIL|ERROR|NA) (\S+) (\S+) ?(.*)$} $l -> st sub ck det]} {
            lappend lines [list $st $sub $ck $det [file normalize $f]]
        }
    }
}
proc in_run {f} { dict exists $::inrun [file normalize [file join $::root $f]] }
# a result file under --build
proc bfile {f} { file join [dict get $::opt build] $f }
# {pass fail na first-failure} of the lines of CHECK (SUBJECT/CHECK: that subject's only; *: any
# check), of every result file or of FILE alone
proc tally {spec {file ""}} {
    set sub ""; set ck $spec
    regexp {^([^/]+)/(.+)$} $spec -> sub ck
    if {$file ne ""} { set file [file normalize $file] }
    set p 0; set fl 0; set na 0; set first ""
    foreach l $::lines {
        lassign $l st s c det f
        if {($ck ne "*" && $c ne $ck) || ($sub ne "" && $s ne $sub) || ($file ne "" && $f ne $file)} continue
        switch -- $st {
            PASS { incr p }
            NA { incr na }
            default { incr fl; if {$first eq ""} { set first "$s: [string range $det 0 140]" } }
        }
    }
    list $p $fl $na $first
}
# metrics: cell -> metric -> {value detail}
set metrics [dict create]
foreach f [lsort [glob -nocomplain -directory [dict get $opt metrics] *.tsv]] {
    foreach l [split [slurp $f] "\n"] {
        set p [split $l "\t"]
        if {[llength $p] < 3} continue
        lassign $p cell m v det
        dict set metrics [string map {zv7t__ ""} $cell] $m [list $v $det [file tail $f]]
    }
}
# CI wall time on N cores: the last row of reports/ci_time.md's table with that core count
proc ci_time {cores} {
    set f [dict get $::opt ci-report]
    if {![file exists $f]} { return "" }
    set w ""
    foreach l [split [slurp $f] "\n"] {
        set c [lmap x [split $l |] {string trim $x}]
        if {[llength $c] >= 7 && [lindex $c 4] eq $cores && [regexp {^(\d+) s$} [lindex $c 5] -> s]} { set w [list $s [lindex $c 2] [lindex $c 1]] }
    }
    return $w
}

set built_cells [dict get $opt cells]
set built_corners [dict get $opt corners]
proc fmt {v} { expr {[string is double -strict $v] ? [format %.4g $v] : $v} }

# --- every row -------------------------------------------------------------------------------
foreach r $::spec::rows {
    incr nrows
    set kind [dict get $r kind]; set id [dict get $r id]
    switch -- $kind {
        limit - view {
            set m [dict get $r measure]
            if {[regexp {^result:(.+)$} $m -> rf]} {
                if {![in_run $rf]} { lappend unmet [list "$kind $id" "not built ([dict get $r where])"]; continue }
                lassign [tally * [file join $root $rf]] p fl na first
            } elseif {[regexp {^check:(.+)$} $m -> ck]} {
                lassign [tally $ck] p fl na first
            } else { lappend bad "$kind $id: measure '$m' is not check:NAME or result:FILE"; continue }
            if {$p + $fl == 0} { lappend bad "$kind $id: cannot be evaluated: no verdict line of $m in this run"; continue }
            if {$fl} {
                set lim [expr {$kind eq "limit" ? [spec::bound $r] : "built and passing"}]
                lappend unmet [list "$kind $id" "$fl of [expr {$p + $fl}] lines of $m fail (limit $lim); first: $first"]
            }
        }
        ci {
            if {![regexp {^ci:(\d+)$} [dict get $r measure] -> cores]} { lappend bad "ci $id: measure is not ci:CORES"; continue }
            set w [ci_time $cores]
            if {$w eq ""} { lappend bad "ci $id: cannot be evaluated: no $cores-core row in [dict get $opt ci-report]"; continue }
            lassign $w s commit date
            if {![spec::meets $r $s]} { lappend unmet [list "ci $id" "$s s on $cores cores ($commit, $date), limit [spec::bound $r]"] }
        }
        target {
            if {![regexp {^metric:(.+)$} [dict get $r measure] -> m]} { lappend bad "target $id: measure is not metric:NAME"; continue }
            foreach c $built_cells {
                if {![spec::applies $r $c]} continue
                if {![dict exists $metrics $c $m]} { lappend bad "target $id: cannot be evaluated: no $m of zv7t__$c in [dict get $opt metrics]"; continue }
                lassign [dict get $metrics $c $m] v det src
                if {$v eq "na"} { lappend notes "target $id zv7t__$c: $det"; continue }
                if {![string is double -strict $v]} { lappend bad "target $id: $m of zv7t__$c is '$v' ($src)"; continue }
                if {![spec::meets $r $v]} { lappend unmet [list "target $id" "zv7t__$c [fmt $v] (limit [spec::bound $r]): $det"] }
            }
        }
        cell {
            if {$id ni $built_cells} { lappend unmet [list "cell $id" "not built ([dict get $r function], [dict get $r group], output swing [dict get $r swing])"]; continue }
            set f [bfile check/zv7t__$id.txt]
            if {![in_run $f] || ![file exists $f]} { lappend bad "cell $id: cannot be evaluated: $f is not among this run's results"; continue }
            lassign [tally zv7t__$id/*] p fl
            if {$fl} { lappend unmet [list "cell $id" "built, but $fl of its check lines fail"] }
        }
        corner {
            if {$id ni $built_corners} { lappend unmet [list "corner $id" "not built (lib/zv7t__$id.lib with interconnect corner [dict get $r rc])"]; continue }
            set f [bfile char/libeq_$id.txt]
            if {![in_run $f]} { lappend bad "corner $id: cannot be evaluated: $f is not among this run's results"; continue }
            lassign [tally zv7t__$id/lib_equal] p fl
            if {$p + $fl == 0} { lappend bad "corner $id: cannot be evaluated: no lib_equal line in $f"; continue }
            if {$fl} { lappend unmet [list "corner $id" "lib/zv7t__$id.lib does not equal the regenerated Liberty"] }
        }
        fault {
            set f [bfile faults/$id.txt]
            if {![in_run $f]} { lappend unmet [list "fault $id" "not built (must be caught by [dict get $r check])"]; continue }
            lassign [tally fault/$id] p fl
            if {$p + $fl == 0} { lappend bad "fault $id: cannot be evaluated: no verdict in $f"; continue }
            if {$fl} { lappend unmet [list "fault $id" "not caught"]; continue }
            set ck [dict get $r check]
            set det ""
            foreach l $lines { if {[lindex $l 1] eq "fault" && [lindex $l 2] eq $id} { set det [lindex $l 3]; break } }
            if {![regexp "caught by \[^:\]*\\m$ck\\M" $det]} { lappend bad "fault $id: its verdict does not name the check $ck: [string range $det 0 120]" }
        }
    }
}
# what the build makes must be specified
foreach c $built_cells { if {[catch {spec::row $c cell}]} { lappend bad "cell $c is built but the specification has no row for it" } }
foreach c $built_corners { if {[catch {spec::row $c corner}]} { lappend bad "corner $c is built but the specification has no row for it" } }
foreach f $results {
    if {[regexp {/faults/([^/]+)\.txt$} $f -> n] && [catch {spec::row $n fault}]} { lappend bad "fault $n runs but the specification has no row for it" }
}

# --- the list ---------------------------------------------------------------------------------
set out "Unmet list ([llength $unmet] of $nrows rows of [expr {$::spec::loaded ne "" ? [file tail $::spec::loaded] : "the specification"}]):\n"
foreach u $unmet { append out [format "  %-28s %s\n" [lindex $u 0] [lindex $u 1]] }
if {![llength $unmet]} { append out "  (empty: every figure met, every cell, corner, view and fault built)\n" }
if {[llength $notes]} {
    append out "Not applicable ([llength $notes]):\n"
    foreach n $notes { append out "  $n\n" }
}
set h [open [dict get $opt list] w]; puts -nonewline $h $out; close $h
puts -nonewline $out
set v ""
foreach b $bad { append v "FAIL spec unmet $b\n" }
if {![llength $bad]} { append v "PASS spec unmet every one of $nrows rows evaluated: [llength $unmet] unmet or not built (the list above, [dict get $opt list])\n" }
set h [open [dict get $opt verdict] w]; puts -nonewline $h $v; close $h
puts -nonewline $v
if {[dict get $opt release]} {
    if {[llength $unmet] || [llength $bad]} {
        puts "release refused: the unmet list holds [llength $unmet] rows[expr {[llength $bad] ? ", [llength $bad] rows cannot be evaluated" : ""}]"
        exit 1
    }
    puts "release: every row of the specification met"
}
exit 0
