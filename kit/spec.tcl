# The library's specification (spec/zv7t.spec): reader, value lookup, SPEC.md writer.
# Sourced by every check that applies a limit; as a command:
#   tclsh kit/spec.tcl get ID                 the value of a limit, target or ci row
#   tclsh kit/spec.tcl names KIND [FIELD VAL] the names of the rows of KIND (with FIELD = VAL)
#   tclsh kit/spec.tcl md OUT                 write the readable SPEC.md
#   tclsh kit/spec.tcl check                  read and validate the table (one PASS|FAIL line)
namespace eval spec {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable file [file join $root spec zv7t.spec]
    variable rows {}
    variable loaded ""
    # the fields each kind of row carries (every one of them, and no other)
    variable FIELDS {
        limit  {value unit side measure where source}
        target {value unit side measure applies where source}
        ci     {value unit side measure where source}
        cell   {group function hd swing source}
        corner {rc grid source}
        view   {measure where source}
        fault  {check where}
    }
    variable SIDES {max min eq}
}
if {![namespace exists ::zv7t]} {
    source [file join $::spec::root template zv7t.tcl]
}

# read FILE (default: the one loaded already, else spec/zv7t.spec); a malformed row is an error
# naming the file and line
proc spec::load {{f ""}} {
    variable file; variable rows; variable loaded; variable FIELDS; variable SIDES
    if {$f eq ""} { set f [expr {$loaded ne "" ? $loaded : $file}] }
    if {$loaded eq $f} return
    if {![file readable $f]} { error "$f: specification missing" }
    set h [open $f]; set text [read $h]; close $h
    set rows {}; set seen [dict create]
    set buf ""; set start 0; set n 0
    foreach l [split $text "\n"] {
        incr n
        if {$buf eq ""} {
            if {[regexp {^\s*(#|$)} $l]} continue
            set start $n
        }
        # a row goes on over lines ending in a backslash or inside braces
        if {[string index $l end] eq "\\"} { append buf [string range $l 0 end-1] " "; continue }
        append buf $l
        if {![info complete $buf]} { append buf "\n"; continue }
        set row $buf; set buf ""
        if {[catch {llength $row} e]} { error "$f:$start: not a list: $e" }
        set kind [lindex $row 0]; set id [lindex $row 1]
        if {![dict exists $FIELDS $kind]} { error "$f:$start: unknown kind '$kind' (known: [dict keys $FIELDS])" }
        if {$id eq "" || [llength $row] % 2} { error "$f:$start: a row is KIND ID then field/value pairs" }
        set d [dict create kind $kind id $id line $start]
        foreach {k v} [lrange $row 2 end] {
            if {$k ni [dict get $FIELDS $kind]} { error "$f:$start: $kind $id: unknown field '$k' (a $kind row has: [dict get $FIELDS $kind])" }
            dict set d $k $v
        }
        foreach k [dict get $FIELDS $kind] {
            if {![dict exists $d $k]} { error "$f:$start: $kind $id: field '$k' missing" }
        }
        if {[dict exists $d side] && [dict get $d side] ni $SIDES} { error "$f:$start: $kind $id: side '[dict get $d side]' (one of: $SIDES)" }
        set key [key $kind $id]
        if {[dict exists $seen $key]} { error "$f:$start: $kind $id stands already at line [dict get $seen $key]" }
        dict set seen $key $start
        lappend rows $d
    }
    if {$buf ne ""} { error "$f:$start: row not closed (unbalanced braces)" }
    set loaded $f
}
# limits, targets and ci rows share one name space; cells, corners, views, faults one each
proc spec::key {kind id} { expr {$kind in {limit target ci} ? $id : "$kind $id"} }

proc spec::of {kind} {
    variable rows; load
    set out {}
    foreach r $rows { if {[dict get $r kind] eq $kind} { lappend out $r } }
    return $out
}
proc spec::row {id {kind ""}} {
    variable rows; variable loaded; load
    foreach r $rows {
        if {[dict get $r id] eq $id && ($kind eq "" ? [dict get $r kind] in {limit target ci} : [dict get $r kind] eq $kind)} { return $r }
    }
    error "$loaded: no row '$id'[expr {$kind ne "" ? " of kind $kind" : ""}]"
}
# a row's value with template:NAME read from template/zv7t.tcl
proc spec::resolve {v} {
    if {[regexp {^template:(\w+)$} $v -> n]} {
        if {![info exists ::zv7t::$n]} { error "spec: template/zv7t.tcl has no $n" }
        return [set ::zv7t::$n]
    }
    return $v
}
proc spec::get {id} { resolve [dict get [row $id] value] }
# a limit's value as a number, for the checks
proc spec::num {id} {
    set v [get $id]
    if {![string is double -strict $v]} { error "spec: $id is '$v', not a number" }
    return $v
}
proc spec::names {kind {field ""} {val ""}} {
    set out {}
    foreach r [of $kind] {
        if {$field ne "" && (![dict exists $r $field] || [dict get $r $field] ne $val)} continue
        lappend out [dict get $r id]
    }
    return $out
}
# does target row R apply to CELL (a name without zv7t__)? By group:G, function:F or the name
proc spec::applies {r cell} {
    if {[catch {row $cell cell} c]} { return 0 }
    foreach a [dict get $r applies] {
        if {[regexp {^(group|function):(.*)$} $a -> k v]} {
            if {[dict get $c $k] eq $v} { return 1 }
        } elseif {$a eq $cell} { return 1 }
    }
    return 0
}
# the target rows measured by metric M that apply to CELL
proc spec::targets {m cell} {
    set out {}
    foreach r [of target] {
        if {[dict get $r measure] eq "metric:$m" && [applies $r $cell]} { lappend out $r }
    }
    return $out
}
# does VALUE meet row R (max, min: numbers; eq: equal text)?
proc spec::meets {r value} {
    set lim [resolve [dict get $r value]]
    switch -- [dict get $r side] {
        max { expr {$value <= $lim} }
        min { expr {$value >= $lim} }
        eq  { expr {$value eq $lim} }
    }
}
# how a side reads: "<= 0.10 VDD"
proc spec::bound {r} {
    set op [dict get {max <= min >= eq =} [dict get $r side]]
    set v [dict get $r value]
    set shown [resolve $v]
    if {$v ne $shown} { set shown "$shown ($v)" }
    return "$op $shown [dict get $r unit]"
}

# --- SPEC.md ----------------------------------------------------------------------------------
proc spec::md {} {
    variable loaded; load
    set esc {{s} { string map {| \\|} $s }}
    set s "# zv7t specification\n\n"
    append s "Generated from `spec/zv7t.spec` by `make spec` (kit/spec.tcl); the table is the one source: the checks\n"
    append s "read their limits from it, and `make unmet` compares every row with what a run measured and prints\n"
    append s "the one list of what is not met or not built (also at the end of `make test` and CI). A number\n"
    append s "marked template:NAME is template/zv7t.tcl's (nm). VDD: a fraction of the corner's supply.\n"
    foreach {kind title cols} {
        limit  "Limits: every check's pass mark" {id bound measure where source}
        target "Targets against sky130_fd_sc_hd (same function, tt_025C_1v80, 0.05 ns slew, 5 fF)" {id bound applies measure where source}
        ci     "CI" {id bound measure where source}
        cell   "Cells (zv7t__<name>)" {id group function hd swing source}
        corner "Corners (lib/zv7t__<name>.lib) and their interconnect corner (libs.tech/openlane rules.openrcx.sky130A.<rc>.*)" {id rc grid source}
        view   "Views" {id measure where source}
        fault  "Planted faults (each must be caught by its check)" {id check where}
    } {
        append s "\n## $title\n\n"
        set hdr [lmap c $cols {expr {$c eq "bound" ? "limit" : $c}}]
        append s "| [join $hdr { | }] |\n|[string repeat {---|} [llength $cols]]\n"
        foreach r [of $kind] {
            set cells {}
            foreach c $cols {
                set v [expr {$c eq "bound" ? [bound $r] : [dict get $r $c]}]
                if {$c eq "grid"} { set v [expr {$v ? "grid" : "-"}] }
                lappend cells [apply $esc $v]
            }
            append s "| [join $cells { | }] |\n"
        }
    }
    return $s
}

proc spec::write_atomic {path s} {
    set tmp $path.tmp[pid]
    set h [open $tmp w]; puts -nonewline $h $s; close $h
    file rename -force $tmp $path
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set rc [catch {
        switch -- [lindex $argv 0] {
            get   { puts [spec::get [lindex $argv 1]] }
            names { puts [spec::names {*}[lrange $argv 1 end]] }
            md    { spec::write_atomic [lindex $argv 1] [spec::md] }
            check {
                spec::load
                set n [dict create]
                foreach r $::spec::rows { dict incr n [dict get $r kind] }
                puts "PASS spec table $::spec::file: [join [lmap {k v} $n {string cat "$v $k"}] {, }] rows"
                # each corner's interconnect corner is one of the PDK's openrcx rule sets (the kit
                # from the environment: kit/env.tcl, one ERROR line if it is wrong)
                source [file join $::spec::root kit env.tcl]
                set pdk $::PDK
                set dir [file join $::PDK_ROOT $pdk libs.tech openlane]
                set miss {}; set pairs {}
                foreach r [spec::of corner] {
                    set f [file join $dir rules.openrcx.$pdk.[dict get $r rc].calibre]
                    if {![file exists $f]} { lappend miss "[dict get $r id] -> $f" } else { lappend pairs "[dict get $r id]:[dict get $r rc]" }
                }
                if {[llength $miss]} {
                    puts "FAIL spec corner_rc no openrcx rules for: [join $miss {; }]"
                } else {
                    puts "PASS spec corner_rc every corner's interconnect corner has its rules in $dir (rules.openrcx.$pdk.<rc>.calibre): [join $pairs {, }]"
                }
            }
            default { puts stderr "usage: tclsh kit/spec.tcl get ID | names KIND \[FIELD VALUE\] | md OUT | check"; exit 2 }
        }
    } e]
    if {$rc} { puts "FAIL spec table $e"; exit 1 }
}
