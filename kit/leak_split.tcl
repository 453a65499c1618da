# Leakage by mechanism: a device's supply current split into channel, GIDL and junction from its
# own BSIM4 currents at an ngspice op (used by kit/domino.tcl leak_measure and kit/bench_power.tcl).
# ngspice gives them in the n-channel frame (a pfet's negated): id flows from the drain that the
# mode picks (the sign of vds) to the other side; ibd/ibs are the bulk-drain/source diode currents,
# gmin x V included (1.8e-18 A per reverse-biased junction at gmin 1e-18); igidl/igisl flow from
# drain/source to bulk; isub (impact ionisation) from the effective drain to bulk. Gate tunnelling
# is off in the sky130 models (a gate current on a supply would show as a split that does not add
# up, which its users check).
set ::LEAK_Q {id vds ibd ibs igidl igisl isub}

# ngspice lines that read LEAK_Q of device DEV (model MODEL, without sky130_fd_pr__) of instance
# INST into vectors KEY_<q>: the device inside the model's subcircuit,
# m.<inst>.<dev>.msky130_fd_pr__<model>
proc leak_q_prints {key inst dev model} {
    set path "@m.[string tolower $inst].[string tolower $dev].msky130_fd_pr__$model"
    set s ""; set ks {}
    foreach q $::LEAK_Q {
        append s "let ${key}_$q = $path\[$q\]\n"
        lappend ks ${key}_$q
    }
    return "${s}print [join $ks]\n"
}

# the values leak_q_prints printed, from ngspice's output: dict q -> value; an error if one is missing
proc leak_q_read {out key} {
    set v [dict create]
    foreach q $::LEAK_Q {
        if {![regexp -line "^[string tolower ${key}_$q]\\s*=\\s*(\\S+)" $out -> x] || ![string is double -strict $x]} {
            error "no $q for $key in ngspice's output"
        }
        dict set v $q $x
    }
    return $v
}

# what flows into each terminal of a device from outside, by mechanism: dict d|s|b ->
# {channel gidl junction} (A; channel with isub, the part of the drain current impact ionisation
# sends to the bulk)
proc leak_into {model v} {
    dict with v {}
    set ty [expr {[string match pfet* $model] ? -1 : 1}]
    set mode [expr {$vds >= 0 ? 1 : -1}]
    set in [dict create \
        d [list [expr {$mode*$id + ($mode > 0 ? $isub : 0)}] $igidl [expr {-$ibd}]] \
        s [list [expr {-$mode*$id + ($mode < 0 ? $isub : 0)}] $igisl [expr {-$ibs}]] \
        b [list [expr {-$isub}] [expr {-($igidl + $igisl)}] [expr {$ibd + $ibs}]]]
    return [dict map {t l} $in { lmap x $l { expr {$ty * $x} } }]
}

# a circuit's supply currents by mechanism: for every device terminal on one of SUPPLIES, the
# current that supply sends into it (leak_into). DEVS: dict name -> {terms {d g s b} model}
# (sub-nodes such as VPWR.t1 count as their net VPWR); the values are read from OUT under
# KEY<name>. Returns dict: supplies (p -> {channel gidl junction}, A), gidl (list of {device
# model net A} for every device with GIDL, net = the terminal it flows from or into, largest first)
proc leak_by_supply {out key devs supplies} {
    set sup [dict create]
    foreach p $supplies { dict set sup $p {0.0 0.0 0.0} }
    set gl {}
    dict for {n dv} $devs {
        set v [leak_q_read $out $key$n]
        set into [leak_into [dict get $dv model] $v]
        lassign [lmap t [dict get $dv terms] {lindex [split $t .] 0}] td tg ts tb
        set g [expr {abs([dict get $v igidl] + [dict get $v igisl])}]
        if {$g != 0} { lappend gl [list $n [dict get $dv model] [expr {abs([dict get $v igidl]) >= abs([dict get $v igisl]) ? $td : $ts}] $g] }
        foreach t {d s b} net [list $td $ts $tb] {
            if {[dict exists $sup $net]} { dict set sup $net [lmap x [dict get $sup $net] y [dict get $into $t] {expr {$x + $y}}] }
        }
    }
    return [dict create supplies $sup gidl [lsort -real -decreasing -index 3 $gl]]
}
