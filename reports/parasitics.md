# Parasitic capacitance of the R+C netlists: counted once

Per net, the total of every capacitor touching it (fF): Magic's lumped extraction of the cell
(`extract all; ext2spice cthresh 0`), the R+C netlist the characterizer and the electrical checks
read as 555d456 made it (Magic's `extresist` + `ext2spice extresist on`), and as it is made now
(kit/parasitics.tcl rebuilds its capacitors from the lumped extraction; `zvqa parasitics` checks
it on every cell, within 2 % or 0.01 fF). Made with `tclsh tools/pex_table.tcl` on the netlists of
`zvqa check` at 555d456 and at this commit (2026-12-17).

The R+C substrate capacitance of a net was the lumped substrate part plus the net's whole
coupling capacitance, while the coupling capacitors stayed in the netlist too; a net `extresist`
renamed (`a_X_Y#`: buf_2's middle node, dand2_1's stack nodes) lost its coupling capacitors.

| cell | net | lumped | R+C at 555d456 | R+C now |
|---|---|---|---|---|
| inv_1 | A | 0.309 | 0.483 (+57 %) | 0.309 (+0.0 %) |
| inv_1 | VGND | 0.366 | 0.516 (+41 %) | 0.366 (-0.0 %) |
| inv_1 | VNB | 0.922 | 1.803 (+96 %) | 0.922 (-0.0 %) |
| inv_1 | VPB | 0.446 | 0.587 (+32 %) | 0.446 (-0.0 %) |
| inv_1 | VPWR | 0.409 | 0.631 (+54 %) | 0.409 (-0.0 %) |
| inv_1 | Y | 0.270 | 0.463 (+72 %) | 0.270 (-0.0 %) |
| buf_2 | A | 0.379 | 0.499 (+32 %) | 0.379 (+0.0 %) |
| buf_2 | VGND | 0.615 | 0.773 (+26 %) | 0.615 (+0.0 %) |
| buf_2 | VNB | 1.459 | 3.650 (+150 %) | 1.459 (-0.0 %) |
| buf_2 | VPB | 0.733 | 0.899 (+23 %) | 0.733 (+0.0 %) |
| buf_2 | VPWR | 0.787 | 1.043 (+32 %) | 0.787 (-0.0 %) |
| buf_2 | X | 0.351 | 0.552 (+57 %) | 0.351 (+0.0 %) |
| buf_2 | a_25_171# | 1.045 | 0.779 (-25 %) | 1.045 (-0.0 %) |
| dand2_1 | A | 0.257 | 0.447 (+74 %) | 0.257 (-0.0 %) |
| dand2_1 | B | 0.233 | 0.418 (+79 %) | 0.233 (+0.0 %) |
| dand2_1 | CLK | 0.368 | 0.679 (+84 %) | 0.368 (-0.0 %) |
| dand2_1 | VGND | 0.846 | 1.298 (+53 %) | 0.846 (+0.0 %) |
| dand2_1 | VNB | 1.831 | 5.576 (+204 %) | 1.831 (+0.0 %) |
| dand2_1 | VPB | 1.080 | 1.538 (+42 %) | 1.080 (+0.0 %) |
| dand2_1 | VPWR | 0.794 | 1.267 (+60 %) | 0.794 (+0.0 %) |
| dand2_1 | X | 1.059 | 1.898 (+79 %) | 1.059 (-0.0 %) |
| dand2_1 | a_212_74# | 0.020 | 0.020 (+4 %) | 0.020 (+0.0 %) |
| dand2_1 | a_321_74# | 0.015 | 0.016 (+9 %) | 0.015 (-0.0 %) |
| dand2_1 | dyn | 0.884 | 1.650 (+87 %) | 0.884 (+0.0 %) |

Every cell's check line (`make`, build/check/zv7t__*.txt) gives its worst net; all 24 pass with
a difference below 0.0001 fF.
