# zv7t__dor4slp_1 sizing

zv7t__dor4_1 plus a sleep switch MNS (nfet_01v8, dyn to VGND, gate SLEEP; input pin SLEEP).
Standby as in Comparative Performance of Domino Logic Techniques, section F, Sleep Switch Dual
Threshold Voltage Domino Logic: CLK held high (precharge pfet off), SLEEP high: dyn discharges
through MNS, X goes high, the keeper (gate X) and the output nfet (gate dyn) turn off; every hvt
device (precharge, keeper) and the output nfet are cut off with Vgs = 0. 11 sites (5.06 um; dor4_1
is 10), laid out for the block router as dor4_1 (no met1 in the cell but the rails and the low foot
bus, pin landing points 0.68 apart):
`tclsh tools/route_cell.tcl cells/dor4slp_1 40 10`: 183 233 319 39 0 violations (the 10-site
layout with its met1 dyn riser kept 28 even with the met1 OBS removed).
Benches: `sh cells/dor2_1/bench_extracted.sh dor4slp_1` (evaluate/precharge/hold, SLEEP low),
`sh cells/dor4slp_1/bench_sleep.sh` (entering sleep), both on the extracted cell.

| device | model | W / L (um) | why |
|---|---|---|---|
| MNS sleep switch | nfet_01v8 | 0.42 / 0.15 | the specification's device; the n row's 0.42 like its neighbours; std-Vt and as wide as an evaluation nfet, it beats the keeper with the same margin |
| others | as dor4_1 | | MPRE 0.50, MPK hvt 0.42/0.35, MNA..MND and MNF lvt 0.42, MNO 0.42, MPO hvt 0.72 |

## Entering sleep (extracted, CLK high, A..D low, SLEEP rises; 5 fF, 50 ps)

| corner | SLEEP->dyn | SLEEP->X | dyn / X in standby | I(VDD) in standby |
|---|---|---|---|---|
| tt 27 C 1.80 V | 45 ps | 181 ps | 18 nV / 1.80 V | 6.8 pA |
| ss 100 C 1.60 V | 69 ps | 278 ps | 22 nV / 1.60 V | 7.1 pA |
| ff -40 C 1.95 V | 33 ps | 137 ps | 20 nV / 1.95 V | 10.8 pA |

`zvqa check` leakage (extracted, tt 1.80 V, CLK high): sleep state 42.8 pA at 125 C against
482 pA with the node kept high (11.3x less); 2.9 pA against 5.3 pA at 27 C. noise_margin,
worst input: A 1.068 V at -40 C, SLEEP 1.068 / 1.043 V at 27 / 125 C (10-site layout: SLEEP
1.087 / 1.077 / 1.052 V). hold: unkept node lost after 3037 ns at 125 C (3283 ns before).

## Active mode (SLEEP low), extracted, 50 ps slews, 5 fF

| corner | CLK->X (A high first) | A->X (A rises in evaluate) | CLK fall -> X fall |
|---|---|---|---|
| tt 27 C 1.80 V | 230 ps | 217 ps | 243 ps |
| ss 100 C 1.60 V | 377 ps | 355 ps | 379 ps |
| ff -40 C 1.95 V | 166 ps | 158 ps | 170 ps |

Evaluates and precharges at all three corners; hold (tt 125 C, CLK high 10 us): dyn >= 1.79986 V,
X <= 23 uV. The sleep nfet adds its drain to dyn: ~4 % on CLK->X against dor4_1 (222 ps at tt).
(10-site layout: 245 / 233 / 255 ps at tt.)

## Layout and width

The std sleep nfet keeps 0.415 from the lvt evaluation gates along the diffusion (Magic
lvtn.3b). It sits at the left end sharing A's dyn column (VGND | SLEEP | dyn | A ...), so the
chain has dyn at both ends and the foot node moves to a second diffusion in front of the CLK
nfet (a break is unavoidable: with the sleep nfet the dyn, foot, VGND and X nodes all have odd
device counts, so no single diffusion path holds every n device). Buses as dor4_1: dyn on li1
(three strips into the bus at y 0.75..0.92), foot on the met1 bus at y 0.38..0.63 over the break.
From the CLK column on, dor4_1's tail 0.68 further right. The width comes from the pins:
SLEEP alone left of the dyn bus at row 1.02, A..D and CLK at 0.68 steps in rows 1.36/1.70
(CLK at 3.23); the tail after it (riser, keeper, output pair, X) ends at 4.855: 11 sites. X reaches the grid on the keeper
pad (3.91, 1.36) and right of the VPWR column (4.59, 1.70); its drain column at 4.685..4.855
offers no grid point (4.93 would put li1 0.045 from the edge).
SLEEP pin (0.17, 1.02). n devices all 0.42 in the template's lvt row (y 0.37..0.79).
