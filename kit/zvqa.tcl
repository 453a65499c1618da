# zvqa: the zv7t QA kit. Per-cell checks on a cell folder holding NAME.sch and NAME.mag.
# Every check prints one line: PASS|FAIL|NA <cell> <check> <detail> (NA: it does not apply, and why).
set ::ZV_ROOT [file normalize [file join [file dirname [info script]] ..]]
source [file join $::ZV_ROOT template zv7t.tcl]
source [file join $::ZV_ROOT kit spec.tcl]
source [file join $::ZV_ROOT kit mag.tcl]
source [file join $::ZV_ROOT kit qadir.tcl]
source [file join $::ZV_ROOT kit klayout_drc.tcl]
source [file join $::ZV_ROOT kit netgen_lvs.tcl]
source [file join $::ZV_ROOT kit parasitics.tcl]
source [file join $::ZV_ROOT kit extsim.tcl]
source [file join $::ZV_ROOT kit leak_split.tcl]
source [file join $::ZV_ROOT kit domino.tcl]
source [file join $::ZV_ROOT kit retention.tcl]
source [file join $::ZV_ROOT kit row checks.tcl]
source [file join $::ZV_ROOT kit row array.tcl]
source [file join $::ZV_ROOT kit row xor.tcl]

# the process kit (PDK_ROOT and PDK from the environment; sky130A only) and a home folder for the
# tools: kit/env.tcl sets ::PDK_ROOT and ::PDK, or stops at once with one ERROR line
source [file join $::ZV_ROOT kit env.tcl]
set ::TECH [file join $::PDK_ROOT $::PDK libs.tech]
set ::MAGICRC [file join $::TECH magic sky130A.magicrc]
set ::failures 0
set ::passes 0
# every per-cell check, in the order they run: each gives every cell one verdict line at least,
# PASS, FAIL or NA (the check does not apply to the cell, and says why)
set ::ZV_CHECKS {template drc_magic drc_klayout lvs lvs_gds parasitics supply_rails extsim retention leakage noise_margin hold lef pins wells lef_pins}
set ::reported [dict create]

proc report {status cell check detail} {
    puts "$status $cell $check $detail"
    flush stdout
    dict set ::reported $cell $check 1
    if {$status eq "PASS"} { incr ::passes } elseif {$status ne "NA"} { incr ::failures }
}

# --- inputs -------------------------------------------------------------------------------
# Find NAME in a cell folder: the one .mag file; NAME.sch must sit beside it.
proc cell_inputs {dir} {
    if {![file isdirectory $dir]} { error "$dir: not a folder" }
    set mags [glob -nocomplain -directory $dir *.mag]
    if {[llength $mags] == 0} { error "$dir: no layout (.mag) file" }
    if {[llength $mags] > 1} { error "$dir: more than one .mag file: [join [lmap m $mags {file tail $m}] {, }]" }
    set mag [lindex $mags 0]
    set name [file rootname [file tail $mag]]
    set sch [file join $dir $name.sch]
    if {![file exists $sch]} { error "$sch: schematic missing (every cell needs NAME.sch beside NAME.mag)" }
    set v [file join $dir $name.v]
    return [dict create dir [file normalize $dir] name $name mag [file normalize $mag] \
        sch [file normalize $sch] v [file normalize $v]]
}

proc run {args} {
    # exec that returns {rc output}, never throws
    set rc [catch {exec {*}$args 2>@1} out opts]
    if {$rc} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { return [list [lindex $ec 2] $out] }
        if {[lindex $ec 0] eq "NONE"} { return [list 0 $out] }
        return [list 1 $out]
    }
    return [list 0 $out]
}

proc slurp {path} { set f [open $path r]; set s [read $f]; close $f; return $s }
proc spit {path s} { set f [open $path w]; puts -nonewline $f $s; close $f }
# .spiceinit for an ngspice run in DIR: the PDK's spinit, and one thread. ngspice otherwise
# starts a thread per allowed core; with make -j on two cores the threads wait on each other
# (a 15 s noise bench took 270 s on two busy cores).
proc spiceinit {dir} {
    set spinit [file join $::TECH ngspice spinit]
    if {![file exists $spinit]} { error "$spinit missing (PDK_ROOT=$::PDK_ROOT)" }
    spit [file join $dir .spiceinit] "[slurp $spinit]\n* zvqa: one thread per ngspice (make -j runs them side by side)\nset num_threads=1\n"
}

# The model library for a deck over NETLISTS (files): ngspice takes 3.3 s to read the PDK's
# combined sky130.lib.spice, nearly all of it for devices our cells never use. When every device
# of the netlists is a 1.8 V fet, a copy of that library with only those fets' subcircuits (the
# PDK's own text, the same .param lines and parameter files, its other model files left out) is
# written once into build/models and read in 0.1 s; the numbers are the same to the last digit
# (a domino OR4's 1064 measurements compared). Any other device, or no writable build/, takes
# the PDK's library as it is. Of each fet's binned models (226 in all) only the bins that hold a
# device of the netlists (its L and W, edges included) are kept (spice_model_bins): ngspice
# prepares every model of the deck at the start of each analysis, 9 ms of every op or transient
# of a small cell with all of them, and picks the same bin from the kept ones.
proc spice_models {netlists} {
    set full [file join $::TECH combined sky130.lib.spice]
    set fam {^sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$}
    foreach f $netlists {
        if {![file exists $f]} { return $full }
        foreach m [lsort -unique [regexp -all -inline {sky130_fd_pr__\w+} [slurp $f]]] {
            if {![regexp $fam $m]} { return $full }
        }
    }
    set dir [expr {[info exists ::env(ZV_MODELDIR)] ? $::env(ZV_MODELDIR) : [file join $::ZV_ROOT build models]}]
    set lib [file join $dir sky130_fet_01v8.lib.spice]
    if {![file exists $lib] && [catch {
        file mkdir $dir
        set src [file join $::TECH combined]
        # the fets' subcircuits (their binned .model lines lie inside them)
        set keep 0; set fets {}
        foreach l [split [slurp [file join $src continuous models_fet.spice]] "\n"] {
            if {[regexp -nocase {^\.subckt\s+(\S+)} $l -> n]} { set keep [regexp $fam $n] }
            if {$keep} { lappend fets $l }
            if {[regexp -nocase {^\.ends} $l]} { set keep 0 }
        }
        set tag [pid]
        spit [file join $dir models_fet_01v8.spice.$tag] "* the 1.8 V fets of [file join $src continuous models_fet.spice] (kit/zvqa.tcl spice_models)\n[join $fets \n]\n"
        file rename -force [file join $dir models_fet_01v8.spice.$tag] [file join $dir models_fet_01v8.spice]
        set out "* $full with only the 1.8 V fets (kit/zvqa.tcl spice_models)\n"
        foreach l [split [slurp $full] "\n"] {
            if {[regexp -nocase {^\.include\s+(\S+)} $l -> inc]} {
                if {$inc eq "continuous/models_fet.spice"} {
                    append out ".include [file join $dir models_fet_01v8.spice]\n"
                } elseif {[regexp {^continuous/(parameters_\S+|models_global\.spice)$} $inc]} {
                    append out ".include [file join $src $inc]\n"
                }
                continue
            }
            if {[regexp -nocase {^\s*(\.lib|\.endl|\.param)} $l]} { append out "$l\n" }
        }
        spit $lib.$tag $out
        file rename -force $lib.$tag $lib
    }]} { return $full }
    if {[catch {spice_model_bins $netlists $lib} bl]} { return $lib }
    return $bl
}

# the library LIB (spice_models') with only the model bins the devices of NETLISTS fall in: the
# fets' subcircuits and .param lines as they are, a .model block kept when one of its fet's
# devices has lmin <= L <= lmax and wmin <= W <= wmax (edges kept on both sides: ngspice decides
# between them as with every bin there). Written once per set of devices into LIB's folder.
proc spice_model_bins {netlists lib} {
    set dir [file dirname $lib]
    set src [file join $dir models_fet_01v8.spice]
    # devices: {subckt l w}, l and w in um (the netlists' scale)
    set devs {}
    foreach f $netlists {
        foreach l [split [regsub -all {\n\+} [slurp $f] " "] "\n"] {
            if {![regexp {^X\S+(?:\s+\S+){4}\s+(sky130_fd_pr__\w+)\s(.*)$} $l -> m par]} continue
            if {![regexp {\ml=([0-9.eE+-]+)} $par -> L] || ![regexp {\mw=([0-9.eE+-]+)} $par -> W]} { error "$f: no l= or w= in '$l'" }
            lappend devs [list $m $L $W]
        }
    }
    set devs [lsort -unique $devs]
    set key [format %08x [zlib crc32 [join $devs \n]]]
    set out [file join $dir fet_01v8_$key.lib.spice]
    if {[file exists $out]} { return $out }
    # the model each subcircuit uses (its M line)
    set lines [split [slurp $src] "\n"]
    set modof [dict create]; set cur ""
    foreach l $lines {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $l -> cur]} continue
        if {$cur ne "" && [regexp -nocase {^M\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)} $l -> mo]} { dict set modof $cur $mo; set cur "" }
    }
    set need [dict create]
    foreach d $devs {
        lassign $d m L W
        if {![dict exists $modof $m]} { error "$src: no subcircuit $m" }
        dict lappend need [dict get $modof $m] [list [expr {$L*1e-6}] [expr {$W*1e-6}]]
    }
    set keep {}; set n 0; set i 0; set nl [llength $lines]
    while {$i < $nl} {
        set l [lindex $lines $i]
        if {![regexp -nocase {^\.model\s+([^.\s]+)\.\d+\s} $l -> base]} { lappend keep $l; incr i; continue }
        set blk [list $l]
        incr i
        while {$i < $nl && [string index [lindex $lines $i] 0] eq "+"} { lappend blk [lindex $lines $i]; incr i }
        if {![dict exists $need $base]} continue
        set t [join $blk " "]
        foreach k {lmin lmax wmin wmax} {
            if {![regexp -nocase "\\m$k\\s*=\\s*(\[0-9.eE+-\]+)" $t -> $k]} { error "$src: model $base without $k" }
        }
        set hit 0
        foreach lw [dict get $need $base] {
            lassign $lw L W
            set eps 1e-12
            if {$L >= $lmin - $eps && $L <= $lmax + $eps && $W >= $wmin - $eps && $W <= $wmax + $eps} { set hit 1 }
        }
        if {$hit} { lappend keep {*}$blk; incr n }
    }
    if {!$n} { error "no model bin for the devices of $netlists" }
    set tag [pid]
    set mf [file join $dir fet_01v8_$key.spice]
    spit $mf.$tag "* [llength $devs] device sizes: $n model bins of $src (kit/zvqa.tcl spice_model_bins)\n[join $keep \n]\n"
    file rename -force $mf.$tag $mf
    spit $out.$tag [string map [list $src $mf] [slurp $lib]]
    file rename -force $out.$tag $out
    return $out
}

# --- the Magic session: GDS, DRC of tap|cell|tap, extraction, LEF ---------------------------
proc magic_run {c bdir} {
    set tapdir [file join $::ZV_ROOT cells tap]
    set env_ [list env ZV_ROOT=$::ZV_ROOT ZV_DIR=[dict get $c dir] ZV_CELL=[dict get $c name] ZV_TAPDIR=$tapdir]
    file delete -force [file join $bdir magic.result]
    lassign [run {*}$env_ sh -c "cd '$bdir' && magic -dnull -noconsole -rcfile '$::MAGICRC' '$::ZV_ROOT/kit/magic_cell.tcl' > magic.log 2>&1"] rc out
    set resf [file join $bdir magic.result]
    if {![file exists $resf]} { error "[dict get $c mag]: Magic produced no result (see $bdir/magic.log)" }
    set res {}
    foreach line [split [slurp $resf] "\n"] {
        if {$line eq ""} continue
        lappend res $line
    }
    set d [dict create drc {}]
    foreach line $res {
        set k [lindex $line 0]
        switch -- $k {
            drc { dict lappend d drc [lrange $line 1 end] }
            node { dict set d node [lindex $line 1] [lrange $line 2 end] }
            upper { dict lappend d upper [lrange $line 1 end] }
            pinpt { dict lappend d pinpt [lrange $line 1 end] }
            error { error "[dict get $c mag]: [lrange $line 1 end]" }
            default { dict set d $k [lrange $line 1 end] }
        }
    }
    if {![dict exists $d done]} { error "[dict get $c mag]: Magic stopped early (see $bdir/magic.log)" }
    return $d
}

# Magic writes the parasitic R and C lines of a netlist in an order that changes from run to
# run (hash order), a coupling C with its nodes either way round, and numbers the nodes of a
# net's resistor network (NET.t0, NET.n0, ...) differently from run to run; ngspice's sums then
# differ in the last bits, and a Liberty number can flip its 4th digit. The network's nodes are
# renumbered from the netlist itself (canon_nodes), the R and C lines sorted by their nodes and
# value and numbered afresh.
proc canon_spice {path} {
    if {![file exists $path]} return
    set lines [canon_nodes [split [slurp $path] "\n"]]
    set out {}; set rc {}
    foreach l $lines {
        if {[regexp {^([RC])\S*\s+(\S+)\s+(\S+)\s+(.*)$} $l -> k a b rest]} {
            # a two-terminal R or C reads the same either way round: Magic swaps them between runs
            if {[string compare $a $b] > 0} { lassign [list $b $a] a b }
            lappend rc [list $k "$a $b $rest"]; continue
        }
        if {[regexp -nocase {^\.ends} $l] && [llength $rc]} {
            set n [dict create R 0 C 0]
            foreach e [lsort -index 1 [lsort -index 0 $rc]] {
                lassign $e k rest
                lappend out "$k[dict get $n $k] $rest"
                dict incr n $k
            }
            set rc {}
        }
        lappend out $l
    }
    spit $path [join $out "\n"]
}

# new names for the nodes NET.tK / NET.nK of extresist's networks, in an order read from the
# netlist: first the device terminals (devices and terminals in netlist order), then, round by
# round, the nodes an R or C reaches from a node already named (ordered by that name, the
# element's kind and value); anything left by its old name. Returns the lines renamed.
proc canon_nodes {lines} {
    set map [dict create]; set cnt [dict create]
    set name {{n} {
        upvar map map cnt cnt
        if {[dict exists $map $n] || ![regexp {^(.*)\.([tn])\d+$} $n -> base k]} return
        set key $base.$k
        dict set map $n $key[expr {[dict exists $cnt $key] ? [dict get $cnt $key] : 0}]
        dict incr cnt $key
    }}
    set rc {}
    foreach l $lines {
        if {[regexp {^X\S+\s+(.*)$} $l -> rest]} {
            foreach t [lrange $rest 0 3] { apply $name $t }
        } elseif {[regexp {^([RC])\S*\s+(\S+)\s+(\S+)\s+(\S+)} $l -> k a b v]} {
            lappend rc [list $k $a $b $v]
        }
    }
    set known {{n} { upvar map map; expr {[dict exists $map $n] || ![regexp {\.[tn]\d+$} $n]} }}
    set newname {{n} { upvar map map; expr {[dict exists $map $n] ? [dict get $map $n] : $n} }}
    while 1 {
        set cand {}
        foreach e $rc {
            lassign $e k a b v
            foreach {x y} [list $a $b $b $a] {
                if {[apply $known $x] && ![apply $known $y]} { lappend cand [list [apply $newname $x] $k $v $y] }
            }
        }
        if {![llength $cand]} break
        foreach c [lsort -index 0 [lsort -index 2 [lsort -index 1 $cand]]] { apply $name [lindex $c 3] }
    }
    foreach e $rc { foreach n [lrange $e 1 2] { if {![apply $known $n]} { lappend left $n } } }
    if {[info exists left]} { foreach n [lsort -unique $left] { apply $name $n } }
    if {![dict size $map]} { return $lines }
    return [lmap l $lines {
        if {![regexp {^[XRC]} $l]} { set l } else { join [lmap w [split $l " "] {apply $newname $w}] " " }
    }]
}

# --- checks -------------------------------------------------------------------------------
proc check_template {c m} {
    set name [dict get $c name]
    set errs {}
    lassign [dict get $m bbox] x1 y1 x2 y2
    set W [expr {($x2-$x1)*5}]; set H [expr {($y2-$y1)*5}]
    if {$x1 != 0 || $y1 != 0} { lappend errs "boundary origin ([expr {$x1*0.005}], [expr {$y1*0.005}]) is not (0, 0)" }
    if {$H != $::zv7t::H} { lappend errs "height [expr {$H/1000.0}] um, template [expr {$::zv7t::H/1000.0}]" }
    if {$W % $::zv7t::SITE_W || $W <= 0} { lappend errs "width [expr {$W/1000.0}] um is not a multiple of [expr {$::zv7t::SITE_W/1000.0}]" }
    set rh [expr {$::zv7t::RAIL_HW/5}]
    foreach {rail yc} [list VGND 0 VPWR [expr {$H/5}]] {
        set box [list $x1 [expr {$yc-$rh}] $x2 [expr {$yc+$rh}]]
        set need [expr {($x2-$x1)*2*$rh}]
        set have [mag::covered $m {metal1 viali via1 m1pin} $box]
        if {$have != $need} {
            lappend errs [format "%s rail: met1 covers %.1f%% of x 0..%.3f y %.3f..%.3f" $rail \
                [expr {100.0*$have/$need}] [expr {$W/1000.0}] [expr {($yc-$rh)*0.005}] [expr {($yc+$rh)*0.005}]]
        }
    }
    set props [dict get $m props]
    set sc 0
    if {[dict exists $props MASKHINTS_STDCELL]} {
        foreach {a b cc d} [dict get $props MASKHINTS_STDCELL] {
            if {$a <= $x1 && $b <= $y1 && $cc >= $x2 && $d >= $y2} { set sc 1 }
        }
    }
    if {!$sc} { lappend errs "areaid.standardc (MASKHINTS_STDCELL) does not cover the boundary" }
    if {[llength $errs]} {
        report FAIL $name template [join $errs "; "]
    } else {
        report PASS $name template "[expr {$W/1000.0}] x [expr {$H/1000.0}] um, [expr {$W/$::zv7t::SITE_W}] sites, rails, areaid.standardc, boundary"
    }
    return [expr {[llength $errs] == 0}]
}

proc check_drc_magic {c md} {
    set name [dict get $c name]
    set n [lindex [dict get $md drccount] 0]
    if {$n == 0} {
        report PASS $name drc_magic "drc(full) 0 errors, placed between two zv7t__tap"
    } else {
        set where {}
        foreach e [lrange [dict get $md drc] 0 4] {
            lassign $e why a b cc d
            lappend where "$why at ($a,$b)-($cc,$d)"
        }
        report FAIL $name drc_magic "drc(full) $n errors, placed between two zv7t__tap: [join $where {; }]"
    }
}

proc check_drc_klayout {c bdir} {
    set name [dict get $c name]
    set top ${name}__taps
    set gds [file join $bdir $top.gds]
    set rdb [file join $bdir klayout.lyrdb]
    file delete -force $rdb
    lassign [run {*}[kdrc_command $::TECH $gds $top $rdb]] rc out
    spit [file join $bdir klayout.log] $out
    if {![file exists $rdb]} {
        report FAIL $name drc_klayout "no report from the KLayout deck (see $bdir/klayout.log)"
        return
    }
    set items [kdrc_where $rdb]
    set n [llength $items]
    if {$n == 0} {
        report PASS $name drc_klayout "sky130A_mr.drc feol beol offgrid: 0 violations, placed between two zv7t__tap"
    } else {
        report FAIL $name drc_klayout "sky130A_mr.drc: $n violations (um, origin at the left tap): [join [lrange $items 0 4] {; }]"
    }
}

proc xschem_netlist {c bdir} {
    set out [file join $bdir [dict get $c name].sch.spice]
    file delete -force $out
    # a temporary folder of its own: xschem's default names in /tmp are the same in every process,
    # and parallel runs crash at exit (leaving /tmp/xschem_emergencysave_* behind)
    set xt [file join $bdir xschem_tmp]
    file mkdir $xt
    lassign [run xschem -n -s -q -x --rcfile [file join $::TECH xschem xschemrc] \
        --tcl "set top_subckt 1; set lvs_netlist 1; set XSCHEM_TMP_DIR [list $xt]" -o $bdir -N [file tail $out] [dict get $c sch]] rc log
    if {![file exists $out] || [file size $out] == 0} {
        error "[dict get $c sch]: xschem could not netlist the schematic: [string range $log 0 300]"
    }
    if {![regexp -line "^\\.subckt [dict get $c name] " [slurp $out]]} {
        error "[dict get $c sch]: the netlist has no .subckt [dict get $c name] (schematic name differs?)"
    }
    return $out
}

proc check_lvs {c bdir schnet} {
    set name [dict get $c name]
    set lay [file join $bdir $name.lvs.spice]
    set comp [file join $bdir lvs.comp]
    file delete -force $comp
    set schs [slurp $schnet]
    if {[llength [regexp -all -inline -line {^X\S*} $schs]] == 0} {
        # physical-only cell: netgen has nothing to compare; compare devices and ports directly
        set ls [slurp $lay]
        set ldev [llength [regexp -all -inline -line {^X\S*} $ls]]
        regexp -line "^\\.subckt ${name}(.*)\$" $schs -> sp
        set lp {}
        regexp -line "^\\.subckt ${name}(.*)\$" $ls -> lp
        set sp [lsort [string trim $sp]]; set lp [lsort [string trim $lp]]
        if {$ldev == 0 && $sp eq $lp} {
            report PASS $name lvs "no devices in schematic or layout; ports equal: $sp"
        } else {
            report FAIL $name lvs "schematic has no devices; layout has $ldev; ports schematic {$sp} layout {$lp}"
        }
        return
    }
    set cmd [lvs_command $::TECH $lay $name $schnet $name $comp]
    lassign [run sh -c "cd '$bdir' && [join [lmap a $cmd {format '%s' $a}] { }]"] rc out
    spit [file join $bdir netgen.log] $out
    lassign [lvs_verdict $comp [dict keys [supply_levels $c]]] ok final bad
    set dev [llength [regexp -all -inline -line {^X\S*} [slurp $lay]]]
    if {$ok} {
        report PASS $name lvs "Circuits match uniquely ($dev devices)"
    } else {
        report FAIL $name lvs "Final result: $final [join [lrange $bad 0 2] { | }] (see $comp)"
    }
}

# supply_rails: no net on met2 or above that is a port (the true supply, KAPWR) may be the net of a
# met1 rail (VPWR, VGND): judged on Magic's extracted connectivity at the labels, not on names
proc check_supply_rails {c md} {
    set name [dict get $c name]
    set up [expr {[dict exists $md upper] ? [dict get $md upper] : {}}]
    set rails [dict create VPWR [lindex [dict get $md node VPWR] 0] VGND [lindex [dict get $md node VGND] 0]]
    if {![llength $up]} { report PASS $name supply_rails "no port on met2 or above"; return }
    set errs {}; set ok {}
    foreach u $up {
        lassign $u pn ly use node
        # a label with no paint of its layer under it has no net to judge: that is a fault itself
        if {$node eq "none"} { lappend errs "$pn ($ly): no $ly under its label, no net to check"; continue }
        dict for {rail rn} $rails {
            if {$node eq $rn} { lappend errs "$pn ($ly[expr {$use ne "" ? ", use $use" : ""}]) is node '$node', the node of the met1 $rail rail" }
        }
        lappend ok "$pn ($ly) node '$node'"
    }
    if {[llength $errs]} {
        report FAIL $name supply_rails [join $errs "; "]
    } else {
        report PASS $name supply_rails "[join $ok {, }] apart from the met1 rails ([join [lmap {r n} $rails {string cat "$r '$n'"}] {, }])"
    }
}

# lvs_gds: the cell's GDS read back into Magic and extracted, against the schematic. The .mag
# paint says which device Magic extracts; the GDS says what the masks make (a pfet_01v8 under an
# hvtp mask hint is an hvt device in silicon): this check judges the masks.
proc check_lvs_gds {c bdir schnet} {
    set name [dict get $c name]
    set gdir [file join $bdir gdsx]
    file delete -force $gdir
    file mkdir $gdir
    set gds [file join $bdir $name.gds]
    lassign [run env ZV_GDS=$gds ZV_CELL=$name sh -c "cd '$gdir' && magic -dnull -noconsole -rcfile '$::MAGICRC' '$::ZV_ROOT/kit/magic_gds_extract.tcl' > magic.log 2>&1"] rc out
    set lay [file join $gdir $name.gds.spice]
    if {![file exists $lay]} { report FAIL $name lvs_gds "Magic extracted nothing from $gds (see $gdir/magic.log)"; return }
    set schs [slurp $schnet]
    if {[llength [regexp -all -inline -line {^X\S*} $schs]] == 0} {
        set ldev [llength [regexp -all -inline -line {^X\S*} [slurp $lay]]]
        if {$ldev == 0} { report PASS $name lvs_gds "no devices in the schematic or in the GDS" } else { report FAIL $name lvs_gds "schematic has no devices; the GDS has $ldev" }
        return
    }
    set comp [file join $gdir lvs.comp]
    set cmd [lvs_command $::TECH $lay $name $schnet $name $comp]
    lassign [run sh -c "cd '$gdir' && [join [lmap a $cmd {format '%s' $a}] { }]"] rc out
    spit [file join $gdir netgen.log] $out
    lassign [lvs_verdict $comp [dict keys [supply_levels $c]]] ok final bad
    set devs [lsort [regexp -all -inline {sky130_fd_pr__\w+} [join [regexp -all -inline -line {^X.*$} [slurp $lay]] "\n"]]]
    set count [dict create]
    foreach d $devs { dict incr count [string map {sky130_fd_pr__ ""} $d] }
    set dl [join [lmap {k v} $count {string cat "$v $k"}] ", "]
    if {$ok} {
        report PASS $name lvs_gds "GDS read back and extracted: Circuits match uniquely ($dl)"
    } else {
        report FAIL $name lvs_gds "GDS read back and extracted ($dl): $final [join [lrange $bad 0 2] { | }] (see $comp)"
    }
}

# parasitics: the R+C netlist the characterizer and the electrical checks read holds every
# capacitance once: per net, its total against Magic's lumped extraction (kit/parasitics.tcl);
# FIXERR: what stopped the rebuild of its capacitors, if anything did
proc check_parasitics {name bdir {fixerr ""}} {
    set rc [file join $bdir $name.rc.spice]
    if {![file exists $rc]} { report FAIL $name parasitics "no R+C netlist $rc (Magic wrote none: see supply_rails)"; return }
    parasitics_verdict $name $rc [file join $bdir $name.lumped.spice] $fixerr
}
proc parasitics_verdict {name rc lump {fixerr ""}} {
    if {[catch {pex::compare $rc $lump} r]} { report FAIL $name parasitics "no verdict: $r"; return }
    lassign $r ok sum bad
    set pre [expr {$fixerr ne "" ? "capacitors not rebuilt ($fixerr); " : ""}]
    if {$ok && $fixerr eq ""} {
        report PASS $name parasitics "R+C netlist against the lumped extraction: $sum"
    } else {
        report FAIL $name parasitics "$pre[llength $bad] problem(s) in [file tail $rc] against [file tail $lump]: [join [lrange $bad 0 3] {; }]"
    }
}

# pin directions from the xschem netlist's PININFO line
proc pininfo {schnet name} {
    set s [slurp $schnet]
    set ins {}; set outs {}; set ports {}
    if {[regexp -line {^\*\.PININFO (.*)$} $s -> info]} {
        foreach p $info {
            lassign [split $p :] pn d
            lappend ports $pn
            if {$pn in {VPWR VGND VPB VNB}} continue
            if {$d eq "I"} { lappend ins $pn } elseif {$d eq "O"} { lappend outs $pn }
        }
    }
    return [list $ins $outs $ports]
}

# LEF of the cell: structure, and equality with the library LEF (when the cell is in it)
proc check_lef {c bdir m} {
    set name [dict get $c name]
    set lef [file join $bdir $name.lef]
    if {![file exists $lef]} { report FAIL $name lef "Magic wrote no LEF"; return }
    set macro [lef_macro [slurp $lef] $name]
    set errs {}
    lassign [dict get $m bbox] x1 y1 x2 y2
    set size [format "SIZE %.3f BY %.3f ;" [expr {($x2-$x1)*0.005}] [expr {($y2-$y1)*0.005}]]
    if {[string first $size $macro] < 0} { lappend errs "no '$size'" }
    if {![regexp "SITE $::zv7t::SITE ;" $macro]} { lappend errs "no SITE $::zv7t::SITE" }
    if {![regexp {CLASS CORE ;} $macro]} { lappend errs "no CLASS CORE" }
    foreach {all pin body} [regexp -all -inline {PIN (\S+)\n(.*?)END \1} $macro] {
        if {[regexp {USE SIGNAL} $body]} {
            set layers [lsort -unique [regexp -all -inline {LAYER \S+} $body]]
            if {$layers ne {{LAYER li1}}} { lappend errs "signal pin $pin on [join $layers ,], not li1 only" }
        }
    }
    set libf [expr {[info exists ::env(ZV_LEF)] ? $::env(ZV_LEF) : [file join $::ZV_ROOT lef zv7t.lef]}]
    set inlib ""
    if {[file exists $libf]} {
        set lm [lef_macro [slurp $libf] $name]
        if {$lm eq ""} {
            set inlib ", not in [file tail $libf]"
        } elseif {$lm ne $macro} {
            lappend errs "[file tail $libf] MACRO $name differs from the LEF regenerated from the layout: [lef_diff $lm $macro]"
        } else { set inlib ", equals [file tail $libf]" }
    }
    if {[llength $errs]} { report FAIL $name lef [join $errs "; "] } else { report PASS $name lef "$size SITE $::zv7t::SITE CLASS CORE, signal pins on li1$inlib" }
}

proc lef_diff {a b} {
    set la [split $a "\n"]; set lb [split $b "\n"]
    for {set i 0} {$i < max([llength $la],[llength $lb])} {incr i} {
        if {[lindex $la $i] ne [lindex $lb $i]} {
            return "line [expr {$i+1}] of the macro: library '[string trim [lindex $la $i]]', layout '[string trim [lindex $lb $i]]'"
        }
    }
    return ""
}

proc lef_macro {s name} {
    if {[regexp "(MACRO $name\n.*?END $name\n)" $s -> m]} { return $m }
    return ""
}

# --- driver ---------------------------------------------------------------------------------
# only: if given, the checks to run besides template (e.g. {pins wells lef_pins}, {lvs extsim});
# the rest are skipped (a planted fault asks only for the checks that must catch it)
proc check_cell {dir {only {}} {out ""}} {
    if {[catch {cell_inputs $dir} c]} {
        puts "ERROR $c"
        incr ::failures
        return
    }
    set name [dict get $c name]
    # results folder per cell folder (kit/qadir.tcl): no two cell folders share one
    set bdir [qa_outdir $::ZV_ROOT [dict get $c dir] $out]
    if {[catch {file mkdir $bdir} e]} {
        puts "ERROR $bdir: cannot create the results folder ($e); give another with --out DIR"
        incr ::failures
        return
    }
    set want [lambda_want $only]
    dict set ::reported $name {}
    if {[catch {
        set m [mag::read [dict get $c mag]]
        if {[check_template $c $m]} {
            set md [magic_run $c $bdir]
            # every capacitor of the R+C netlist rebuilt from the lumped extraction (counted once)
            set rcf [file join $bdir $name.rc.spice]
            set pexerr ""
            if {[file exists $rcf] && [catch {pex::fix $rcf [file join $bdir $name.lumped.spice] [pex::substrate [file join $bdir $name.ext]]} e]} { set pexerr $e }
            foreach f [list $rcf [file join $bdir $name.lvs.spice]] { canon_spice $f }
            if {[{*}$want drc_magic]} { check_drc_magic $c $md }
            if {[{*}$want drc_klayout]} { check_drc_klayout $c $bdir }
            if {[{*}$want parasitics]} { check_parasitics $name $bdir $pexerr }
            set dyn {leakage noise_margin hold}
            if {[llength [lmap k [concat {lvs lvs_gds extsim retention} $dyn] {if {![{*}$want $k]} continue; set k}]]} {
                set schnet [xschem_netlist $c $bdir]
                if {[{*}$want lvs]} { check_lvs $c $bdir $schnet }
                if {[{*}$want lvs_gds]} { check_lvs_gds $c $bdir $schnet }
                if {[{*}$want supply_rails]} { check_supply_rails $c $md }
                if {[{*}$want extsim]} { check_extsim $c $bdir $schnet $md $m }
                # a flip-flop with a retention latch on the true supply (kit/retention.tcl)
                if {[{*}$want retention]} {
                    if {[catch {check_retention $c $bdir $schnet} e]} { report FAIL $name retention "internal error: $e" }
                }
                # dynamic cells (a clock-gated pfet precharging an internal node): their own checks
                set f [dyn_facts $c $bdir $schnet]
                foreach ck $dyn {
                    if {![{*}$want $ck]} continue
                    if {$f eq ""} { report NA $name $ck "not a dynamic cell (no pfet gated by the clock precharges an internal node)"; continue }
                    if {[catch {check_$ck $c $bdir $f} e]} { report FAIL $name $ck "internal error: $e" }
                }
            } elseif {[{*}$want supply_rails]} { check_supply_rails $c $md }
            if {[{*}$want lef]} { check_lef $c $bdir $m }
            check_row_cell $c $bdir $m $md $only
        }
    } e]} {
        puts "ERROR $e"
        incr ::failures
    }
    # a check that gave no line did not run: that is a failure, never a silent skip
    foreach ck $::ZV_CHECKS {
        if {![{*}$want $ck] || [dict exists $::reported $name $ck]} continue
        set why [expr {[dict exists $::reported $name template] ? "stopped by an error or a failed template check above" : "stopped by an error above"}]
        report FAIL $name $ck "no verdict: the check did not run ($why)"
    }
}
# a command prefix: is check K to run?
proc lambda_want {only} { list apply {{only k} { expr {![llength $only] || $k in $only} }} $only }

proc usage {} {
    puts stderr "usage: zvqa check \[--out DIR\] \[--only 'CHECK...'\] CELLDIR...    run every per-cell check (or those named) on each cell folder;"
    puts stderr "           results in DIR/repo/<path>/qa or DIR/abs/<path>/qa (DIR: build/qa of the kit)"
    puts stderr "       zvqa array \[--arr 'NAME...'\] \[--out DIR\] \[--cells\] \[CELLDIR...\]"
    puts stderr "           row checks: every pair side by side and stacked, arrays, latch-up (cells/* by default);"
    puts stderr "           --cells adds the per-cell checks pins, wells, lef_pins"
    puts stderr "       zvqa parasitics RC.spice LUMPED.spice   per-net capacitance of an R+C netlist against the lumped one"
    puts stderr "       zvqa xor \[--out DIR\] \[CELLDIR... | --gds FILE CELL...\]  no cell equals a sky130_fd_sc_hd cell (diff, poly, li1, met1)"
    exit 2
}

proc main {argv} {
    set cmd [lindex $argv 0]
    switch -- $cmd {
        check {
            set args [lrange $argv 1 end]
            set out ""; set only {}
            while {[lindex $args 0] in {--out --only}} {
                if {[llength $args] < 2} usage
                if {[lindex $args 0] eq "--out"} { set out [lindex $args 1] } else { set only [lindex $args 1] }
                set args [lrange $args 2 end]
            }
            if {![llength $args]} usage
            # template always runs (every other check reads what it accepted); naming it is allowed
            set known $::ZV_CHECKS
            foreach k $only { if {$k ni $known} { puts "ERROR --only: unknown check '$k' (known: $known)"; exit 2 } }
            foreach d $args { check_cell $d $only $out }
            puts "zvqa: $::passes passed, $::failures failed"
            exit [expr {$::failures ? 1 : 0}]
        }
        array {
            row_array [lrange $argv 1 end]
            puts "zvqa: $::passes passed, $::failures failed"
            exit [expr {$::failures ? 1 : 0}]
        }
        parasitics {
            # any R+C netlist against a lumped one of the same cell
            if {[llength $argv] != 3} usage
            lassign [lrange $argv 1 2] rc lump
            set name [file rootname [file tail $rc]]
            if {[file exists $rc]} { regexp -line {^\.subckt (\S+)} [slurp $rc] -> name }
            parasitics_verdict $name $rc $lump
            puts "zvqa: $::passes passed, $::failures failed"
            exit [expr {$::failures ? 1 : 0}]
        }
        xor {
            row_xor [lrange $argv 1 end]
            puts "zvqa: $::passes passed, $::failures failed"
            exit [expr {$::failures ? 1 : 0}]
        }
        default usage
    }
}
