# zv7t__tap layout: p-tap under VGND, n-tap under VPWR, 1 site. The implant islands
# around the taps are the only places where nsdm/psdm leave the template bands.
zl::begin zv7t__tap 1
set H $::zv7t::H
zl::rect psubdiff 145 125 315 545
zl::cut psubdiffcont 230 335
zl::rect locali 145 0 315 500
zl::rect nsubdiff 145 [expr {$H-545}] 315 [expr {$H-125}]
zl::cut nsubdiffcont 230 [expr {$H-335}]
zl::rect locali 145 [expr {$H-500}] 315 $H
set y $::zv7t::Y_NW
zl::finish zv7t__tap [list \
    nsdm [list 0 680 460 $y  0 [expr {$H-680}] 460 $H] \
    psdm [list 0 0 460 680  0 $y 460 [expr {$H-680}]]] 0
