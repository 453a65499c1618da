# The kit's KLayout deck (sky130A_mr.drc with feol, beol and offgrid on): one command line and one
# report reader for every KLayout DRC run (cells, arrangements, block). Paths must be absolute:
# a relative report path lands next to the input GDS.
proc kdrc_command {tech gds top rdb} {
    list klayout -b -r [file join $tech klayout drc sky130A_mr.drc] -rd input=$gds \
        -rd top_cell=$top -rd report=$rdb -rd feol=1 -rd beol=1 -rd offgrid=1
}
# items of a report database: {category x y} per violation, x y in um of its first point ("" if none)
proc kdrc_items {rdb} {
    set h [open $rdb r]; set s [read $h]; close $h
    set out {}
    foreach {all body} [regexp -all -inline {<item>(.*?)</item>} $s] {
        set cat ?; set x ""; set y ""
        regexp {<category>'?([^<']*)'?</category>} $body -> cat
        regexp {<value>[a-z-]*: *\(([-0-9.]+),([-0-9.]+)} $body -> x y
        lappend out [list $cat $x $y]
    }
    return $out
}
# "category at (x,y)" strings of a report
proc kdrc_where {rdb} {
    lmap it [kdrc_items $rdb] {
        lassign $it cat x y
        expr {$x eq "" ? $cat : "$cat at ($x,$y)"}
    }
}
