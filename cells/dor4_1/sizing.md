# zv7t__dor4_1 sizing

Footed domino OR4, X = A | B | C | D, CLK high = evaluate. 10 sites (4.60 um). The layout is
planned for the block router (layout.tcl header): no met1 inside the cell but the rails and the
low foot bus, dyn on li1 only (bus, riser at the precharge/keeper drain, run to the output pad),
the keeper right of the riser so that X reaches its gate on li1 without crossing dyn, and pin
landing points 0.68 apart in x or y. `tclsh tools/route_cell.tcl cells/dor4_1 40 10`:
142 164 137 9 0 violations (the 9-site layout with the met1 dyn riser never converged).
Benches (repository root):
- `KL=0.35 OPW=0.72 PREW=0.50 sh cells/dor2_1/bench_sizing.sh 4`: schematic level.
- `sh cells/dor2_1/bench_extracted.sh dor4_1`: the R+C-extracted cell `zvqa check` writes.

| device | model | W / L (um) | why |
|---|---|---|---|
| MNA..MND evaluation | nfet_01v8_lvt | 0.42 / 0.15 | device map; the template's lvt row (y 0.37..0.79, lvtn 0.19 from VGND) |
| MNF foot (CLK) | nfet_01v8_lvt | 0.42 / 0.15 | active in evaluate; one finger (a second needs its own pad) |
| MPRE precharge | pfet_01v8_hvt | 0.50 / 0.15 | device map; 0.855 above the lvt foot gate it shares the poly with (lvtn.9 >= 0.74) |
| MPK keeper | pfet_01v8_hvt | 0.42 / 0.35 | device map; below |
| MNO output nfet | nfet_01v8 | 0.42 / 0.15 | device map; same row as the lvt nfets |
| MPO output pfet | pfet_01v8_hvt | 0.72 / 0.15 | no hvtp hole (as dor2_1, sizing there); 0.72: its diffusion starts 0.24 above the output gate's contact |

## Keeper

Hold, tt 125 C 1.80 V, CLK high 10 us after a precharge, inputs low (schematic): with the keeper
dyn >= 1.79992 V, X <= 19 uV; without it dyn falls to 0.82 V and X rises to 1.20 V (four lvt
nfets leak). Extracted: dyn >= 1.79984 V, X <= 15 uV.

Evaluate margin, ss 100 C 1.60 V, one path on against a fully-on keeper (DC), output inverter
trip 0.760 V: hvt 0.42/0.35: dyn 0.150 V (margin 0.61 V); hvt 0.42/0.15: 0.244 V; LVK
pfet_01v8 0.42/0.35: 0.162 V. One input, ss, schematic CLK->X: 258 ps with 0.42/0.35, 276 ps
with 0.42/0.15 (the longer keeper is weaker in the fight and its extra gate load matters less
on X here), 267 ps with the LVK keeper. `zvqa check` noise_margin, worst single input:
1.039 / 1.043 / 1.058 V at -40 / 27 / 125 C (1.055 / 1.062 / 1.077 V in the 9-site layout);
hold: the unkept node is lost after 2842 ns at 125 C (3050 ns before), kept: dyn >= 1.799 V.
(pfet_01v8_hvt with L 0.36..0.55 falls into another model bin: avoid.)

## Extracted cell, 50 ps slews, 5 fF

| corner | CLK->X (A high first) | A->X (A rises in evaluate) | CLK fall -> X fall |
|---|---|---|---|
| tt 27 C 1.80 V | 222 ps | 208 ps | 231 ps |
| ss 100 C 1.60 V | 360 ps | 336 ps | 358 ps |
| ff -40 C 1.95 V | 161 ps | 153 ps | 163 ps |

Evaluates to the rail and precharges to 0 at all three corners (9-site layout: 234 / 220 / 242 ps
at tt; the li1 dyn wire replaced the met1 riser). Schematic CLK->X at tt is 154 ps. On my own
schematic-level run of sky130_fd_sc_hd__or4_1 (5 fF, 50 ps) the worst arc is 485 ps; the
specification's own bench decides.
`zvqa check` leakage (extracted, tt 1.80 V, CLK high): 125 C node high 463 pA, node low 43 pA.

## Width and threshold rules

10 sites (target 8; the 9-site layout did not route). What sets it: the pins. With the dyn bus
at y 0.75..0.92 the row 1.02 is free only left of it (A), so B, C, D and CLK take rows 1.36 and
1.70 at 0.68 steps: CLK's pin at x 2.55, its pad left of the CLK column and 0.17 from the dyn
riser. Right of it: the riser, the keeper (L 0.35), VPWR, the output column with its pad 0.21
from the keeper's pad, X: X's column ends at 4.335 (grid point 4.25).
Under the template's Y_NW 1.13 all n devices are 0.42 at y 0.37..0.79 (lvtn 0.19 from the VGND
edge); contacts at y 0.495 (0.515 at the chain's left end, licon.5c), the li1 dyn bus at
y 0.75..0.92, input contacts at y 1.065 (A), 1.175 (C), 1.715 (B, D), CLK at 1.255, the
keeper's at 1.405 (0.235 under its diffusion and left of the output pfet's), the output gate's
at 1.065.
