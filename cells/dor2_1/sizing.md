# zv7t__dor2_1 sizing

Footed domino OR2, X = A | B, CLK high = evaluate. 7 sites (3.22 um).
Benches (run from the repository root):
- `sh cells/dor2_1/bench_sizing.sh 2`: schematic level, diffusion areas of a 0.29 um contact
  column added, 50 ps slews, 5 fF on X.
- `sh cells/dor2_1/bench_extracted.sh dor2_1`: the R+C-extracted cell that `zvqa check` writes.

| device | model | W / L (um) | why |
|---|---|---|---|
| MNA, MNB evaluation | nfet_01v8_lvt | 0.42 / 0.15 | device map; the template's lvt row (y 0.37..0.79) keeps lvtn 0.19 from the VGND edge |
| MNF foot (CLK) | nfet_01v8_lvt | 0.42 / 0.15 | active in evaluate (dual-Vt rule); one finger: see "Width" |
| MPRE precharge | pfet_01v8_hvt | 0.42 / 0.15 | device map; top of the p row: lvtn.9 (below) |
| MPK keeper | pfet_01v8_hvt | 0.42 / 0.15 | device map; numbers below |
| MNO output nfet | nfet_01v8 | 0.42 / 0.15 | device map; small n skews the trip point up (faster X rise) |
| MPO output pfet | pfet_01v8_hvt | 0.80 / 0.15 | see "Output pfet" |

## Keeper

Hold, tt 125 C 1.80 V, CLK high 10 us after a precharge, A = B = 0 (schematic): with the
keeper dyn >= 1.79993 V, X <= 8.5 uV; without it dyn falls to 1.08 V in 10 us (the lvt
off-current; `zvqa check` hold: an unkept node is lost after ~3.5 us at 125 C).

Evaluate margin, ss 100 C 1.60 V: one path (A + foot) on, keeper fully on (gate at 0), DC level
of dyn; output inverter trip point 0.763 V:

| keeper | dyn | margin to the trip point |
|---|---|---|
| **pfet_01v8_hvt 0.42/0.15** | 0.244 V | 0.52 V |
| pfet_01v8 0.42/0.15 (LVK) | 0.413 V | 0.35 V |
| pfet_01v8_hvt 0.42/0.30 | 0.139 V | 0.62 V |
| pfet_01v8_hvt 0.42/0.35 | 0.150 V | 0.61 V |
| pfet_01v8_hvt 0.42/1.00 | 0.037 V | 0.73 V |

One input at ss 100 C 1.60 V, schematic CLK->X: 239 ps with 0.42/0.15, 223 ps with 0.42/0.35,
308 ps with the std-Vt 0.42/0.15. The 0.35 keeper would be 7 % faster at ss (its 0.2 um of
extra length did not fit the earlier 7-site layout; the current one ends 0.405 from the edge
and could take it, not tried: the device list was kept as it was);
0.42/0.15 keeps a 0.52 V margin and is the stronger keeper for noise (`zvqa check`
noise_margin, worst single input: 1.160 / 1.185 / 1.232 V at -40 / 27 / 125 C).
(pfet_01v8_hvt with L 0.36..0.55 falls into a model bin that leaks and drives more than
L 0.30: avoid.)

## Output pfet

tt 27 C 1.80 V, schematic, CLK->X (one input) and the pfet's off-current with dyn high (X low):

| output pfet | CLK->X | off-current 27 C | 125 C |
|---|---|---|---|
| **pfet_01v8_hvt 1 x 0.80** | 144 ps | 3.3 pA | 47 pA |
| pfet_01v8_hvt 2 x 0.42 | 144 ps | | |
| pfet_01v8 1 x 0.80 | 117 ps | 220 pA | 20 nA |
| pfet_01v8 2 x 0.42 | 118 ps | 33 pA | 5.6 nA |

The study's point holds (two narrow std-Vt fingers: same delay as one wide, 6.7x less leakage).
I chose **pfet_01v8_hvt 0.80** (one finger, +23 % on the evaluate edge, 10x less leakage than
2 x 0.42 std-Vt; 120x less at 125 C):
- A pfet_01v8 needs a hole in the hvtp band 0.18 around its gate. A full-height one needs the
  hole through the VPWR edge, where Magic's hvtp bridging across a mirrored row above can
  reach into it (seen in dor4lvk_1's row stack). A hole inside the cell allows a pfet_01v8 at
  most 0.47 wide (bottom of the p row), and two fingers need a second dyn column.
- pfet_01v8 must keep 0.36 from every pfet_01v8_hvt gate (Magic hvtp.4), another column.
- An all-hvt p row needs no hole (the band stays whole, as in the plain cells).

Note for the sizing study: the sky130 fet subcircuits ignore `mult=`; `2 x 0.5` simulated with
`mult=2` is one 0.5 um device (the bench uses `m=`, which ngspice honours).

## Threshold rules that shaped the cell

- lvtn.9 (Magic): lvt FET to hvt FET >= 0.74. Precharge and keeper (0.42) sit at the top of
  the p row (y 1.725..2.145), 0.935 above the lvt gates; the full-height (0.80, from y 1.345)
  hvt output pfet is 0.49 right of the lvt foot gate (0.49 and 0.555 up: 0.740).
- lvtn.3b: the std output nfet shares the VGND column with the lvt foot nfet, 0.49 from its
  gate (>= 0.415).
- Output gate contact at y 1.02: 0.19 above the output nfet (which therefore sits at y
  0.325..0.745, 0.045 under the lvt row) and 0.235 under the output pfet. Lvt gate contacts sit
  0.19 or more above their diffusion (0.79).

## Layout and width

7 sites (target 6). Since the pin check was tightened (a router found no access point for X:
the met1 that joined X's li1 to the pfet drain lay over X's only grid point), the cell follows
dor4_1's structure cut to two inputs: A's contact above the n row (pin 0.51, 1.70), B's below
it (pin 0.85, 1.36), foot on met1 over the foot contacts, dyn on a li1 bus just above them and
on met1 up to the precharge/keeper drain and down to the output gate; X is one li1 shape (the
output drains' column at x 2.805..2.975, pin points (2.89, 0.68 / 1.02 / 1.36 / 1.70), and a
band at y 1.435..1.605 to the keeper's gate contact), with no met1 near it. CLK pin (1.87, 1.02).

Why not 6 sites: the keeper's gate contact needs its own place in the contact row between
B's pad and CLK's (poly 0.21 and li1 0.17 apart), which puts the keeper, the p-row dyn contact
and the precharge (on the CLK column) 0.64 to the right of the last foot contact; the full
0.80 output pfet then has to stay 0.49 right of the lvt CLK gate (lvtn.9). The diffusion ends
at x 2.815, 0.19 past what 6 sites allow (2.625). Placing the keeper anywhere else (over B,
right of the precharge, on the output side) brought its contact within poly/li1 spacing of
B's, CLK's or the output gate's contact, or within 0.235 of the output pfet's diffusion
(Magic licon.9 + psdm.5a). The foot has one finger: a second CLK finger needs its own pad.

## Extracted cell, 50 ps slews, 5 fF

| corner | CLK->X (A high first) | A->X (A rises in evaluate) | CLK fall -> X fall |
|---|---|---|---|
| tt 27 C 1.80 V | 223 ps | 215 ps | 233 ps |
| ss 100 C 1.60 V | 357 ps | 342 ps | 378 ps |
| ff -40 C 1.95 V | 160 ps | 156 ps | 166 ps |

Evaluates to the rail and precharges to 0 at all three corners. Hold (extracted, tt 125 C
1.80 V, CLK high 10 us, inputs low): dyn >= 1.79984 V, X <= 75 uV.
(The layout before the pin rework measured 214 / 207 / 222 ps at tt: the met1 dyn route and
the longer X band cost about 4 %.)
The extracted cell is ~55 % slower than the schematic (144 ps): parasitic C on dyn (li1 bus
and met1 across the cell) and X (li1 band to the keeper) and the wiring R. On my own
schematic-level run of sky130_fd_sc_hd__or2_1 (5 fF, 50 ps) the worst arc is 216 ps, so this
cell is at about 1.03x of it against the specification's 0.45 target; the specification's own bench decides.
