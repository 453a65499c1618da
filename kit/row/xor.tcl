# zvqa xor: no cell of ours equals a cell of the kit's sky130_fd_sc_hd (sourced by kit/zvqa.tcl).
# KLayout XOR of diffusion, poly, li1 and met1 (kit/row/xor.py) against every kit cell, read
# from PDK_ROOT at run time. Check name xor_kit: FAIL when all four layers of a cell equal a kit cell.
#   zvqa xor [--out DIR] [CELLDIR...]           our cells (cells/* by default), GDS written by Magic
#   zvqa xor [--out DIR] --gds FILE CELL...     cells of any GDS (the kit's own, to show the check can fail)
proc row_xor {argv} {
    set kit [file join $::PDK_ROOT $::PDK libs.ref sky130_fd_sc_hd gds sky130_fd_sc_hd.gds]
    set out [file join $::ZV_ROOT build row xor]
    if {[lindex $argv 0] eq "--out"} { set out [file normalize [lindex $argv 1]]; set argv [lrange $argv 2 end] }
    file mkdir $out
    set items {}
    if {[lindex $argv 0] eq "--gds"} {
        set gds [file normalize [lindex $argv 1]]
        foreach c [lrange $argv 2 end] { lappend items "$gds:$c" }
    } else {
        set dirs $argv
        if {![llength $dirs]} { set dirs [lsort [glob -type d -directory [file join $::ZV_ROOT cells] *]] }
        set cds {}
        foreach d $dirs {
            if {[catch {cell_inputs $d} c]} { puts "ERROR $c"; incr ::failures; continue }
            lappend cds $c
        }
        lassign [run env ZV_CELLDIRS=[lmap c $cds {dict get $c dir}] sh -c \
            "cd '$out' && magic -dnull -noconsole -rcfile '$::MAGICRC' '$::ZV_ROOT/kit/row/gdsout.tcl' > gds.log 2>&1"] rc log
        foreach c $cds { lappend items "[file join $out [dict get $c name].gds]:[dict get $c name]" }
    }
    set res [file join $out xor.txt]
    file delete -force $res
    set t0 [::tcl::clock::milliseconds]
    lassign [run klayout -b -r [file join $::ZV_ROOT kit row xor.py] -rd kit=$kit -rd ours=[join $items " "] -rd result=$res] rc log
    spit [file join $out xor.log] $log
    if {![file exists $res]} { puts "ERROR KLayout XOR wrote no result (see $out/xor.log)"; incr ::failures; return }
    foreach l [split [slurp $res] "\n"] {
        switch -- [lindex $l 0] {
            equal { report FAIL [lindex $l 1] xor_kit "diff, poly, li1 and met1 equal [join [lrange $l 3 end] {, }] (XOR against [lindex $l 2] sky130_fd_sc_hd cells is empty)" }
            closest { report PASS [lindex $l 1] xor_kit [format "differs from all %d sky130_fd_sc_hd cells in diff, poly, li1, met1; least XOR %.3f um2 with %s" [lindex $l 2] [lindex $l 4] [lindex $l 3]] }
            missing { report FAIL [lindex $l 1] xor_kit "no cell [lindex $l 1] in [lindex $l 2]" }
        }
    }
    puts [format "INFO xor_kit %d cells against the kit in %.1f s" [llength $items] [expr {([::tcl::clock::milliseconds]-$t0)/1000.0}]]
}
