#!/usr/bin/env tclsh
# Assemble the library LEF from the per-cell LEFs Magic wrote: site, then macros by name.
# (No NOWIREEXTENSIONATPIN: obsolete since LEF 5.6, and OpenROAD warns about it.)
# usage: tclsh kit/lef_lib.tcl OUT.lef CELL.lef...   (written to OUT.lef.tmp, renamed when whole)
source [file join [file dirname [info script]] .. template zv7t.tcl]
set out [lindex $argv 0]
set s "VERSION 5.7 ;\nDIVIDERCHAR \"/\" ;\nBUSBITCHARS \"\[\]\" ;\n"
append s "UNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\n\n"
append s [format "SITE %s\n  CLASS CORE ;\n  SYMMETRY Y ;\n  SIZE %.3f BY %.3f ;\nEND %s\n\n" \
    $::zv7t::SITE [expr {$::zv7t::SITE_W/1000.0}] [expr {$::zv7t::H/1000.0}] $::zv7t::SITE]
foreach f [lsort [lrange $argv 1 end]] {
    set name [file rootname [file tail $f]]
    if {![file exists $f]} { puts stderr "lef_lib: $f: missing (cell $name not built)"; exit 1 }
    set h [open $f r]; set t [read $h]; close $h
    if {![regexp "(MACRO $name\n.*?END $name\n)" $t -> m]} {
        puts stderr "lef_lib: $f: no MACRO $name ... END $name"; exit 1
    }
    append s $m "\n"
}
append s "END LIBRARY\n"
set h [open $out.tmp w]; puts -nonewline $h $s; close $h
file rename -force $out.tmp $out
