# Magic part of the per-cell checks. Runs in the cell's build folder.
# env: ZV_ROOT (repository), ZV_DIR (cell folder), ZV_CELL (cell name), ZV_TAPDIR (tap cell folder)
# Writes magic.result: one line per fact, "key value...".
source [file join $env(ZV_ROOT) kit magic_drc.tcl]
set out [open magic.result w]
proc res {args} { puts $::out [join $args " "]; flush $::out }
proc um {v} { format %.3f [expr {$v * 0.005}] }

set cell $env(ZV_CELL)
set tapdir $env(ZV_TAPDIR)
addpath $env(ZV_DIR)
addpath $tapdir
if {[catch {load $cell -silent} e] || [cellname list exists $cell] == 0} {
    res error "cannot load $cell from $env(ZV_DIR): $e"
    close $out; quit -noprompt
}
snap internal
select top cell
set bb [box values]
res bbox {*}$bb
# the cell's width is its boundary (FIXED_BBOX), not the extent of its paint (nwell reaches past it)
set fb [property FIXED_BBOX]
set w [expr {[lindex $fb 2] - [lindex $fb 0]}]
gds write $cell.gds

# extraction of the cell alone: LVS netlist and R+C netlist. First, in a fresh session: after
# the DRC and pin-pad work below, extresist's R network of a net varied from run to run (seen on
# zv7t__rdff_1: one net's 2 or 4 nodes in 6 parallel runs; the same in 8 fresh sessions)
load $cell
select top cell
extract path .
extract style ngspice()
extract all
ext2spice lvs
ext2spice -o ${cell}.lvs.spice
# the lumped netlist (every capacitor, no resistance): the reference of the R+C netlist's
# capacitance (kit/parasitics.tcl)
ext2spice cthresh 0
ext2spice -o ${cell}.lumped.spice
# connectivity of the supplies (structural test for tap and fill)
proc node_at {x y layer} {
    box values ${x} ${y} [expr {$x+1}] [expr {$y+1}]
    select area $layer
    set r [getnode]
    select clear
    if {$r eq ""} { set r none }
    return $r
}
res node VPWR [node_at 5 476 metal1]
res node VGND [node_at 5 0 metal1]
# the node of every port labelled on met2 or above (for supply_rails): the paint of the label's
# layer under the whole label (its centre may fall in a gap of the strip)
source [file join $env(ZV_ROOT) kit row ports.tcl]
set rails [list [node_at 5 476 metal1] [node_at 5 0 metal1]]
set shorted {}
foreach p [zvrow::mag_ports [file join $env(ZV_DIR) $cell.mag]] {
    if {[dict get $p layer] ni {metal2 metal3 metal4 metal5}} continue
    lassign [lmap k {x1 y1 x2 y2} {expr {[dict get $p $k] / 5}}] x1 y1 x2 y2
    if {$x2 == $x1} { incr x2 }
    if {$y2 == $y1} { incr y2 }
    box values $x1 $y1 $x2 $y2
    select area [dict get $p layer]
    set n [getnode]
    select clear
    if {$n eq ""} { set n none }
    res upper [dict get $p name] [dict get $p layer] [dict get $p use] $n
    if {$n in $rails} { lappend shorted [dict get $p name] }
}
res node NWELL [node_at 0 512 nwell]
res node PWELL [node_at 1 150 pwell]

# an upper-metal port on a rail's net: Magic's extresist crashes on such a cell (seen on a met2
# supply via'd to VPWR), so the R+C netlist is not made; supply_rails reports the short
if {![llength $shorted]} {
    ext2spice default
    extract do resistance
    extract all
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice -o ${cell}.rc.spice
    extract no resistance
}


# LEF of the cell alone
lef write $cell.lef
# pins hold only the shape of their label's layer connected to the label; the rest goes to OBS
set h [open $cell.lef]; set t [read $h]; close $h
set t [zvrow::lef_pinshapes $t $cell [zvrow::mag_ports [file join $env(ZV_DIR) $cell.mag]]]
set h [open $cell.lef w]; puts -nonewline $h $t; close $h

# tap | cell | tap, the arrangement both DRC tools check
set tap zv7t__tap
# a ${cell}__taps.mag left by an earlier run would be loaded with its instances: start afresh
file delete -force ${cell}__taps.mag
load ${cell}__taps -silent
snap internal
box values 0 0 0 0
getcell $tap child 0 0 parent 0i 0i
getcell $cell child 0 0 parent 92i 0i
getcell $tap child 0 0 parent [expr {92 + $w}]i 0i
save ${cell}__taps
gds write ${cell}__taps.gds
set errs [zv_drc_full]
foreach e $errs {
    lassign $e why x1 y1 x2 y2
    res drc "\"$why\"" [um [expr {$x1-92}]] [um $y1] [um [expr {$x2-92}]] [um $y2]
}
res drccount [llength $errs]

# pins: an mcon and a minimum met1 pad at every pin grid point of the cell, one at a time, in a
# scratch cell holding tap | cell | tap; drc(full) errors beyond the arrangement's own
source [file join $env(ZV_ROOT) kit row pinpads.tcl]
pinpads $cell $w [llength $errs]

res done 1
close $out
quit -noprompt
