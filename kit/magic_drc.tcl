# Magic drc(full) of the current top cell: one procedure for every Magic DRC the kit runs.
# Returns a list of {why x1 y1 x2 y2} (internal units, 5 nm), one item per error box.
proc zv_drc_full {} {
    drc style drc(full)
    select top cell
    drc check
    drc catchup
    set errs {}
    foreach {why boxes} [drc listall why] {
        foreach b $boxes { lappend errs [list $why {*}$b] }
    }
    return $errs
}
