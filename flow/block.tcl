# zv7t block flow in plain OpenROAD Tcl: floorplan, taps, headers, power grid with an always-on
# domain and a switched band, place, fill, KAPWR ties, route, write.
# Every template number is read from template/zv7t.tcl; the choices of this flow (utilisation,
# margins, straps, routing layers, the current estimate of the switched band) are the named
# variables below.
# env: ZV_ROOT (repository), ZV_TECHLEF, ZV_LIB, ZV_VERILOG, ZV_OUT (folder), ZV_MASTERS (cell SPICE
#      netlists for write_cdl), ZV_RCX (OpenRCX rules, read in place), ZV_THREADS
#
# Supply nets. VPWR is the true supply: the always-on rows' met1 rails, every met4/met5 VPWR strap,
# every KAPWR pin (headers, the switched-row taps, always-on cells, retention flops) and every VPB
# (all nwells, switched rows included: their taps tie the nwell to KAPWR). VGND everywhere.
# The switched band is the rows of the instances named sw_* (tests/cases/block/gen_block.tcl): pairs
# of rows N|FS that share a met1 power rail; each pair's rail is a virtual net of its own, VVPWR_<k>
# (k = 0 for the lowest pair), never joined to another one: it carries the VPWR pins of the pair's
# cells and the switched output of its own headers, and reaches the true supply only through the
# headers' channels. A header missing from a pair leaves that pair without power.
# Without sw_* instances (tools/route_cell.tcl) the block has no band and no headers.
set root $env(ZV_ROOT)
source [file join $root template zv7t.tcl]
source [file join $root kit spec.tcl]
source [file join $root flow libread.tcl]
set out $env(ZV_OUT)
set TOP zv7t_block
proc um {nm} { expr {$nm / 1000.0} }
proc dbu {u} { expr {int(round($u * 1000))} }

# --- flow choices ---------------------------------------------------------------------------
set UTIL 50                       ;# % of the free row area (taps and headers excluded) taken by the
                                  ;# block's cells, in either region
set MARGIN_ROWS 2                 ;# die margin around the core, in row heights
set STRAP_W 1.60                  ;# met4 / met5 strap width (um), the kit's (platform pdn.tcl)
set STRAP_SITES 31                ;# met4 pitch of each supply net, sites (14.26 um); met5 every 6 rows
set COL0 1                        ;# first tap column and first VPWR met4 strap (site)
set SIGNAL_LAYERS {met1 met4}     ;# signal routing, bottom and top; met5 carries straps, met4 shares
                                  ;# with them: a retention flop's KAPWR met2 strip (17 um) blocks
                                  ;# vertical met2 across it (with met1..met3 the router kept 7 shorts
                                  ;# across it after 8 iterations; with met4, 0 after 5)
set TAP zv7t__tap                 ;# physical-only cells, by the library's naming
set SWTAP zv7t__tapkapwr          ;# the switched-row tap (nwell on KAPWR)
set FILL_GLOB zv7t__fill_*
set DRT_ITERS 20                  ;# detailed-route iterations at most (our blocks converge in <= 10)
set CLOCKED_PAD 1                 ;# free sites left and right of a clocked cell (placement padding)
set SW_PREFIX sw_                 ;# instances of the switched region (the generator's names)
# header sizing: the current a virtual rail carries is estimated from the switched cell area on it,
# C_SW fF per um2 of cell area charged once per clock period at VDD (a buf_2, 5.47 um2, stands for
# 5.5 fF: its own diffusion and gate load plus a short wire; a domino cell precharges and evaluates
# every cycle, so activity 1). I = C_SW x area x VDD / T_CLK. The headers of a pair are chosen
# after placement from the pair's own cells (the drop I x R_on within IR_BUDGET VDD), inserted, and
# the placement legalized again until every pair holds (flow/block_run.tcl checks it: ir_drop).
# Before placement, the floorplan reserves room for them: the band's switched area / pairs x
# PLACE_MARGIN a pair.
set C_SW 1.0                      ;# fF per um2 of switched cell area, every cycle
set T_CLK 2.0                     ;# ns, the clock period of flow/sta.tcl
set IR_BUDGET [spec::num block.ir_drop] ;# header drop budget, fraction of VDD (the specification)
set PLACE_MARGIN 1.5              ;# room reserved for headers: a pair's share of the area x this
set RON_T 27                      ;# header on-resistance: reports/power_cells.md at this temperature

set_thread_count $env(ZV_THREADS)
set t0 [clock milliseconds]
proc stamp {what} { puts [format "ZV_TIME %-20s %6.1f s" $what [expr {([clock milliseconds] - $::t0) / 1000.0}]] }

read_lef $env(ZV_TECHLEF)
# ZV_LEF: another library LEF (tools/route_cell.tcl tries a cell's own LEF)
read_lef [expr {[info exists env(ZV_LEF)] ? $env(ZV_LEF) : [file join $root lef zv7t.lef]}]
foreach l $env(ZV_LIB) { read_liberty $l }
read_verilog $env(ZV_VERILOG)
link_design $TOP
set db [ord::get_db]
set block [ord::get_db_block]
set tech [$db getTech]
set VDD [lindex [lsearch -inline -index 0 $::zv7t::CORNERS tt] 2]

# --- the library's power switches and always-on cells (Liberty), the switch control net (the
# generator's header line `// switch control: NET`)
set switches [dict create]
set aoncells {}
foreach l $env(ZV_LIB) {
    set switches [dict merge $switches [libread::lib_switch_cells $l]]
    lappend aoncells {*}[libread::lib_cells_with $l always_on]
}
set swinsts [lmap i [$block getInsts] {if {![string match $SW_PREFIX* [$i getName]]} continue; set i}]
set SWITCHED [expr {[llength $swinsts] > 0}]
if {$SWITCHED} {
    if {![regexp -line {^// switch control: (\S+)} [libread::slurp $env(ZV_VERILOG)] -> ctlname]} { error "$env(ZV_VERILOG): no line `// switch control: NET`" }
    set ctlnet [$block findNet $ctlname]
    if {$ctlnet eq "NULL" || $ctlnet eq ""} { error "switch control net $ctlname not in the netlist" }
    if {![dict size $switches]} { error "switched instances but no switch cell (switch_cell_type) in $env(ZV_LIB)" }
    # header on-resistance (reports/power_cells.md) at RON_T
    set ron [dict create]
    set pc [libread::slurp [file join $root reports power_cells.md]]
    dict for {c -} $switches {
        if {![regexp -line "^\\| $c \\| $RON_T \\| \[^|\]*\\| \[^|\]*\\| (\[0-9.\]+) \\|" $pc -> r]} { error "reports/power_cells.md: no R_on of $c at $RON_T C" }
        dict set ron $c $r
    }
}

# --- areas of the netlist: always-on region, switched region (its logic: the cells on the
# virtual rail, i.e. not always-on cells)
set a_ao 0.0; set a_sw 0.0; set a_swlogic 0.0; set n_ao 0; set n_sw 0
foreach i [$block getInsts] {
    set mm [$i getMaster]
    set ar [expr {[$mm getWidth] * [$mm getHeight] / 1.0e6}]
    if {[string match $SW_PREFIX* [$i getName]]} {
        set a_sw [expr {$a_sw + $ar}]; incr n_sw
        if {[$mm getName] ni $aoncells} { set a_swlogic [expr {$a_swlogic + $ar}] }
    } else { set a_ao [expr {$a_ao + $ar}]; incr n_ao }
}

# --- floorplan: rows on zv7t_site; the die margin a whole number of rows, so that the horizontal
# tracks (y = TRACK_Y j in every row) stay on one grid from the die origin. Core width: the VPWR
# met4 straps sit on sites COL0 + k STRAP_SITES, a tap column on every other strap (the tap pitch
# 2 STRAP_SITES = 62 sites <= TAP_PITCH_MAX: LU.2/LU.3 need every diffusion < 15.0 um from a tap)
# and on the last one; the row ends COL0 sites after the last strap. The width is the strap count
# nearest to a square core at UTIL; the rows: the switched band (pairs of rows, from the bottom of
# the core) holds the sw_* cells and the headers at UTIL, the always-on rows above it the rest.
set H [um $::zv7t::H]
set SW [um $::zv7t::SITE_W]
set tapstep [expr {2 * $STRAP_SITES}]
if {$tapstep * $::zv7t::SITE_W > $::zv7t::TAP_PITCH_MAX} { error "tap pitch $tapstep sites > TAP_PITCH_MAX" }
set side [expr {sqrt(($a_ao + $a_sw) * 100.0 / $UTIL)}]
set nstrap [expr {max(2, int(round(($side / $SW - 2 * $COL0 - 1) / $STRAP_SITES)))}]
set NSITE [expr {2 * $COL0 + 1 + $nstrap * $STRAP_SITES}]
set cols {}
for {set k 0} {$k <= $nstrap} {incr k} { if {$k % 2 == 0 || $k == $nstrap} { lappend cols [expr {$COL0 + $k * $STRAP_SITES}] } }
set tapw [expr {[[$db findMaster $TAP] getWidth] / $::zv7t::SITE_W}]
set rowfree [expr {($NSITE - [llength $cols] * $tapw) * $SW * $H}]   ;# um2 of a row outside the taps
proc rows_for {a} { expr {int(ceil($a * 100.0 / $::UTIL / $::rowfree))} }
set npair 0
if {$SWITCHED} {
    # header choice per pair: the set of switches of least area (then fewest) whose parallel
    # on-resistance keeps I x R within IR_BUDGET VDD
    proc hdr_search {types gneed sofar} {
        if {![llength $types]} {
            set g 0.0; set a 0
            foreach c $sofar { set g [expr {$g + 1.0 / [dict get $::ron $c]}]; incr a [[$::db findMaster $c] getWidth] }
            if {$g < $gneed || ![llength $sofar]} return
            set b $::hdr_best
            if {$b eq "" || $a < [lindex $b 0] || ($a == [lindex $b 0] && [llength $sofar] < [llength [lindex $b 1]])} { set ::hdr_best [list $a $sofar] }
            return
        }
        set c [lindex $types 0]
        set nmax [expr {int(ceil($gneed * [dict get $::ron $c]))}]
        for {set n 0} {$n <= $nmax} {incr n} { hdr_search [lrange $types 1 end] $gneed [concat $sofar [lrepeat $n $c]] }
    }
    proc size_pair {i_ua} {
        set ::hdr_best {}
        hdr_search [lsort [dict keys $::switches]] [expr {$i_ua * 1e-6 / ($::IR_BUDGET * $::VDD)}] {}
        return [lindex $::hdr_best 1]
    }
    # the pairs: the switched area and the headers reserved for it at UTIL
    set npair [expr {max(1, int(ceil([rows_for $a_sw] / 2.0)))}]
    while 1 {
        set i_est [expr {$C_SW * $a_swlogic / $npair * $PLACE_MARGIN * $VDD / $T_CLK}]   ;# fF V / ns = uA
        set a_hdr 0.0
        foreach c [size_pair $i_est] { set mm [$db findMaster $c]; set a_hdr [expr {$a_hdr + $npair * [$mm getWidth] * [$mm getHeight] / 1.0e6}] }
        if {[rows_for [expr {$a_sw + $a_hdr}]] <= 2 * $npair} break
        incr npair
    }
}
# always-on rows: at least 4 (with 1 or 2 global placement diverged, GPL-0305), and the core at least
# 8 rows tall (the met5 straps, pitch 6 rows at offset 3 rows, need 6.7: PDN-0185 in a smaller one)
set nrows_ao [expr {max(4, [rows_for $a_ao], 8 - 2 * $npair)}]
set NROWS [expr {2 * $npair + $nrows_ao}]
set m [expr {$MARGIN_ROWS * $H}]
set mx [expr {ceil($m / $SW) * $SW}]
set cw [expr {$NSITE * $SW}]
set ch [expr {$NROWS * $H}]
initialize_floorplan -site $::zv7t::SITE -die_area [list 0 0 [expr {$cw + 2 * $mx}] [expr {$ch + 2 * $m}]] \
    -core_area [list $mx $m [expr {$mx + $cw}] [expr {$m + $ch}]]
foreach l {li1 met1} {
    make_tracks $l -x_offset [um $::zv7t::TRACK_X0] -x_pitch [um $::zv7t::TRACK_X] \
        -y_offset [um $::zv7t::TRACK_Y] -y_pitch [um $::zv7t::TRACK_Y]
}
foreach l {met2 met3 met4 met5} { make_tracks $l }   ;# pitch and offset of the kit's tech LEF
if {[llength [$block getRows]] != $NROWS} { error "initialize_floorplan made [llength [$block getRows]] rows, $NROWS wanted" }
if {[[lindex [$block getRows] 0] getOrient] ne "R0"} { error "the lowest row is not N (R0): the band's pairs would not share their power rails" }
set swy0 [dbu $m]
set swy1 [dbu [expr {$m + 2 * $npair * $H}]]
proc row_of {y} { expr {int(round(($y - $::swy0) / double($::zv7t::H)))} }
proc pair_of_row {r} { expr {$r < 2 * $::npair ? $r / 2 : -1} }
puts "ZV_FLOOR core $NSITE sites x $NROWS rows ([um [dbu $cw]] x [um [dbu $ch]] um); switched band: rows 0..[expr {2 * $npair - 1}] ($npair pairs, [format %.1f $a_sw] um2 of sw_* cells, $n_sw instances); always-on: rows [expr {2 * $npair}]..[expr {$NROWS - 1}] ([format %.1f $a_ao] um2, $n_ao instances)"
stamp floorplan

# --- taps: columns in every row on the tap sites (aligned: zv7t__tap keeps its tap diffusions
# 0.315 um and its implant islands 0.19 um from its top and bottom edges, so taps stack across
# shared rails with logic cells right beside them); zv7t__tap in the always-on rows, the
# switched-row tap in the band
set tapm [$db findMaster $TAP]
set tapkm [$db findMaster $SWTAP]
set ntap 0
foreach row [$block getRows] {
    lassign [$row getOrigin] x0 y0
    set r [row_of $y0]
    set sw [expr {[pair_of_row $r] >= 0}]
    foreach c $cols {
        set inst [odb::dbInst_create $block [expr {$sw ? $tapkm : $tapm}] "[expr {$sw ? {TAPK} : {TAP}}]_${r}_$c"]
        $inst setOrient [$row getOrient]
        $inst setLocation [expr {$x0 + $c * $::zv7t::SITE_W}] $y0
        $inst setPlacementStatus FIRM
        incr ntap
    }
}
puts "ZV_TAPS $ntap taps, columns at sites [join $cols {, }] (pitch <= $tapstep sites) of every row[expr {$npair ? "; $SWTAP in the band" : ""}]"

# --- headers (inserted after placement, below): a pair's switches right of its tap columns,
# spread along the pair (a column in turn, the two rows in turn; several in one place abut,
# sharing the column's KAPWR via stack). The virtual nets now.
set hdrinsts {}             ;# {pair name master} of every header
set vnets {}
proc insert_headers {p hl} {
    global block db cols tapw switches ctlnet hdrinsts SW_PREFIX
    foreach h $hdrinsts { lassign $h hp name; if {$hp == $p} { odb::dbInst_destroy [$block findInst $name] } }
    set hdrinsts [lmap h $hdrinsts {if {[lindex $h 0] == $p} continue; set h}]
    set rows [$block getRows]
    set hl [lsort -decreasing -command {apply {{a b} {expr {[[$::db findMaster $a] getWidth] - [[$::db findMaster $b] getWidth]}}}} $hl]
    set n [llength $hl]
    set i 0
    foreach c $hl {
        set col [lindex $cols [expr {min([llength $cols] - 1, $i * [llength $cols] / $n)}]]
        set r [expr {2 * $p + $i % 2}]
        set row [lindex $rows $r]
        lassign [$row getOrigin] x0 y0
        if {![info exists fillx($r,$col)]} { set fillx($r,$col) [expr {$col + $tapw}] }
        set name "${SW_PREFIX}hdr_${p}_$i"
        set inst [odb::dbInst_create $block [$db findMaster $c] $name]
        $inst setOrient [$row getOrient]
        $inst setLocation [expr {$x0 + $fillx($r,$col) * $::zv7t::SITE_W}] $y0
        $inst setPlacementStatus FIRM
        set fillx($r,$col) [expr {$fillx($r,$col) + [[$db findMaster $c] getWidth] / $::zv7t::SITE_W}]
        [$inst findITerm [dict get $switches $c control]] connect $ctlnet
        lappend hdrinsts [list $p $name $c]
        incr i
    }
}
# switched logic of each pair as placed (the cells on its virtual rail: neither switches nor
# always-on cells): {area_um2 count} a pair
proc pair_loads {} {
    global block npair SW_PREFIX switches aoncells
    set r [lrepeat $npair {0.0 0}]
    foreach i [$block getInsts] {
        if {![string match $SW_PREFIX* [$i getName]]} continue
        set mm [$i getMaster]
        if {[dict exists $switches [$mm getName]] || [$mm getName] in $aoncells} continue
        set p [pair_of_row [row_of [lindex [$i getLocation] 1]]]
        if {$p < 0} continue
        lassign [lindex $r $p] a n
        lset r $p [list [expr {$a + [$mm getWidth] * [$mm getHeight] / 1.0e6}] [incr n]]
    }
    return $r
}
proc r_par {hl} { set g 0.0; foreach c $hl { set g [expr {$g + 1.0 / [dict get $::ron $c]}] }; expr {$g > 0 ? 1.0 / $g : 1e30} }
proc i_of {area} { expr {$::C_SW * $area * $::VDD / $::T_CLK} }
for {set p 0} {$p < $npair} {incr p} {
    set net [odb::dbNet_create $block VVPWR_$p]
    $net setSpecial
    $net setSigType POWER
    lappend vnets VVPWR_$p
}

# --- supply connections (rules kept: global_connect runs again after the fill). The band's VPWR
# pins (its cells', taps', fills' and the headers' switched outputs) go to their pair's virtual
# net after placement, by row.
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern "^(VPB|$::zv7t::KAPWR)\$" -power
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect

# --- power grid: pdngen; with a band, one voltage domain a pair (region: the pair inset by 1 dbu
# at top and bottom: pdngen takes every row a region overlaps or merely touches), switched power
# VVPWR_<k>, ground VGND
set sp [expr {$STRAP_SITES * $SW}]
set rail_w [um [expr {2 * $::zv7t::RAIL_HW}]]
for {set p 0} {$p < $npair} {incr p} {
    set ya [expr {$m + 2 * $p * $H}]
    create_voltage_domain SW$p -area [list $mx [expr {$ya + 0.001}] [expr {$mx + $cw}] [expr {$ya + 2 * $H - 0.001}]]
}
set_voltage_domain -power VPWR -ground VGND
for {set p 0} {$p < $npair} {incr p} {
    set_voltage_domain -name SW$p -region SW$p -power VPWR -ground VGND -switched_power VVPWR_$p
}
# core grid: the always-on rows' rails, met4/met5 VPWR/VGND straps over the whole core (VPWR = the
# true supply over the band too); met4 VPWR straps centred on the strap sites (the tap columns)
define_pdn_grid -name core -pins {met5} -starts_with POWER
add_pdn_stripe -grid core -layer met1 -width $rail_w -followpins
add_pdn_stripe -grid core -layer met4 -width $STRAP_W -pitch $sp -offset [expr {($COL0 + 0.5) * $SW}] -starts_with POWER
add_pdn_stripe -grid core -layer met5 -width $STRAP_W -pitch [expr {6 * $H}] -offset [expr {3 * $H}]
add_pdn_connect -grid core -layers {met1 met4}
add_pdn_connect -grid core -layers {met4 met5}
# a pair's grid: only its VVPWR/VGND rails. No straps and no connects: a region grid blocks its
# area on every layer of its straps and every intermediate layer of its connects (Grid::
# getGridLevelObstructions), which cuts the core's met4 straps at the band (PDN-0178/PDN-0179); a
# connect to the core's met5 fails with PDN-0113. The band's own VGND rails get the core's stacks
# below.
for {set p 0} {$p < $npair} {incr p} {
    define_pdn_grid -name swg$p -voltage_domains SW$p -starts_with POWER
    add_pdn_stripe -grid swg$p -layer met1 -width $rail_w -followpins
}
pdngen

proc net_boxes {net} {
    set r {}
    foreach w [$net getSWires] { foreach b [$w getWires] { lappend r $b } }
    return $r
}
proc box_centre {b} {
    if {[$b isVia]} { return [$b getViaXY] }
    return [list [expr {([$b xMin] + [$b xMax]) / 2}] [expr {([$b yMin] + [$b yMax]) / 2}]]
}
# a met4 strap of NET that pdngen trimmed short of y (it trims a strap to its last via):
# lengthened in its own column to reach y +- 0.4 (SWIRE takes the new piece)
proc reach {net swire x y} {
    foreach b [net_boxes $net] {
        if {[$b isVia] || [[$b getTechLayer] getName] ne "met4" || [$b xMin] > $x || [$b xMax] < $x} continue
        if {$y - 400 >= [$b yMin] && $y + 400 <= [$b yMax]} return
        set c $b
    }
    if {![info exists c]} { error "no met4 strap of [$net getName] over x [um $x]" }
    odb::dbSBox_create $swire [$c getTechLayer] [$c xMin] [expr {min([$c yMin], $y - 400)}] [$c xMax] [expr {max([$c yMax], $y + 400)}] STRIPE
    puts "ZV_STRAP [$net getName] met4 at x [um [expr {([$c xMin] + [$c xMax]) / 2}]] lengthened to y [um $y]"
}
if {$SWITCHED} {
    # the band's own VGND rails (those no always-on row shares: between two pairs, and at the
    # core's bottom edge): the core's met1-met4 stacks of the shared rail at the band's top,
    # copied shape for shape onto each of them
    set vgnd [$block findNet VGND]
    set gw [odb::dbSWire_create $vgnd ROUTED]
    set inner {}
    for {set r 0} {$r < 2 * $npair} {incr r 2} { lappend inner [expr {$swy0 + $r * $::zv7t::H}] }
    if {$NROWS <= 2 * $npair} { error "no always-on row: the whole core is switched" }
    set ysrc $swy1
    set ncopied 0
    set stackx {}
    foreach b [net_boxes $vgnd] {
        lassign [box_centre $b] x y
        if {$y != $ysrc} continue
        if {![$b isVia] && [$b getWireShapeType] eq "FOLLOWPIN"} continue
        foreach yd $inner {
            if {[$b isVia]} {
                set v [$b getBlockVia]
                if {$v eq "NULL"} { odb::dbSBox_create $gw [$b getTechVia] $x $yd STRIPE } else { odb::dbSBox_create $gw $v $x $yd STRIPE }
                lappend stackx [list $x $yd]
            } else {
                set dy [expr {$yd - $y}]
                odb::dbSBox_create $gw [$b getTechLayer] [$b xMin] [expr {[$b yMin] + $dy}] [$b xMax] [expr {[$b yMax] + $dy}] [$b getWireShapeType]
            }
            incr ncopied
        }
    }
    foreach xy [lsort -unique $stackx] { reach $vgnd $gw {*}$xy }
    if {$ncopied == 0} { error "no VGND stack on the shared rail at y [um $ysrc]" }
    puts "ZV_VGND band-only rails at y [lmap y $inner {um $y}]: $ncopied shapes copied from the rail at y [um $ysrc]"
    # each virtual rail: one met1 followpin of its own net, nothing else
    foreach vn $vnets {
        set ys {}
        foreach b [net_boxes [$block findNet $vn]] {
            if {[$b isVia] || [$b getWireShapeType] ne "FOLLOWPIN"} { error "$vn: pdngen made a shape other than its rail" }
            lappend ys [um [lindex [box_centre $b] 1]]
        }
        puts "ZV_VRAIL $vn met1 rail at y [lsort -unique $ys]"
    }

    # placement region: the band exactly. The voltage domains' inset regions cannot be used to
    # place (rows stick out of them, DPL-0016) and a region's box cannot be changed, so their
    # groups and regions go and an exact region + group holds the switched instances.
    for {set p 0} {$p < $npair} {incr p} {
        odb::dbGroup_destroy [$block findGroup SW$p]
        odb::dbRegion_destroy [$block findRegion SW$p]
    }
    set preg [odb::dbRegion_create $block SWP]
    odb::dbBox_create $preg [dbu $mx] $swy0 [dbu [expr {$mx + $cw}]] $swy1
    set pgrp [odb::dbGroup_create $preg SWP]
    foreach i $swinsts { $pgrp addInst $i }
}
stamp pdn

# --- place
place_pins -hor_layers met3 -ver_layers met2
stamp place_pins
# clocked cells (a pin named CLK, the kit's convention, or `clock : true` in the Liberty: the domino
# cells and the retention flops) keep CLOCKED_PAD free sites on either side: their input pins sit
# in one row 0.34 apart, and two such cells abutting put a neighbour's landing 0.34 from theirs
# (the violations left by the router at domino pins in an earlier version of this block were
# between abutting domino cells)
set clockpins [dict create]
foreach l $env(ZV_LIB) { set clockpins [dict merge $clockpins [libread::lib_clock_pins $l]] }
set clocked {}
foreach i [$block getInsts] {
    set mm [$i getMaster]
    foreach mt [$mm getMTerms] {
        set pn [$mt getName]
        if {$pn eq "CLK" || ([dict exists $clockpins [$mm getName]] && $pn in [dict get $clockpins [$mm getName]])} { lappend clocked [$mm getName] }
    }
}
set clocked [lsort -unique $clocked]
if {[llength $clocked] && $CLOCKED_PAD > 0} {
    set_placement_padding -masters $clocked -left $CLOCKED_PAD -right $CLOCKED_PAD
    puts "ZV_PAD $CLOCKED_PAD sites either side of [join $clocked {, }]"
}
# one thread: for a block this size OpenMP threads cost far more than they give (measured: 0.04 s
# on one thread, 45 s on eight threads of a loaded machine)
set_thread_count 1
global_placement -density [expr {$UTIL / 100.0 + 0.1}]
set_thread_count $env(ZV_THREADS)
stamp global_placement
detailed_placement
stamp detailed_placement
# the headers of each pair from its own cells: the switches of least area whose parallel R_on keeps
# the pair's I x R within IR_BUDGET VDD; every switch cell of the library in the block (one the
# choice leaves out joins the pair of the largest drop: a header more only lowers its R). Inserted,
# the placement legalized again (cells move out of the headers' sites, some to another pair), and
# again until every pair's headers hold its load; a pair keeps headers that still hold.
set hsets [lrepeat $npair {}]
for {set it 0} {$SWITCHED} {incr it} {
    set loads [pair_loads]
    set want $hsets
    for {set p 0} {$p < $npair} {incr p} {
        set i [i_of [lindex $loads $p 0]]
        if {![llength [lindex $want $p]] || $i * 1e-6 * [r_par [lindex $want $p]] > $IR_BUDGET * $VDD} { lset want $p [size_pair $i] }
    }
    foreach c [lsort [dict keys $switches]] {
        if {[lsearch -exact [concat {*}$want] $c] >= 0} continue
        set worst 0
        for {set p 1} {$p < $npair} {incr p} {
            if {[i_of [lindex $loads $p 0]] * [r_par [lindex $want $p]] > [i_of [lindex $loads $worst 0]] * [r_par [lindex $want $worst]]} { set worst $p }
        }
        lset want $worst [concat [lindex $want $worst] $c]
    }
    if {$want eq $hsets} break
    if {$it == 5} { error "header sizing did not settle after 5 placements" }
    for {set p 0} {$p < $npair} {incr p} { if {[lindex $want $p] ne [lindex $hsets $p]} { insert_headers $p [lindex $want $p] } }
    set hsets $want
    puts "ZV_HEADERS pass [expr {$it + 1}]: [llength $hdrinsts] switches on $npair virtual rails ([join [lmap h $hsets {join [lmap c $h {string map {zv7t__ {}} $c}] +}] {, }]); control net $ctlname"
    detailed_placement
}
stamp headers
check_placement -verbose
set fills {}
foreach l [$db getLibs] {
    foreach x [$l getMasters] { if {[string match $FILL_GLOB [$x getName]]} { lappend fills [$x getName] } }
}
# the padding has done its work: the fills may take the free sites beside the clocked cells
if {[llength $clocked] && $CLOCKED_PAD > 0} { set_placement_padding -masters $clocked -left 0 -right 0 }
filler_placement [lsort -unique $fills]
check_placement -verbose
global_connect
# the regions held: every sw_* instance in the band, every other cell outside it; in the band
# every VPWR pin goes to its pair's virtual rail
set nvp 0
foreach i [$block getInsts] {
    lassign [$i getLocation] x y
    set p [pair_of_row [row_of $y]]
    set mm [$i getMaster]
    set issw [string match $SW_PREFIX* [$i getName]]
    if {$issw && $p < 0} { error "switched instance [$i getName] placed outside the band (row [row_of $y])" }
    if {$p < 0} continue
    set phys [expr {[$mm getName] in [list $TAP $SWTAP] || [string match $FILL_GLOB [$mm getName]]}]
    if {!$issw && !$phys} { error "always-on instance [$i getName] placed in the switched band (row [row_of $y])" }
    set it [$i findITerm VPWR]
    if {$it ne "NULL" && $it ne ""} { $it connect [$block findNet VVPWR_$p]; incr nvp }
}
if {$SWITCHED} { puts "ZV_VPINS $nvp VPWR pins in the band on their pair's virtual rail" }
stamp place

# --- KAPWR: every KAPWR met2 strip (abutting strips merged into runs) to a VPWR met4 strap:
# via2 + met3 pad + via3 where the run lies under a strap, else a met3 jog to the nearest strap.
# The met3 of a stack or jog spans both rows that share a virtual rail, so shapes of the two rows
# merge instead of standing 0.24 apart or meeting corner to corner.
set m3 [$tech findLayer met3]
set v2 [$tech findVia M2M3_PR]
set v3 [$tech findVia M3M4_PR]
set vpwr [$block findNet VPWR]
set straps {}
foreach swr [$vpwr getSWires] {
    foreach b [$swr getWires] {
        if {![$b isVia] && [[$b getTechLayer] getName] eq "met4"} { lappend straps [list [$b xMin] [$b xMax] [$b yMin] [$b yMax]] }
    }
}
set straps [lsort -integer -index 0 $straps]
set runs {}
foreach i [$block getInsts] {
    set it [$i findITerm $::zv7t::KAPWR]
    if {$it eq "NULL" || $it eq ""} continue
    set bb [$it getBBox]
    lappend runs [list [$bb xMin] [$bb yMin] [$bb xMax] [$bb yMax] [$i getName]]
}
set runs [lsort -integer -index 1 [lsort -integer -index 0 $runs]]
set merged {}
foreach r $runs {
    lassign $r x0 y0 x1 y1 n
    if {[llength $merged]} {
        lassign [lindex $merged end] px0 py0 px1 py1 pn
        if {$py0 == $y0 && $x0 <= $px1} {
            lset merged end [list $px0 $py0 [expr {max($px1, $x1)}] $py1 "$pn $n"]
            continue
        }
    }
    lappend merged $r
}
set nstack 0; set njog 0
if {[llength $merged]} {
    set kw [odb::dbSWire_create $vpwr ROUTED]
    set m3shapes {}
    set E2 140 ;# via2 met2 half width (M2M3_PR)
    set E4 165 ;# via3 met4 half width (M3M4_PR)
    foreach r $merged {
        lassign $r x0 y0 x1 y1 names
        set yc [expr {($y0 + $y1) / 2}]
        set row [expr {int(floor(($yc - $swy0) / double($::zv7t::H)))}]
        set rowy [expr {$swy0 + $row * $::zv7t::H}]
        # met3 y band: the power rail line of the row +- 0.52, the same for both rows that share
        # the rail (a KAPWR strip's centre is 0.32 from it), so their met3 shapes merge
        set rail [expr {$yc > $rowy + $::zv7t::H / 2 ? $rowy + $::zv7t::H : $rowy}]
        set p0 [expr {$rail - 520}]; set p1 [expr {$rail + 520}]
        set done 0
        foreach s $straps {
            lassign $s sx0 sx1
            set a [expr {max($x0 + $E2, $sx0 + $E4)}]
            set b [expr {min($x1 - $E2, $sx1 - $E4)}]
            if {$b < $a} continue
            set n [expr {min(3, ($b - $a) / 400 + 1)}]
            set xs [expr {($a + $b) / 2 - ($n - 1) * 200}]
            for {set k 0} {$k < $n} {incr k} {
                set x [expr {$xs + 400 * $k}]
                odb::dbSBox_create $kw $v2 $x $yc STRIPE
                odb::dbSBox_create $kw $v3 $x $yc STRIPE
            }
            set px0 [expr {min($xs - 200, ($xs + ($xs + 400 * ($n - 1))) / 2 - 250)}]
            set px1 [expr {max($xs + 400 * ($n - 1) + 200, ($xs + ($xs + 400 * ($n - 1))) / 2 + 250)}]
            lappend m3shapes [list $p0 $p1 $px0 $px1]
            reach $vpwr $kw [expr {($sx0 + $sx1) / 2}] $yc
            incr nstack; set done 1
            break
        }
        if {$done} continue
        # jog: via2 inside the run at the end nearest to the nearest strap, met3 to the strap centre
        set best {}
        foreach s $straps {
            lassign $s sx0 sx1
            set sc [expr {($sx0 + $sx1) / 2}]
            set d [expr {$sc < $x0 ? $x0 - $sc : ($sc > $x1 ? $sc - $x1 : 0)}]
            if {$best eq "" || $d < [lindex $best 0]} { set best [list $d $sc $s] }
        }
        lassign $best - sc s
        reach $vpwr $kw $sc $yc
        set xv [expr {$sc < $x0 ? $x0 + $E2 + 60 : $x1 - $E2 - 60}]
        odb::dbSBox_create $kw $v2 $xv $yc STRIPE
        odb::dbSBox_create $kw $v3 $sc $yc STRIPE
        lappend m3shapes [list $p0 $p1 [expr {min($xv, $sc) - 250}] [expr {max($xv, $sc) + 250}]]
        incr njog
        puts "ZV_KAPWR jog: $names (row $row) met3 [um [expr {abs($sc - $xv)}]] um to the strap at x [um $sc]"
    }
    # met3: shapes of one row band that overlap or stand closer than met3 spacing (0.30) become one
    set m3shapes [lsort -integer -index 2 [lsort -integer -index 0 $m3shapes]]
    set m3shapes [lsort -integer -index 0 $m3shapes]
    set m3m {}
    foreach q $m3shapes {
        lassign $q p0 p1 a b
        if {[llength $m3m]} {
            lassign [lindex $m3m end] q0 q1 qa qb
            if {$q0 == $p0 && $q1 == $p1 && $a < $qb + 300} { lset m3m end 3 [expr {max($qb, $b)}]; continue }
        }
        lappend m3m $q
    }
    foreach q $m3m { lassign $q p0 p1 a b; odb::dbSBox_create $kw $m3 $a $p0 $b $p1 STRIPE }
}
puts "ZV_KAPWR [llength $runs] KAPWR pins in [llength $merged] strips: $nstack via stacks under a strap, $njog met3 jogs"
stamp kapwr

# --- each virtual rail's load as placed and its drop across its headers in parallel
set irlines {}
set loads [expr {$SWITCHED ? [pair_loads] : {}}]
for {set p 0} {$p < $npair} {incr p} {
    set hn {}
    foreach h $hdrinsts { lassign $h hp name c; if {$hp == $p} { lappend hn [list $name $c] } }
    lassign [lindex $loads $p] area nc
    set r [r_par [lmap x $hn {lindex $x 1}]]
    set i [i_of $area]
    set drop [expr {$i * 1e-6 * $r * 1000}]
    lappend irlines [list VVPWR_$p [list [expr {2 * $p}] [expr {2 * $p + 1}]] $nc [format %.1f $area] [format %.1f $i] [format %.0f $r] [format %.1f $drop] $hn]
    puts [format "ZV_IR VVPWR_%d rows %d,%d: %d cells %.1f um2 -> %.1f uA; headers %s: R_on %.0f ohm in parallel -> drop %.1f mV (budget %.0f mV)" \
        $p [expr {2 * $p}] [expr {2 * $p + 1}] $nc $area $i [join [lmap x $hn {string map {zv7t__ {}} [lindex $x 1]}] {+}] $r $drop [expr {$IR_BUDGET * $VDD * 1000}]]
}

# --- route
set_routing_layers -signal [join $SIGNAL_LAYERS -]
global_route
stamp global_route
# the router stops after DRT_ITERS iterations (its default, 64, let a block that does not
# converge run for over an hour): violations left then fail the route check.
# ZV_DRT_ITERS overrides it (tools/route_cell.tcl)
set drt_args [list -droute_end_iter $DRT_ITERS -verbose 0]
if {[info exists env(ZV_DRT_ITERS)]} { set drt_args [list -droute_end_iter $env(ZV_DRT_ITERS) -verbose 1] }
detailed_route -output_drc $out/route_drc.rpt {*}$drt_args
set nviol 0
if {[file exists $out/route_drc.rpt]} {
    set h [open $out/route_drc.rpt]
    foreach line [split [read $h] "\n"] { if {[string match "violation type*" $line]} { incr nviol } }
    close $h
}
puts "ZV_ROUTE_VIOLATIONS $nviol"
stamp detailed_route

# --- outputs
write_def $out/$TOP.def
write_verilog $out/$TOP.routed.v
write_cdl -include_fillers -masters $env(ZV_MASTERS) $out/$TOP.cdl
extract_parasitics -ext_model_file $env(ZV_RCX)
write_spef $out/$TOP.spef

# --- numbers for the report
set core [$block getCoreArea]
set die [$block getDieArea]
proc area_um2 {r} { expr {[$r dx] * [$r dy] / 1.0e6} }
unset -nocomplain a; array unset cnt; set a(logic) 0; set a(tap) 0; set a(fill) 0; set cnt(logic) 0; set cnt(tap) 0; set cnt(fill) 0
foreach i [$block getInsts] {
    set mm [$i getMaster]
    set k logic
    if {[$mm getName] in [list $TAP $SWTAP]} { set k tap } elseif {[string match $FILL_GLOB [$mm getName]]} { set k fill }
    set a($k) [expr {$a($k) + [$mm getWidth] * [$mm getHeight] / 1.0e6}]
    incr cnt($k)
}
set ca [area_um2 $core]
set h [open $out/numbers.tcl w]
puts $h [list set die_um [list [um [$die dx]] [um [$die dy]]]]
puts $h [list set core_um [list [um [$core dx]] [um [$core dy]]]]
puts $h [list set rows [llength [$block getRows]]]
foreach k {logic tap fill} { puts $h [list set n_$k $cnt($k)]; puts $h [list set area_$k [format %.2f $a($k)]] }
puts $h [list set core_area [format %.2f $ca]]
puts $h [list set util_cells [format %.1f [expr {100.0 * ($a(logic) + $a(tap)) / $ca}]]]
puts $h [list set util_filled [format %.1f [expr {100.0 * ($a(logic) + $a(tap) + $a(fill)) / $ca}]]]
puts $h [list set route_violations $nviol]
puts $h [list set nets [llength [$block getNets]]]
# the two regions and the virtual rails
puts $h [list set rows_sw [expr {2 * $npair}]]
puts $h [list set rows_ao $nrows_ao]
puts $h [list set n_sw_inst $n_sw]
puts $h [list set n_ao_inst $n_ao]
puts $h [list set area_sw [format %.2f $a_sw]]
puts $h [list set area_ao [format %.2f $a_ao]]
puts $h [list set n_headers [llength $hdrinsts]]
puts $h [list set kapwr_ties [list [llength $runs] [llength $merged] $nstack $njog]]
# per virtual net: {net rows cells area_um2 I_uA R_ohm drop_mV {{inst master} ...}}
puts $h [list set vrails $irlines]
puts $h [list set ir_model [list C_SW $C_SW T_CLK $T_CLK VDD $VDD IR_BUDGET $IR_BUDGET PLACE_MARGIN $PLACE_MARGIN RON_T $RON_T]]
if {$SWITCHED} { puts $h [list set r_on $ron] }
close $h
stamp done
