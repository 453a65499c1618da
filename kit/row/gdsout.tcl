# Magic: write NAME.gds of every cell folder in ZV_CELLDIRS into the current folder.
foreach d $env(ZV_CELLDIRS) {
    set name [file rootname [file tail [lindex [glob -directory $d *.mag] 0]]]
    addpath $d
    load $name -silent
    gds write $name.gds
}
quit -noprompt
