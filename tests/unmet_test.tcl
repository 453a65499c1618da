#!/usr/bin/env tclsh
# The unmet list's own test (kit/unmet.tcl) on a made-up specification and made-up results:
# a figure that meets its limit stays off the list, the same figure past it enters it, a row
# with no measurement fails, a built cell or fault the specification does not name fails, and
# a release is refused while the list holds a row. Prints PASS|FAIL test unmet_<case> ...
set root [file normalize [file join [file dirname [info script]] ..]]
set dir [file join $root build tests unmet]
file delete -force $dir
file mkdir $dir
proc spit {f s} { set h [open $f w]; puts -nonewline $h $s; close $h }
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
set rel [string range $dir [string length $root]+1 end]
spit $dir/made.spec [string map [list @REL@ $rel] {
limit made.level value 0.10 unit VDD side max measure check:madecheck where {made-up} source {test}
target made.ratio value 1.0 unit {x hd} side max measure metric:made_ratio applies {group:made} where {made-up} source {test}
ci made.time value 2700 unit s side max measure ci:2 where {made-up} source {test}
cell madecell group made function inv hd - swing {0 .. VDD} source {test}
cell notyet group made function inv hd - swing {0 .. VDD} source {test}
corner tt_025C_1v80 rc nom grid 1 source {test}
view madeview measure result:@REL@/view.txt where {made-up} source {test}
fault madefault check madecheck where {made-up}
}]
spit $dir/ci.md "| date | commit | cells | cores | wall | result |\n|---|---|---|---|---|---|\n| d | c | 1 | 2 | 100 s | ok |\n"
# one state of the run: the check's verdict, the metric's value, which result files exist
proc state {name verdict ratio} {
    global dir root
    set d $dir/$name
    file mkdir $d/metrics
    spit $d/metrics/made.tsv "zv7t__madecell\tmade_ratio\t$ratio\tmade-up\n"
    spit $d/check.txt "$verdict zv7t__madecell madecheck level 0.05 VDD\n"
    spit $d/libeq.txt "PASS zv7t__tt_025C_1v80 lib_equal equal\n"
    spit $d/fault.txt "PASS fault madefault damaged: caught by madecheck: level 0.5 VDD\n"
    return {}
}
proc unmet {name files args} {
    global dir root
    set d $dir/$name
    set rc [catch {exec tclsh [file join $root kit unmet.tcl] --spec $dir/made.spec --build $d/build --metrics $d/metrics \
        --ci-report $dir/ci.md --cells madecell --corners tt_025C_1v80 --list $d/list.txt --verdict $d/verdict.txt \
        {*}$args {*}$files 2>@1} out]
    return [list $rc [slurp $d/list.txt] [slurp $d/verdict.txt] $out]
}
# the cell's, corner's and fault's own result files, under the case's own --build folder
proc place {name} {
    global dir
    set d $dir/$name
    foreach f {check/zv7t__madecell.txt char/libeq_tt_025C_1v80.txt faults/madefault.txt} src {check.txt libeq.txt fault.txt} {
        file mkdir [file dirname $d/build/$f]
        file copy -force $d/$src $d/build/$f
        lappend out $d/build/$f
    }
    return $out
}
proc result {ok name detail} { puts "[expr {$ok ? "PASS" : "FAIL"}] test unmet_$name $detail" }

set r [catch {
    # 1. met: the figure within its limit, the check passing
    set f [state met PASS 0.9]
    lassign [unmet met [concat $f [place met]]] rc l v
    set ok [expr {![regexp {made.ratio|made.level} $l] && [regexp {cell notyet +not built} $l] && [regexp {view madeview +not built} $l] && [regexp {^PASS spec unmet} $v]}]
    result $ok met_figure_off_the_list "made.ratio 0.9 <= 1.0 and made.level passing are not listed; a cell and a view not built are: [string map {\n { | }} $l]"
    # 2. the same figure just past its limit enters the list, with its value and limit
    set f [state unmet FAIL 1.01]
    lassign [unmet unmet [concat $f [place unmet]]] rc l v
    set ok [expr {[regexp {target made.ratio +zv7t__madecell 1.01 \(limit <= 1.0 x hd\)} $l] && [regexp {limit made.level +1 of 1 lines of check:madecheck fail} $l] && [regexp {^PASS spec unmet} $v]}]
    result $ok unmet_figure_enters "made.ratio 1.01 > 1.0 and a failing made.level are listed: [string map {\n { | }} $l]"
    # 3. a measurement missing: the row cannot be evaluated, a FAIL
    set f [state missing PASS 0.9]
    file delete $dir/missing/metrics/made.tsv
    lassign [unmet missing [concat $f [place missing]]] rc l v
    set ok [expr {[regexp {^FAIL spec unmet target made.ratio: cannot be evaluated: no made_ratio of zv7t__madecell} $v]}]
    result $ok missing_measurement_fails [string trim $v]
    # 4. a release is refused while the list holds a row
    set f [state release PASS 0.9]
    lassign [unmet release [concat $f [place release]] --release] rc l v out
    set ok [expr {$rc != 0 && [regexp {release refused: the unmet list holds 2 rows} $out]}]
    result $ok release_refused "exit $rc: [lindex [split [string trim $out] \n] end]"
    # 5. a fault the build runs but the specification does not name
    set f [state unnamed PASS 0.9]
    spit $dir/unnamed/extra.txt "PASS fault other ok: caught by madecheck: x\n"
    set pl [place unnamed]
    file copy -force $dir/unnamed/extra.txt $dir/unnamed/build/faults/otherfault.txt
    lassign [unmet unnamed [concat $pl $dir/unnamed/build/faults/otherfault.txt]] rc l v
    set ok [regexp {FAIL spec unmet fault otherfault runs but the specification has no row for it} $v]
    result $ok unnamed_fault_fails [string trim $v]
    # 6. a view is built once its result file is among the run's, and met when that passes
    set f [state view PASS 0.9]
    spit $dir/view.txt "PASS made view written and compared\n"
    lassign [unmet view [concat [place view] $dir/view.txt]] rc l v
    set ok [expr {![regexp {view madeview} $l] && [regexp {^PASS spec unmet} $v]}]
    spit $dir/view.txt "FAIL made view differs\n"
    lassign [unmet view [concat [place view] $dir/view.txt]] rc l2 v
    set ok [expr {$ok && [regexp {view madeview +1 of 1 lines of result:\S+ fail} $l2]}]
    result $ok view_built "passing: off the list; failing: [lindex [regexp -inline -line {view madeview.*} $l2] 0]"
    # 7. the CI time: 2700 s on 2 cores meets the made-up 2700 s bar, 2701 s enters the list
    foreach {w in} {2700 0 2701 1} {
        spit $dir/ci_$w.md "| date | commit | cells | cores | wall | result |\n|---|---|---|---|---|---|\n| d | c | 1 | 8 | 10 s | ok |\n| d | c | 1 | 2 | $w s | ok |\n"
        set f [state ci$w PASS 0.9]
        lassign [unmet ci$w [place ci$w] --ci-report $dir/ci_$w.md] rc l v
        dict set got $w [regexp "ci made.time +$w s on 2 cores" $l]
    }
    result [expr {![dict get $got 2700] && [dict get $got 2701]}] ci_time "2700 s listed: [dict get $got 2700], 2701 s listed: [dict get $got 2701] (limit <= 2700 s)"
    # 8. a malformed row is named with its file and line
    spit $dir/bad.spec "# made-up\nlimit made.level value 0.10 unit VDD side most measure check:madecheck where {x} source {y}\n"
    set rc [catch {exec tclsh [file join $root kit unmet.tcl] --spec $dir/bad.spec --build $dir/met/build --metrics $dir/met/metrics \
        --ci-report $dir/ci.md --list $dir/bad_list.txt --verdict $dir/bad_verdict.txt 2>@1} out]
    set v [slurp $dir/bad_verdict.txt]
    result [regexp {^FAIL spec unmet spec: \S*bad.spec:2: limit made.level: side 'most'} $v] malformed_row_named [string trim $v]
} e]
if {$r} { puts "FAIL test unmet the test could not run: $e" }
