# Magic: regenerate layouts from cells/<name>/layout.tcl. Run in the output folder.
# Arguments come in ::argv_cells (names) and ::argv_root (repository root).
source [file join $::argv_root kit layout.tcl]
set rc 0
foreach c $::argv_cells {
    set zl::portidx 0
    if {[catch {source [file join $::argv_root cells $c layout.tcl]} e]} {
        puts stderr "ERROR cells/$c/layout.tcl: $e"
        set rc 1
    }
}
if {$rc} { exit 1 }
quit -noprompt
