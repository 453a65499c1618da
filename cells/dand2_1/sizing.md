# zv7t__dand2_1 (and zv7t__dand2lvk_1): sizing and layout notes

Footed domino AND2, CLK high = evaluate. 7 sites (3.22 um; target was 6, see "Width").

| device | type | W/L (um) | net (d g s) | why |
|---|---|---|---|---|
| MPP precharge | pfet_01v8_hvt | 0.42/0.15 | dyn CLK VPWR | precharge is not the critical edge (X falls 0.23 ns after CLK, extracted tt); small CLK load and dyn junction |
| MPK keeper | pfet_01v8_hvt (LVK: pfet_01v8) | 0.42/0.23 | dyn X VPWR | see "Keeper" |
| MNA (top, next to dyn) | nfet_01v8_lvt | 0.42/0.15 | dyn A n1 | lvt width fixed by the template (below) |
| MNB | nfet_01v8_lvt | 0.42/0.15 | n1 B n2 | |
| MNF foot | nfet_01v8_lvt | 0.42/0.15 | n2 CLK VGND | |
| MNO output nfet | nfet_01v8 | 0.42/0.15 | X dyn VGND | X falls in precharge (not critical); least load on dyn |
| MPO output pfet | pfet_01v8_hvt | 0.64/0.15 | X dyn VPWR | see "Output pfet" |

Stack order: dyn - A - B - foot - VGND. The foot sits at the bottom (specification). The input next to dyn
is the fast one for a late arrival (the nodes under it were already discharged by the inputs that
came earlier): extracted tt A->X 0.277 ns, B->X 0.282 ns, CLK->X 0.289 ns. So A is the late,
critical input; the zvqa noise check finds B (next to the foot) the weaker input for noise.

## Numbers (bench_sizing.sh: schematic bench_sizing.spice, then bench_extracted.spice on the
R+C-extracted cell; 50 ps slews, 5 fF load)

Extracted cell (R+C), CLK->X / A->X / B->X, ns:

| corner | dand2_1 | dand2lvk_1 |
|---|---|---|
| tt 27 C 1.80 V | 0.289 / 0.277 / 0.282 | 0.295 / 0.283 / 0.288 |
| tt 125 C 1.80 V | 0.307 / 0.291 / 0.298 | 0.329 / 0.314 / 0.320 |
| ss 100 C 1.60 V | 0.491 / 0.465 / 0.476 | 0.576 / 0.550 / 0.561 |
| ff -40 C 1.95 V | 0.193 / 0.188 / 0.190 | 0.190 / 0.185 / 0.186 |

Precharge CLK fall -> X fall: 0.23 ns tt, 0.37 ns ss 100 C. Schematic (no parasitics) CLK->X tt is
0.169 ns: the wiring forced by the pad rules (below) costs about 0.12 ns.

Keeper (schematic, DC):
- hold, tt 125 C 1.80 V, CLK high, A = B = 0 (all evaluation nfets off): dyn stays at 1.800 V with
  the keeper (without it the stack leakage pulls it to 0.079 V). Keeper current at dyn = 0.9 VDD
  12.0 uA (hvt) / 13.3 uA (LVK) against 22 pA stack leakage. Extracted, 1 us of hold: dyn 1.800 V
  at every corner; zvqa hold: node >= 1.800 V at -40/27/125 C over 10 us (unkept node lost after
  8.7 us at 125 C).
- evaluate against the fully-on keeper (gate held at 0), ss 100 C 1.60 V: dyn settles at 0.276 V
  (hvt) / 0.400 V (LVK); the output inverter trips at 0.754 V. Margin 0.48 V / 0.35 V. Other
  corners (trip point in brackets): tt 125 C 0.399 / 0.493 V (0.834), fs 125 C 1.6 V (slow n, fast
  p, the worst ratio) 0.489 / 0.638 V (0.876), ff -40 C 0.276 / 0.272 V (0.835).
- keeper L sweep (ss 100 C, LVK): 0.15 -> 0.716 V (no margin at fs), 0.23 -> 0.400 V, 0.35 ->
  0.253 V. 0.23 is the shortest that keeps > 0.2 V margin for the LVK keeper at every corner;
  it is what the layout's keeper slot allows in 7 sites. Caution: pfet_01v8_hvt (W 0.42) is not
  monotonic in L in the model between 0.4 and 0.5 um (L 0.4 is stronger than L 0.3); avoid there.

Output pfet (schematic tt 27 C CLK->X / leakage of the cell with dyn high, X low):
std 0.79: 0.126 ns / 252 pA; std 2 x 0.50: 0.121 ns / 128 pA; std 1.00: 0.120 ns / 357 pA;
std 0.50: 0.153 ns / 82 pA; hvt 0.80: 0.154 ns / 40 pA; hvt 0.64 (chosen): 0.169 ns / 40 pA.
The study's choice (std, two 0.5 fingers) does not fit: (1) a second finger is another 0.43 um
column; (2) a std pfet needs an hvtp hole, and a hole that opens on the top edge meets the mirrored
row's hvtp in short contacts (hvtp.1/hvtp.2 in the kit's stack_vpwr and array_lu checks, partly
made by Magic's hierarchical hvtp bridging); closing it with a 0.38 strip under the top edge
limits a std gate to y <= 1.82, W <= 0.43 next to the pads. So the output pfet is hvt, as wide as
lvtn.9 allows at its place (0.64: its hvtp 0.38 from the foot's lvtn corner). Cost about +35 %
schematic delay, gain 6x less leakage with dyn high (zvqa leakage tt 27 C: node high 1.56 pA,
node low 4.09 pA for the cell).

## Why the layout is the way it is (rules the specification did not list, all sky130A)
- lvt window: lvtn = lvt gate + 0.18 (Magic cifoutput), >= 0.19 from every edge, ndiff 0.34 from
  nwell: the lvt diffusion must lie in [0.37, Y_NW - 0.34]. With Y_NW 1.10 that was 0.39 < 0.42;
  with the template's Y_NW 1.13 it is exactly [0.37, 0.79], so every lvt nfet is exactly 0.42 wide
  (more drive needs fingers = more columns).
- lvtn.9 (Magic: lvt gate to hvt gate >= 0.74 = 0.18 + 0.38 + 0.18): every hvt pfet sits at the
  top of the p row (0.42 wide from y 1.725); the hvtp hints keep 0.38 from the lvtn: side bands
  [Y_NW, H] 0.38 wide, 0.385 from the lvtn corner, hvtp everywhere else from y 1.35 up.
- hvtp.4 (hvt pfet to std pfet gate >= 0.36), lvtn.3b (std fet to lvt gate along a shared
  diffusion >= 0.415): MNO 0.415 right of the foot.
- one licon row for all gate pads (0.19 over the lvt ndiff, 0.235 under any pdiff); neighbouring
  pads need 0.48 between centres, the gates only 0.36: the stack has 0.395 / 0.33 gaps. dyn runs
  on li1 (kD strip, run at y [1.43, 1.60] under the p contacts, down to the output pad); X runs
  from its strip to the keeper pad on one met1 line at y [0.31, 0.54] (blocks pin row 0.68 only).
- LVK: the std keeper sits at y [1.40, 1.82] so that its hvtp hole is closed by a 0.38 strip under
  the top edge; the left hvtp band is then 0.22 wide (0.18 off the keeper gate) and merges with
  the neighbour's band (every cell keeps >= 0.19 there).
- checked on the GDS with check_vt.py (klayout -b -r check_vt.py -rd gds=... -rd cell=...): every
  gate's implant matches its device type, lvtn-hvtp >= 0.38.

## Width
7 sites, not 6: keeper slot (0.77 um left of the stack) + A pad / B pad / CLK pad at 0.48 pitch +
the lvtn.3b 0.415 between foot and MNO + the output pad 0.48 after CLK's + X li 0.17 from it.
6 sites needs a second pad row, i.e. gate licons well inside psdm (licon.9 asks 0.11 between a
poly licon and psdm; neither deck checks it; this cell's pad row already reaches 0.02 into psdm,
the plain cells' stops 0.025 under it), or two gates sharing a column.
A psdm hint starting 0.11 over the pads inside the cell was tried: it leaves a 0.34 neck against
the tap's nsdm island (psdm.2), so the cell keeps the template band.

Not yet met: the specification's delay target (AND2 <= 0.75 of the static AND2); with 0.42 lvt devices
and the wiring above, extracted CLK->X is 0.29 ns at tt.
