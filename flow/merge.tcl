# Magic sign-off of the routed block: tech LEF + routed DEF + our .mag cells -> one GDS, drc(full),
# extraction for LVS. Run inside a scratch folder under build/ (the .ext files land there).
# env: ZV_ROOT, ZV_CELLS (folder of cell folders), ZV_TECHLEF, ZV_DEF, ZV_TOP. Writes magic.result: "key value..." lines.
source [file join $env(ZV_ROOT) kit magic_drc.tcl]
set out [open magic.result w]
proc res {args} { puts $::out [join $args " "]; flush $::out }
proc um {v} { format %.3f [expr {$v * 0.005}] }
set top $env(ZV_TOP)
set t0 [::tcl::clock::milliseconds]
proc stamp {what} { res time $what [format %.1f [expr {([::tcl::clock::milliseconds] - $::t0) / 1000.0}]] }

lef read $env(ZV_TECHLEF)
foreach d [lsort [glob -type d [file join $env(ZV_CELLS) *]]] { addpath $d }
def read $env(ZV_DEF)
if {[cellname list exists $top] == 0} { res error "def read made no cell $top"; close $out; quit -noprompt }
load $top
foreach c [lsort -unique [cellname list children $top]] {
    set f [cellname list filepath $c]
    res child $c $f
}
snap internal
select top cell
res bbox {*}[lmap v [box values] {um $v}]
gds write $top.gds
stamp gds

set errs [zv_drc_full]
foreach e [lrange $errs 0 49] {
    lassign $e why x1 y1 x2 y2
    res drc "\"$why\"" [um $x1] [um $y1] [um $x2] [um $y2]
}
res drccount [llength $errs]
stamp drc

extract path .
extract style ngspice()
extract no all
select top cell
extract all
ext2spice lvs
ext2spice -o $top.spice
stamp extract
res done 1
close $out
quit -noprompt
