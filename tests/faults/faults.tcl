# Deliberate test bugs: the planted faults, each a damage applied to a copy of a cell (its .mag,
# model, schematic, the library LEF or its R+C netlist) in build/faults, never to the cell itself.
# name {base cell, what is damaged, the check that must catch it}.
# Each damage script runs with $mag (lines of the copied .mag) and $dir (the copy's folder).
set ::FAULTS {
    template_height {
        cell inv_1 check template
        what "cell boundary 0.02 um taller than the 2.38 um row"
        damage { set mag [damage::replace $mag {^string FIXED_BBOX } "string FIXED_BBOX 0 0 276 480"] }
    }
    li_spacing {
        cell inv_1 check {drc_magic drc_klayout}
        what "A's li1 pad widened to 0.02 um from Y (li.3 spacing 0.17)"
        damage { set mag [damage::addrects $mag locali {{rect 119 187 149 221}}] }
    }
    contact_removed {
        cell inv_1 check lvs
        what "the only licon of the nfet drain (Y) removed"
        damage { set mag [damage::retype $mag ndiffc ndiff {164 81 198 115}] }
    }
    inner_net_cut {
        cell buf_2 check lvs
        what "buf_2's middle net n1 cut: mcon from n1's li1 to its met1 route removed"
        damage { set mag [damage::retype $mag viali locali {293 323 327 357}] }
    }
    model_wrong {
        cell inv_1 check extsim
        what "Verilog model says Y = A: the extracted inverter must disagree"
        damage {
            set v [file join $dir zv7t__inv_1.v]
            set h [open $v]; set t [read $h]; close $h
            set h [open $v w]; puts -nonewline $h [string map {"assign Y = ~A;" "assign Y = A;"} $t]; close $h
        }
    }
    lef_pin_moved {
        cell inv_1 check {lef lef_pins}
        what "library LEF with inv_1's pin A moved 0.34 um right of its li1 shape"
        damage {
            set h [open [file join $::ROOT lef zv7t.lef]]; set t [read $h]; close $h
            set t [string map {"MACRO zv7t__inv_1\n" "MACRO zv7t__inv_1\n#"} $t]
            set t [regsub {(#.*?PIN A\n.*?RECT )0\.390 0\.855 0\.595 1\.185} $t {\10.730 0.855 0.935 1.185}]
            set t [string map {"MACRO zv7t__inv_1\n#" "MACRO zv7t__inv_1\n"} $t]
            set h [open [file join $dir zv7t.lef] w]; puts -nonewline $h $t; close $h
            set ::env(ZV_LEF) [file join $dir zv7t.lef]
        }
    }
    std_pfet_under_hvtp {
        cell inv_1 check lvs_gds
        what "inv_1's pfet made a pfet_01v8 in layout paint and schematic alike, left under the hvtp band (an hvt device in the masks)"
        damage {
            set mag [damage::retype $mag pmoshvt pmos {0 0 276 476}]
            set sf [file join $dir zv7t__inv_1.sch]
            set h [open $sf]; set t [read $h]; close $h
            set h [open $sf w]; puts -nonewline $h [string map {pfet_01v8_hvt pfet_01v8} $t]; close $h
        }
    }
    keeper_gate_cut {
        cell dor4_1 check hold
        what "dor4_1's keeper gate cut from X (the li1 band from the keeper's gate pad to the X column cut at x 3.40..3.95): the gate is a net of its own with no DC path"
        damage { set mag [damage::cut $mag locali {680 280 790 330}] }
    }
    dmux4_a0_a1_swapped {
        cell dmux4_1 check {lvs extsim}
        what "dmux4_1's labels A0 and A1 swapped in the layout: A1 now goes with S0"
        damage {
            set mag [lmap l $mag {
                if {[regexp {^flabel .* A0$} $l]} { set l [regsub {A0$} $l A1@] } elseif {[regexp {^flabel .* A1$} $l]} { set l [regsub {A1$} $l A0] }
                string map {A1@ A1} $l
            }]
        }
    }
    rdff_d_save_swapped {
        cell rdff_1 check {lvs retention}
        what "rdff_1's labels D and SAVE swapped in the layout: the data input drives the save gate"
        damage {
            set mag [lmap l $mag {
                if {[regexp {^flabel .* D$} $l]} { set l [regsub {D$} $l SAVE@] } elseif {[regexp {^flabel .* SAVE$} $l]} { set l [regsub {SAVE$} $l D] }
                string map {SAVE@ SAVE} $l
            }]
        }
    }
    kapwr_via_to_rail {
        cell hdr_1 check supply_rails
        what "hdr_1 with a via1 (and met2 over it) joining the met2 KAPWR strip to the met1 VPWR rail"
        damage {
            set mag [damage::addrects $mag metal2 {{rect 40 432 112 504}}]
            set mag [damage::addrects $mag via1 {{rect 50 442 102 494}}]
        }
    }
    nwell_short {
        cell inv_1 check wells
        what "nwell stops 0.08 um short of inv_1's right edge (x 1.30 of 1.38)"
        damage { set mag [damage::replace $mag {^rect -38 226 314 514$} "rect -38 226 260 514"] }
    }
    tap_island_corner {
        cell tap check wells
        what "tap's psdm column cut back to end at Y_NW: it would touch the neighbours' psdm band at a corner"
        damage { set mag [damage::replace $mag {^string MASKHINTS_PSDM } "string MASKHINTS_PSDM 0 38 92 [expr {$::zv7t::Y_NW / 5}]"] }
    }
    pin_off_track {
        cell inv_1 check pins
        what "inv_1's pin A (li1 pad and poly contact) shifted 0.10 um left, off the x = 0.51 track"
        damage {
            set mag [damage::retype $mag polycont poly {78 187 112 221}]
            set mag [damage::delete_rects $mag locali {78 171 119 237}]
            set mag [damage::addrects $mag poly {{rect 42 171 62 237}}]
            set mag [damage::addrects $mag polycont {{rect 58 187 92 221}}]
            set mag [damage::addrects $mag locali {{rect 58 171 99 187} {rect 58 221 99 237} {rect 92 187 99 221}}]
            set mag [damage::replace $mag {^flabel locali 78 171 119 237 } "flabel locali 58 171 99 237 0 FreeSans 1 0 0 0 A"]
        }
    }
    pin_under_obs_met1 {
        cell inv_1 check pins
        what "met1 of Y's own net laid over all of Y's grid points (clean in DRC, but a router blockage in the LEF's OBS)"
        damage {
            set mag [damage::addrects $mag viali {{rect 158 222 192 256}}]
            set mag [damage::addrects $mag metal1 {{rect 152 80 198 398}}]
        }
    }
    pin_no_via_up {
        cell inv_1 check pins
        what "a floating met1 L 0.14 above and 0.14 right of A's only landing pad (0.51, 1.02): the pad is clean, but no via1 fits on it either way round"
        damage { set mag [damage::addrects $mag metal1 {{rect 40 261 187 289} {rect 159 170 187 261}}] }
    }
    lef_obs_missing {
        cell buf_2 check lef_pins
        what "library LEF without buf_2's OBS (its inner net n1 on li1 and met1, the rails' li1)"
        damage {
            set h [open [file join $::ROOT lef zv7t.lef]]; set t [read $h]; close $h
            set t [regsub {(MACRO zv7t__buf_2\n.*?)  OBS\n.*?\n  END\n(END zv7t__buf_2)} $t {\1\2}]
            set h [open [file join $dir zv7t.lef] w]; puts -nonewline $h $t; close $h
            set ::env(ZV_LEF) [file join $dir zv7t.lef]
        }
    }
    obs_track_gap {
        cell dor2_1 check lef_pins
        what "library LEF with dor2_1's OBS met1 column (dyn's descent) reaching down to y 0.875: 0.125 over a router's wire on the track y 0.68"
        damage {
            set h [open [file join $::ROOT lef zv7t.lef]]; set t [read $h]; close $h
            set n [regsub {(MACRO zv7t__dor2_1\n.*?RECT 2\.355 )0\.905( 2\.585 1\.745 ;)} $t {\10.875\2} t]
            if {!$n} { error "dor2_1's OBS column (2.355 0.905 2.585 1.745) not found in lef/zv7t.lef" }
            set h [open [file join $dir zv7t.lef] w]; puts -nonewline $h $t; close $h
            set ::env(ZV_LEF) [file join $dir zv7t.lef]
        }
    }
    poly_at_edge {
        cell inv_1 check {drc_magic drc_klayout}
        subject pairs_N_FN
        run {array --arr pairs_N_FN --out $fdir/row $dir}
        what "inv_1 with poly 0.05 um from its right edge: alone between taps it is clean, inv_1 N | inv_1 FN puts poly 0.10 apart"
        damage { set mag [damage::addrects $mag poly {{rect 153 180 266 210}}] }
    }
    tap_column_removed {
        cell tap check latchup
        subject array_lu_notap
        run {array --arr array_lu_notap --out $fdir/row}
        what "array_lu (tap columns every TAP_PITCH_MAX) with its middle tap column replaced by fill"
        damage {}
    }
    parasitics_coupling_dup {
        cell dand2_1 check parasitics
        subject zv7t__dand2_1
        run {parasitics $dir/zv7t__dand2_1.rc.spice $dir/zv7t__dand2_1.lumped.spice}
        what "dand2_1's R+C netlist with one coupling capacitor duplicated into substrate"
        damage {
            # the good cell's netlists, from its checked build folder
            set q [file join $::ROOT build qa repo cells dand2_1 qa]
            source [file join $::ROOT kit spec.tcl]
            source [file join $::ROOT kit parasitics.tcl]
            set lump [file join $q zv7t__dand2_1.lumped.spice]
            file copy -force $lump $dir
            set h [open [file join $q zv7t__dand2_1.rc.spice]]; set t [read $h]; close $h
            set l [pex::lumped $lump]
            set nets [dict get $l nets]; set tot [dict get $l totals]
            lassign [damage::dup_coupling $t [pex::substrate [file join $q zv7t__dand2_1.ext]] \
                [list apply {{nets n} { pex::net_of $n $nets }} $nets] [list dict get $tot] \
                [list apply {{tot net} { expr {max([spec::num parasitics.tolerance] * [dict get $tot $net], [spec::num parasitics.floor])} }} $tot]] t what
            dict set f what "dand2_1's R+C netlist with a $what"
            set h [open [file join $dir zv7t__dand2_1.rc.spice] w]; puts -nonewline $h $t; close $h
        }
    }
    kit_cell_xor {
        cell inv_1 check xor_kit
        subject sky130_fd_sc_hd__inv_1
        run {xor --out $fdir/xor --gds [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd gds sky130_fd_sc_hd.gds] sky130_fd_sc_hd__inv_1}
        what "the kit's own sky130_fd_sc_hd__inv_1 XORed against the kit: must be found equal"
        damage {}
    }
}

# Planted faults of the switched block (tests/block_fault.tcl, mk/block.mk BLOCK_FAULTS): a copy of
# the block's routed DEF (build/block/route) damaged by `damage`, which runs with $def (the DEF's
# text) and $switches (libread::lib_switch_cells of the block's Liberty) and sets $def and $what;
# the block run then reuses the damaged route and the named check must FAIL.
set ::BLOCK_FAULTS {
    block_vrail_short {
        check virtual_rails
        damage {
            # a virtual rail's met1 followpin and a VPWR met4 strap crossing it with no KAPWR via
            # stack near (else DRC would see the stack too): the lowest such crossing, or the
            # lowest rail's middle strap if there is none
            set vias [blockdef::vias $def VPWR M2M3_PR]
            set pick {}
            foreach vr [blockdef::vrails $def] {
                lassign [blockdef::followpin $def $vr] rx0 rx1 ry
                set xs [blockdef::straps $def VPWR met4 $ry]
                if {![llength $pick] && [llength $xs]} { set pick [list $vr $ry [lindex $xs [expr {[llength $xs] / 2}]] 0] }
                foreach x $xs {
                    set near 0
                    foreach v $vias { lassign $v vx vy; if {abs($vx - $x) < 1500 && abs($vy - $ry) < 1500} { set near 1 } }
                    if {!$near} { set pick [list $vr $ry $x 1]; break }
                }
                if {[lindex $pick 3]} break
            }
            if {![llength $pick]} { error "no VPWR met4 strap over a virtual rail" }
            lassign $pick vr ry x
            # via1 + via2 + via3 on the rail under the strap (met3 widened to its minimum area), in
            # the VPWR net's special wiring
            set def [blockdef::add_special $def VPWR [list \
                "met1 0 + SHAPE STRIPE ( $x $ry ) M1M2_PR" "met2 0 + SHAPE STRIPE ( $x $ry ) M2M3_PR" "met3 0 + SHAPE STRIPE ( $x $ry ) M3M4_PR" \
                "met3 480 + SHAPE STRIPE ( $x [expr {$ry - 300}] ) ( $x [expr {$ry + 300}] )"]]
            set what "routed DEF with a via1/via2/via3 stack from the virtual rail $vr (met1, y [expr {$ry / 1000.0}]) to the VPWR met4 strap at x [expr {$x / 1000.0}]: $vr shorted to the true supply"
        }
    }
    block_header_missing {
        check virtual_rails
        damage {
            # the headers of one virtual rail (the second, if there are two or more) removed
            set rails [blockdef::vrails $def]
            set vr [lindex $rails [expr {[llength $rails] > 1 ? 1 : 0}]]
            set gone {}
            foreach c [blockdef::conns $def $vr] {
                lassign $c i p
                set m [blockdef::master $def $i]
                if {[dict exists $switches $m] && $p eq [dict get $switches $m switched]} { lappend gone $i }
            }
            if {![llength $gone]} { error "no header on $vr" }
            set def [blockdef::remove_insts $def $gone]
            set what "routed DEF without the headers of $vr ([join $gone {, }]): its rows have no path to power"
        }
    }
}

# reading and editing a DEF's text for the block faults
namespace eval blockdef {}
proc blockdef::section {def name} {
    # string search: a regexp over the DEF takes seconds
    if {![regexp -indices "\n$name \\d+ ;" $def hd]} { return "" }
    set e [string first "\nEND $name" $def [lindex $hd 1]]
    if {$e < 0} { return "" }
    return [string range $def [expr {[lindex $hd 1] + 1}] [expr {$e - 1}]]
}
# special nets of USE POWER without a block pin, in DEF order
proc blockdef::vrails {def} {
    set pins {}
    foreach st [split [section $def PINS] ";"] { if {[regexp {\+\s*NET\s+(\S+)} $st -> n]} { lappend pins $n } }
    set r {}
    foreach st [split [section $def SPECIALNETS] ";"] {
        if {[regexp {^\s*-\s+(\S+)(.*)$} $st -> n rest] && [regexp {\+\s*USE\s+POWER} $rest] && $n ni $pins} { lappend r $n }
    }
    return [lsort -dictionary $r]
}
proc blockdef::statement {def net} {
    foreach st [split [section $def SPECIALNETS] ";"] { if {[regexp "^\\s*-\\s+$net\\s" $st]} { return $st } }
    error "no special net $net"
}
# {x0 x1 y} of the net's met1 followpin
proc blockdef::followpin {def net} {
    if {![regexp {met1 \d+ \+ SHAPE FOLLOWPIN \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \)} [statement $def $net] -> x0 y0 x1 y1]} { error "$net has no met1 followpin" }
    return [list $x0 $x1 $y0]
}
# x of the net's vertical LAYER stripes that cross y
proc blockdef::straps {def net layer y} {
    set r {}
    foreach {- x ya yb} [regexp -all -inline "$layer \\d+ \\+ SHAPE STRIPE \\( (-?\\d+) (-?\\d+) \\) \\( \\1 (-?\\d+) \\)" [statement $def $net]] {
        if {min($ya, $yb) <= $y && max($ya, $yb) >= $y} { lappend r $x }
    }
    return [lsort -integer -unique $r]
}
# {x y} of the net's vias named VIA in its special wiring
proc blockdef::vias {def net via} {
    return [lmap {- x y} [regexp -all -inline "\\( (-?\\d+) (-?\\d+) \\) $via\\M" [statement $def $net]] {list $x $y}]
}
proc blockdef::conns {def net} {
    set st [statement $def $net]
    set head [lindex [split [regsub {^\s*-\s+\S+} $st ""] "+"] 0]
    return [lmap {- i p} [regexp -all -inline {\(\s*(\S+)\s+(\S+)\s*\)} $head] {list $i $p}]
}
proc blockdef::master {def inst} {
    if {![regexp "\n\\s*-\\s+$inst\\s+(\\S+)" [section $def COMPONENTS] -> m]} { error "no component $inst" }
    return $m
}
# a routed piece (DEF special-wiring segments) added to a special net
proc blockdef::add_special {def net segs} {
    set st [statement $def $net]
    set add "\n      + ROUTED [join $segs "\n      NEW "]"
    set i [string first $st $def]
    return [string replace $def $i [expr {$i + [string length $st] - 1}] "[string trimright $st]$add\n"]
}
# components removed, with their pins in NETS and SPECIALNETS
proc blockdef::remove_insts {def insts} {
    set comps [section $def COMPONENTS]
    set keep {}
    set n 0
    foreach st [split $comps ";"] {
        if {[regexp {^\s*-\s+(\S+)} $st -> i] && $i in $insts} continue
        if {[regexp {^\s*-\s+} $st]} { incr n }
        lappend keep $st
    }
    regexp -indices {\nCOMPONENTS \d+ ;} $def hd
    set e [string first "\nEND COMPONENTS" $def [lindex $hd 1]]
    set def [string replace $def [lindex $hd 0] [expr {$e - 1}] "\nCOMPONENTS $n ;[join $keep ";"]"]
    foreach i $insts { regsub -all "\\(\\s*$i\\s+\\S+\\s*\\)" $def "" def }
    return $def
}
