# Planted faults: name {base cell, what is damaged, the check that must catch it}.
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
        damage { set mag [damage::addrects $mag locali {{rect 112 187 160 221}}] }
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
        cell inv_1 check lef
        what "library LEF with inv_1's pin A moved 0.34 um right of its li1 shape"
        damage {
            set h [open [file join $::ROOT lef zv7t.lef]]; set t [read $h]; close $h
            set t [string map {"MACRO zv7t__inv_1\n" "MACRO zv7t__inv_1\n#"} $t]
            set t [regsub {(#.*?PIN A\n.*?RECT )0\.390 0\.855 0\.560 1\.185} $t {\10.730 0.855 0.900 1.185}]
            set t [string map {"MACRO zv7t__inv_1\n#" "MACRO zv7t__inv_1\n"} $t]
            set h [open [file join $dir zv7t.lef] w]; puts -nonewline $h $t; close $h
            set ::env(ZV_LEF) [file join $dir zv7t.lef]
        }
    }
}
