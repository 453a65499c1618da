# Magic (sourced by kit/magic_cell.tcl): for every pin grid point of the cell (x = TRACK_X0 +
# TRACK_X i inside the cell, y = TRACK_Y j for j in PIN_J), paint an mcon (MCON square) and a
# minimum met1 pad (M1PAD) centred on it over tap | cell | tap, run drc(full), and write
#   pinpt X Y NEW_ERRORS {why ...}      (X Y in nm, cell coordinates)
# NEW_ERRORS counts errors beyond the n of the bare arrangement.
source [file join $env(ZV_ROOT) template zv7t.tcl]
proc pinpads {cell w nbase} {
    set ox 92   ;# the cell sits right of one tap (0.46 um = 92 internal units)
    set W [expr {$w * 5}]
    set mc [expr {$::zv7t::MCON / 2}]
    lassign $::zv7t::M1PAD pw ph
    drc style drc(full)
    set k 0
    set t0 [::tcl::clock::milliseconds]
    for {set x $::zv7t::TRACK_X0} {$x < $W} {incr x $::zv7t::TRACK_X} {
        foreach j $::zv7t::PIN_J {
            set y [expr {$j * $::zv7t::TRACK_Y}]
            set px [expr {$ox*5 + $x}]
            # scratch copy: tap | cell | tap flattened into a new cell, then the pad painted in it
            load ${cell}__taps
            flatten -nolabels ${cell}__pin[incr k]
            load ${cell}__pin$k
            snap internal
            box values [expr {($px-$mc)/5}]i [expr {($y-$mc)/5}]i [expr {($px+$mc)/5}]i [expr {($y+$mc)/5}]i
            paint viali
            box values [expr {($px-$pw/2)/5}]i [expr {($y-$ph/2)/5}]i [expr {($px+$pw/2)/5}]i [expr {($y+$ph/2)/5}]i
            paint metal1
            set errs [zv_drc_full]
            set ne [llength $errs]
            set whys [lsort -unique [lmap e $errs {lindex $e 0}]]
            res pinpt $x $y [expr {$ne - $nbase}] [list $whys]
        }
    }
    res pintime [expr {[::tcl::clock::milliseconds] - $t0}]
}
