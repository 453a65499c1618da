# zvqa array: the row checks of the QA kit on arrangements of cells (sourced by kit/zvqa.tcl).
#   pairs_N_N, pairs_N_FN, pairs_FN_N  every ordered pair side by side, tap | A | B | tap
#   stack_vpwr, stack_vgnd             every ordered pair stacked across a shared rail
#   array                              10 rows x 10 mixed cells, rows N/FS, cells also mirrored
#   array_lu                           10 rows, tap columns at the template's largest tap pitch
#   array_lu_notap                     array_lu with its middle tap column left out (must fail)
#   array_lu_alt                       array_lu with the library's other tap cell (a switched-row
#                                      tap) as the columns
#   array_switched                     two ordinary rows and two switched rows (that tap, the cells
#                                      with the true supply) meeting across VGND
# Checks per arrangement: drc_magic, drc_klayout (every violation named by its group), and for
# arrays latchup (every diffusion nearer than the kit's latch-up distance to a tap).
# The per-cell row checks (pins, wells, lef_pins) run with `zvqa check`; `zvqa array --cells`
# runs them too on the arrangement's cells.

set ::ROW_ARRS {pairs_N_N pairs_N_FN pairs_FN_N stack_vpwr stack_vgnd array array_lu array_lu_alt array_switched}
# the kit's latch-up distance: LU.2 / LU.3 of the Magic sky130A deck,
# "N-diff distance to P-tap must be < 15.0um (LU.2)", "P-diff distance to N-tap must be < 15.0um (LU.3)"
set ::LU_DIST [expr {round([spec::num latchup.distance] * 1000)}]

proc row_describe {arr} {
    dict get {
        pairs_N_N "every ordered pair tap | A N | B N | tap (tap | A | tap | B | tap where A and B are wider than a tap column pitch)"
        pairs_N_FN "every ordered pair tap | A N | B FN | tap (a tap between where wider than a tap column pitch)"
        pairs_FN_N "every ordered pair tap | A FN | B N | tap (a tap between where wider than a tap column pitch)"
        stack_vpwr "every ordered pair, tap | A | tap in a row N under tap | B | tap in a row FS (shared VPWR)"
        stack_vgnd "every ordered pair, tap | B | tap in a row FS under tap | A | tap in a row N (shared VGND)"
        array "10 rows N/FS x 10 mixed cells (every other one mirrored FN/S), taps at the row ends and every TAP_PITCH_MAX"
        array_lu "10 rows N/FS, tap columns every TAP_PITCH_MAX between mixed cells and fill"
        array_lu_notap "array_lu with its middle tap column replaced by fill"
        array_lu_alt "array_lu with tap columns of the other tap cell (a switched-row tap)"
        array_switched "rows N/FS with taps, under rows N/FS of the switched-row tap, the true-supply cells and logic, across VGND"
    } $arr
}

proc ncores {} {
    if {[info exists ::env(ZV_JOBS)]} { return $::env(ZV_JOBS) }
    if {![catch {exec nproc} n]} { return $n }
    return 2
}

# groups of an arrangement: list of {name x1 y1 x2 y2} (nm)
proc row_groups {f} {
    set gs {}
    foreach l [split [slurp $f] "\n"] {
        if {$l eq "" || [string index $l 0] eq "#"} continue
        lappend gs $l
    }
    return $gs
}
# the group a point (nm) lies in (or within 1 um of); "" if none
proc row_group_at {gs x y} {
    foreach g $gs {
        lassign $g name x1 y1 x2 y2
        if {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} { return [list $name $x1 $y1] }
    }
    foreach g $gs {
        lassign $g name x1 y1 x2 y2
        if {$x >= $x1 - 1000 && $x <= $x2 + 1000 && $y >= $y1 - 1000 && $y <= $y2 + 1000} {
            return [list $name $x1 $y1]
        }
    }
    return [list "(outside every group)" 0 0]
}

# group violations {name {why x y}...}: returns {ngroups text}
proc row_where {gs viols} {
    set by [dict create]
    set cats [dict create]
    foreach v $viols {
        lassign $v why x y
        dict incr cats $why
        lassign [row_group_at $gs $x $y] name gx gy
        dict lappend by $name [format "%s at (%.3f,%.3f)" $why [expr {($x-$gx)/1000.0}] [expr {($y-$gy)/1000.0}]]
    }
    set parts {}
    foreach {name l} $by {
        lappend parts "$name: [llength $l] ([join [lrange [lsort -unique $l] 0 2] {; }][expr {[llength [lsort -unique $l]] > 3 ? "; ..." : ""}])"
    }
    set ct [join [lmap {k v} $cats {format "%s x%d" $k $v}] ", "]
    return [list [dict size $by] $parts $ct]
}

proc lyrdb_points {rdb} {
    lmap it [kdrc_items $rdb] {
        lassign $it cat x y
        if {$x eq ""} { set x 0; set y 0 }
        list $cat [expr {round($x*1000)}] [expr {round($y*1000)}]
    }
}

# latch-up: every n-diff (p-diff) of the flattened arrangement lies within LU_DIST of a p-tap
# (n-tap) contact in the same well: Euclidean distance from the farthest corner of the diffusion
# tile to the tap contact (Magic's deck grows the tap contact by 15 um as a square, so this is
# at least as strict), counted only for taps whose bounding box with the diffusion stays out of
# nwell (p-taps) or inside nwell (n-taps)
proc row_latchup {arr flat} {
    set m [mag::read $flat]
    set R [dict get $m rects]
    set nd {}; set pd {}; set pt {}; set nt {}; set nw {}
    foreach {t rects} $R {
        if {[regexp {^(mv)?(ndiff|ndiffc)$|nmos|nfet} $t]} { lappend nd {*}$rects }
        if {[regexp {^(mv)?(pdiff|pdiffc)$|pmos|pfet} $t]} { lappend pd {*}$rects }
        if {[regexp {^(mv)?psubdiffcont$} $t]} { lappend pt {*}$rects }
        if {[regexp {^(mv)?nsubdiffcont$} $t]} { lappend nt {*}$rects }
        if {$t eq "nwell"} { lappend nw {*}$rects }
    }
    set res {}
    foreach {kind diffs taps} [list n-diff $nd $pt p-diff $pd $nt] {
        set worst -1; set wd {}; set wt {}; set nbad 0; set bad {}
        foreach d $diffs {
            lassign $d dx1 dy1 dx2 dy2
            set cand {}
            set k 0
            foreach t $taps {
                lassign $t tx1 ty1 tx2 ty2
                set dmax 0
                foreach {px py} [list $dx1 $dy1 $dx1 $dy2 $dx2 $dy1 $dx2 $dy2] {
                    set ex [expr {$px < $tx1 ? $tx1-$px : ($px > $tx2 ? $px-$tx2 : 0)}]
                    set ey [expr {$py < $ty1 ? $ty1-$py : ($py > $ty2 ? $py-$ty2 : 0)}]
                    set dd [expr {$ex*$ex + $ey*$ey}]
                    if {$dd > $dmax} { set dmax $dd }
                }
                lappend cand [list $dmax $k]
                incr k
            }
            set best -1; set bt {}
            foreach c [lsort -real -index 0 $cand] {
                set t [lindex $taps [lindex $c 1]]
                set hull [list [expr {min($dx1,[lindex $t 0])}] [expr {min($dy1,[lindex $t 1])}] \
                              [expr {max($dx2,[lindex $t 2])}] [expr {max($dy2,[lindex $t 3])}]]
                set hw [expr {([lindex $hull 2]-[lindex $hull 0]) * ([lindex $hull 3]-[lindex $hull 1])}]
                set cov [mag::covered $m nwell $hull]
                if {($kind eq "n-diff" && $cov == 0) || ($kind eq "p-diff" && $cov == $hw)} {
                    set best [expr {sqrt([lindex $c 0]) * 5}]; set bt $t; break
                }
            }
            if {$best < 0} { set best inf }
            if {$best eq "inf" || $best >= $::LU_DIST} {
                incr nbad
                lappend bad [list $d $best]
            }
            if {$best eq "inf" || ($worst ne "inf" && $best > $worst)} { set worst $best; set wd $d; set wt $bt }
        }
        lappend res [list $kind [llength $diffs] [llength $taps] $worst $wd $wt $nbad $bad]
    }
    return $res
}

proc fmt_pt {r} { format "(%.3f,%.3f)" [expr {[lindex $r 0]*0.005}] [expr {[lindex $r 1]*0.005}] }

proc row_array {argv} {
    set arrs $::ROW_ARRS
    set out [file join $::ZV_ROOT build row]
    set dirs {}
    set cells 0
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        switch -- $a {
            --arr { set arrs [lindex $argv [incr i]] }
            --out { set out [file normalize [lindex $argv [incr i]]] }
            --cells { set cells 1 }
            default { lappend dirs $a }
        }
    }
    if {![llength $dirs]} {
        set dirs [lsort [glob -type d -directory [file join $::ZV_ROOT cells] *]]
    }
    set cds {}
    set tapdir ""
    foreach d $dirs {
        if {[catch {cell_inputs $d} c]} { puts "ERROR $c"; incr ::failures; continue }
        lappend cds $c
        if {[dict get $c name] eq "$::zv7t::lib\__tap"} { set tapdir [dict get $c dir] }
    }
    if {$tapdir eq ""} {
        # a user's cells are arranged with the kit's tap cell
        set tapdir [file join $::ZV_ROOT cells tap]
        lappend cds [cell_inputs $tapdir]
    }
    file mkdir $out
    set t0 [::tcl::clock::milliseconds]
    # 1. Magic: build every arrangement, drc(full), GDS, flattened arrays
    foreach arr $arrs { file delete -force [file join $out $arr.drc] [file join $out $arr.gds] [file join $out ${arr}_flat.mag] }
    set celldirs [lmap c $cds {dict get $c dir}]
    lassign [run env ZV_ROOT=$::ZV_ROOT ZV_CELLDIRS=$celldirs ZV_ARRS=$arrs sh -c \
        "cd '$out' && magic -dnull -noconsole -rcfile '$::MAGICRC' '$::ZV_ROOT/kit/row/arrange.tcl' > arrange.log 2>&1"] rc log
    set t1 [::tcl::clock::milliseconds]
    # 2. KLayout deck on every arrangement, in parallel
    set pipes {}
    set queue $arrs
    set running {}
    set jobs [ncores]
    set klres [dict create]
    while {[llength $queue] || [llength $running]} {
        while {[llength $queue] && [llength $running] < $jobs} {
            set arr [lindex $queue 0]; set queue [lrange $queue 1 end]
            set gds [file join $out $arr.gds]
            set rdb [file join $out $arr.lyrdb]
            file delete -force $rdb
            if {![file exists $gds]} { continue }
            set cmd [kdrc_command $::TECH $gds $arr $rdb]
            set p [open "|$cmd 2>@1" r]
            lappend running [list $p $arr]
        }
        # wait for the oldest one
        lassign [lindex $running 0] p arr
        set running [lrange $running 1 end]
        set log [read $p]
        catch {close $p}
        spit [file join $out $arr.klayout.log] $log
    }
    set t2 [::tcl::clock::milliseconds]
    # 3. judge
    foreach arr $arrs {
        set what [row_describe $arr]
        set drcf [file join $out $arr.drc]
        if {![file exists $drcf]} { report FAIL $arr drc_magic "Magic built no $arr (see $out/arrange.log)"; continue }
        set d [slurp $drcf]
        if {[regexp {^error (.*)} $d -> e]} { report FAIL $arr drc_magic "Magic could not build $arr: $e"; continue }
        set gs [row_groups [file join $out $arr.groups]]
        set viols {}
        set n 0
        foreach l [split $d "\n"] {
            if {[regexp {^count (\d+)} $l -> n]} continue
            if {[regexp {^drc (\S+) (\S+) (\S+) (\S+) (.*)$} $l -> x1 y1 x2 y2 why]} {
                lappend viols [list [lindex $why 0] [expr {($x1+$x2)/2}] [expr {($y1+$y2)/2}]]
            }
        }
        set ng [llength $gs]
        set where {}
        if {$n == 0} {
            report PASS $arr drc_magic "drc(full) 0 errors in $ng groups: $what"
        } else {
            lassign [row_where $gs $viols] nb parts ct
            report FAIL $arr drc_magic "drc(full) $n errors ($ct) in $nb of $ng groups ($what); by group: count (first errors, um from the group's lower-left): [join [lrange $parts 0 7] { | }][expr {[llength $parts] > 8 ? " | ..." : ""}]"
            lappend where "drc_magic" {*}$parts
        }
        set rdb [file join $out $arr.lyrdb]
        if {![file exists $rdb]} {
            report FAIL $arr drc_klayout "no report from the KLayout deck (see $out/$arr.klayout.log)"
        } else {
            set pts [lyrdb_points $rdb]
            if {![llength $pts]} {
                report PASS $arr drc_klayout "sky130A_mr.drc feol beol offgrid: 0 violations in $ng groups"
            } else {
                lassign [row_where $gs $pts] nb parts ct
                report FAIL $arr drc_klayout "sky130A_mr.drc: [llength $pts] violations ($ct) in $nb of $ng groups; by group: count (first ones, um from the group's lower-left): [join [lrange $parts 0 7] { | }][expr {[llength $parts] > 8 ? " | ..." : ""}]"
                lappend where "drc_klayout" {*}$parts
            }
        }
        spit [file join $out $arr.where.txt] "[join $where \n]\n"
        if {[string match array* $arr]} {
            set flat [file join $out ${arr}_flat.mag]
            if {![file exists $flat]} { report FAIL $arr latchup "no flattened $arr"; continue }
            set ok 1; set parts {}
            foreach r [row_latchup $arr $flat] {
                lassign $r kind nd ntap worst wd wt nbad bad
                set tk [expr {$kind eq "n-diff" ? "p-tap" : "n-tap"}]
                if {$nbad} {
                    set ok 0
                    set ex [lindex $bad 0]
                    set dist [lindex $ex 1]
                    set dtxt [expr {$dist eq "inf" ? "no $tk in its well" : [format "%.2f um from the nearest $tk" [expr {$dist/1000.0}]]}]
                    lassign [row_group_at $gs [expr {[lindex $ex 0 0]*5}] [expr {[lindex $ex 0 1]*5}]] gname
                    lappend parts "$nbad of $nd $kind tiles not within [expr {$::LU_DIST/1000.0}] um of a $tk; worst [expr {$worst eq "inf" ? "no tap in its well" : [format %.2f [expr {$worst/1000.0}]]}] um at [fmt_pt $wd] ($gname); first: [fmt_pt [lindex $ex 0]] $dtxt"
                } else {
                    lappend parts [format "%s: all %d within %.1f um of one of %d %s contacts, worst %.2f um at %s to %s" \
                        $kind $nd [expr {$::LU_DIST/1000.0}] $ntap $tk [expr {$worst/1000.0}] [fmt_pt $wd] [fmt_pt $wt]]
                }
            }
            set rule "LU.2/LU.3 of the Magic sky130A deck (diffusion to tap < 15.0um)"
            report [expr {$ok ? "PASS" : "FAIL"}] $arr latchup "$rule: [join $parts {; }]"
        }
    }
    set t3 [::tcl::clock::milliseconds]
    puts [format "INFO row arrangements %d: Magic build + drc(full) %.1f s, KLayout deck %.1f s (%d jobs), judging %.1f s, total %.1f s" \
        [llength $arrs] [expr {($t1-$t0)/1000.0}] [expr {($t2-$t1)/1000.0}] $jobs [expr {($t3-$t2)/1000.0}] [expr {($t3-$t0)/1000.0}]]
    if {$cells} {
        foreach c $cds { check_cell [dict get $c dir] {pins wells lef_pins} }
    }
}
