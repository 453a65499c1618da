# Sleep bench: switched row with zv7t__tapkapwr, zv7t__hdr_1 / zv7t__hdr_4, zv7t__aobuf_2, zv7t__inv_1

Reproduce: `tclsh cells/hdr_1/bench_sleep.tcl [OUTDIR]` (default build/sleep_bench; Magic + ngspice,
about 15 min on one core). Everything it writes (rows, extracted netlists, decks, logs, data,
results.md) goes to OUTDIR. The tables below are its results.md of the committed cells (template Y_NW 1.13).

## What is simulated
- Rows built in Magic from the committed cells, abutting, orientation N, extracted **flat with C**
  (`ext2spice hierarchy off, cthresh 0`), so the shared nwell, the rails and the KAPWR met2 strip
  are connected by the layout, not by hand; the bench adds only labelled pieces of the same layer
  to name nets. Devices in the extracted netlists: row_h1 10, row_h1_x16 40, row_h4_x64 136 junctions checked.
  - row_h1 = tapkapwr | hdr_1 | aobuf_2 | inv_1 (the row the specification names), row_h4 the same with hdr_4;
  - row_h1_x16 = tapkapwr | hdr_1 | aobuf_2 | 16 x inv_1; row_h4_x64 = tapkapwr | hdr_4 | aobuf_2 |
    4 x (16 x inv_1 | tapkapwr): a header with a logic load (one inv_1 leaks less than the header);
  - row_h1_x16_tap = row_h1_x16 with the ordinary zv7t__tap instead of zv7t__tapkapwr (nwell on
    the virtual VPWR rail): the planted fault.
- tt corner, KAPWR = 1.8 V, VGND = substrate = 0. SLP_IN drives aobuf_2's A; aobuf_2's X drives
  the header's SLEEP (so the always-on buffer is what switches the row off); every inv_1 input is
  held at 0 (its output follows VPWR). SLP_IN rises 0 -> 1.8 V at 50 ns in 100 ps.
- Three phases: 0 .. 10 us with 1 ns steps (the SLEEP edge), then 10 us .. 1 s and 1 s .. 1e5 s,
  each from the previous phase's last state of every node (.ic, uic) with SLEEP held. ngspice
  options: gmin 1e-18 S (the default 1e-12 S across each junction is a 1 TOhm leak that alone sets
  the level of a floating rail at these fA-pA currents), gear integration, abstol 1e-15 A in the
  first phase and 1e-18 A after it (1e-16 A in the 10 us .. 1 s phase of row_h4_x64 at -40 and
  125 C and of row_h1_x16_tap, where ngspice stopped with "timestep too small" at 1e-18 A). The
  sleep levels of row_h1 and row_h1_x16 were checked with a DC operating point (SLEEP = 1.8 V,
  VPWR floating): same values to 1 mV.
- "extra C": none = extracted capacitance only (VPWR about 1.7 fF of wiring in row_h1 plus the
  junctions of the devices on it); 100f = a stated 100 fF added from VPWR to ground, standing for
  the rest of a real switched row.
- Junctions, from the extracted netlist: every pfet drain/source to its body (p+ in nwell),
  every nfet drain/source to its body (n+ in p-well), and substrate to every nwell node; forward
  bias = p side minus n side. "sleep window" = from SLP_IN's rise to 1e5 s; "time > 0.1 V" = how
  long some junction was forward-biased by more than 0.1 V; "steady" = at 1e5 s.
- On-resistance: DC, SLEEP = 0, a current ILOAD drawn from VPWR; R_on = (KAPWR - VPWR) / ILOAD,
  ILOAD = 50 uA for hdr_1 and 200 uA for hdr_4 (the same 25 uA per 0.8 um finger). In the row
  tables (C-only extraction, no wire resistance) and, in the second table, on each header alone
  R+C extracted the way the kit extracts cells (extresist), which adds the li1/contact resistance.

## Results
| row | T (C) | extra C on VPWR | VPWR peak after SLEEP edge (V) | VPWR min in sleep (V) | VPWR at 1e5 s (V) | time to VPWR < 0.1 V | I(KAPWR) awake / sleep (pA) | worst forward bias in sleep window (V), where | time > 0.1 V (s) | worst forward bias, steady sleep (V) | header drop at ILOAD (V) -> R_on (ohm) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| row_h1 | -40 | none | 1.993 | 0.902 | 0.903 | never (> 1e5 s) | 2.92 / 1.46 | 0.193 (p+ INY in nwell KAPWR) | 2.6 | 0.000 | 0.146 at 50uA -> 2916 |
| row_h1 | -40 | 100f | 1.811 | 0.904 | 0.904 | never (> 1e5 s) | 2.92 / 1.46 | 0.136 (n+ SLP_X in p-well VGND) | 9.04e-12 | 0.000 | - |
| row_h1 | 27 | none | 2.000 | 0.604 | 0.604 | never (> 1e5 s) | 3.08 / 1.63 | 0.200 (p+ INY in nwell KAPWR) | 0.000876 | 0.000 | 0.144 at 50uA -> 2870 |
| row_h1 | 27 | 100f | 1.812 | 0.594 | 0.604 | never (> 1e5 s) | 3.08 / 1.63 | 0.105 (n+ SLP_X in p-well VGND) | 6.11e-12 | 0.000 | - |
| row_h1 | 125 | none | 2.003 | 1.764 | 1.764 | never (> 1e5 s) | 119.92 / 105.91 | 0.203 (p+ VPWR in nwell KAPWR) | 4.34e-07 | 0.000 | 0.141 at 50uA -> 2827 |
| row_h1 | 125 | 100f | 1.814 | 1.764 | 1.764 | never (> 1e5 s) | 119.92 / 105.91 | 0.070 (n+ SLP_X in p-well VGND) | 0 | 0.000 | - |
| row_h4 | -40 | none | 2.077 | 0.954 | 0.959 | never (> 1e5 s) | 2.92 / 1.46 | 0.277 (p+ INY in nwell KAPWR) | 2.6 | 0.000 | 0.146 at 200uA -> 729 |
| row_h4 | -40 | 100f | 1.841 | 0.963 | 0.963 | never (> 1e5 s) | 2.92 / 1.46 | 0.088 (p+ zv7t__aobuf_2_0/a_25_171# in nwell KAPWR) | 0 | 0.000 | - |
| row_h4 | 27 | none | 2.080 | 0.871 | 0.871 | never (> 1e5 s) | 3.08 / 1.64 | 0.280 (p+ INY in nwell KAPWR) | 0.000613 | 0.000 | 0.144 at 200uA -> 718 |
| row_h4 | 27 | 100f | 1.844 | 0.861 | 0.872 | never (> 1e5 s) | 3.08 / 1.64 | 0.078 (p+ zv7t__aobuf_2_0/a_25_171# in nwell KAPWR) | 0 | 0.000 | - |
| row_h4 | 125 | none | 2.063 | 1.788 | 1.789 | never (> 1e5 s) | 119.92 / 106.20 | 0.263 (p+ VPWR in nwell KAPWR) | 3.01e-07 | 0.000 | 0.141 at 200uA -> 707 |
| row_h4 | 125 | 100f | 1.849 | 1.788 | 1.789 | never (> 1e5 s) | 119.92 / 106.20 | 0.070 (p+ zv7t__aobuf_2_0/a_25_171# in nwell KAPWR) | 0 | 0.000 | - |
| row_h1_x16 | -40 | none | 1.823 | 1.795 | 1.800 | never (> 1e5 s) | 2.92 / 1.46 | 0.137 (n+ SLP_X in p-well VGND) | 1.37e-11 | 0.000 | 0.146 at 50uA -> 2916 |
| row_h1_x16 | -40 | 100f | 1.808 | 1.798 | 1.800 | never (> 1e5 s) | 2.92 / 1.46 | 0.137 (n+ SLP_X in p-well VGND) | 1.14e-11 | 0.000 | - |
| row_h1_x16 | 27 | none | 1.825 | 0.459 | 0.459 | never (> 1e5 s) | 4.17 / 1.85 | 0.105 (n+ SLP_X in p-well VGND) | 6.22e-12 | 0.000 | 0.144 at 50uA -> 2870 |
| row_h1_x16 | 27 | 100f | 1.808 | 0.459 | 0.459 | never (> 1e5 s) | 4.17 / 1.85 | 0.105 (n+ SLP_X in p-well VGND) | 6.09e-12 | 0.000 | - |
| row_h1_x16 | 125 | none | 1.827 | 1.739 | 1.740 | never (> 1e5 s) | 475.57 / 450.59 | 0.070 (n+ SLP_X in p-well VGND) | 0 | 0.000 | 0.141 at 50uA -> 2827 |
| row_h1_x16 | 125 | 100f | 1.809 | 1.740 | 1.740 | never (> 1e5 s) | 475.57 / 450.59 | 0.070 (n+ SLP_X in p-well VGND) | 0 | 0.000 | - |
| row_h4_x64 | -40 | none | 1.823 | 1.798 | 1.800 | never (> 1e5 s) | 2.92 / 1.46 | 0.088 (p+ zv7t__aobuf_2_0/a_25_171# in nwell KAPWR) | 0 | 0.000 | 0.146 at 200uA -> 729 |
| row_h4_x64 | -40 | 100f | 1.815 | 1.799 | 1.800 | never (> 1e5 s) | 2.92 / 1.46 | 0.088 (p+ zv7t__aobuf_2_0/a_25_171# in nwell KAPWR) | 0 | 0.000 | - |
| row_h4_x64 | 27 | none | 1.824 | 0.473 | 0.474 | never (> 1e5 s) | 7.64 / 2.59 | 0.078 (p+ zv7t__aobuf_2_0/a_25_171# in nwell KAPWR) | 0 | 0.000 | 0.144 at 200uA -> 718 |
| row_h4_x64 | 27 | 100f | 1.817 | 0.473 | 0.474 | never (> 1e5 s) | 7.64 / 2.59 | 0.078 (p+ zv7t__aobuf_2_0/a_25_171# in nwell KAPWR) | 0 | 0.000 | - |
| row_h4_x64 | 125 | none | 1.827 | 1.739 | 1.739 | never (> 1e5 s) | 1613.63 / 1553.83 | 0.070 (p+ zv7t__aobuf_2_0/a_25_171# in nwell KAPWR) | 0 | 0.000 | 0.141 at 200uA -> 707 |
| row_h4_x64 | 125 | 100f | 1.819 | 1.739 | 1.739 | never (> 1e5 s) | 1613.63 / 1553.83 | 0.070 (p+ zv7t__aobuf_2_0/a_25_171# in nwell KAPWR) | 0 | 0.000 | - |
| row_h1_x16_tap | -40 | none | 1.849 | 1.387 | 1.387 | never (> 1e5 s) | 2.92 / 0.67 | 0.413 (p+ KAPWR in nwell VPWR) | 1e+05 | 0.413 | 0.142 at 50uA -> 2837 |
| row_h1_x16_tap | -40 | 100f | 1.813 | 1.387 | 1.387 | never (> 1e5 s) | 2.92 / 0.67 | 0.413 (p+ KAPWR in nwell VPWR) | 1e+05 | 0.413 | - |
| row_h1_x16_tap | 27 | none | 1.850 | 1.588 | 1.588 | never (> 1e5 s) | 4.17 / 2.15 | 0.212 (p+ KAPWR in nwell VPWR) | 1e+05 | 0.212 | 0.140 at 50uA -> 2796 |
| row_h1_x16_tap | 27 | 100f | 1.813 | 1.588 | 1.588 | never (> 1e5 s) | 4.17 / 2.15 | 0.212 (p+ KAPWR in nwell VPWR) | 1e+05 | 0.212 | - |
| row_h1_x16_tap | 125 | none | 1.852 | 1.703 | 1.703 | never (> 1e5 s) | 475.57 / 467.91 | 0.097 (p+ KAPWR in nwell VPWR) | 0 | 0.097 | 0.138 at 50uA -> 2760 |
| row_h1_x16_tap | 125 | 100f | 1.814 | 1.703 | 1.703 | never (> 1e5 s) | 475.57 / 467.91 | 0.097 (p+ KAPWR in nwell VPWR) | 0 | 0.097 | - |


| header (R+C extracted alone) | T (C) | ILOAD | KAPWR - VPWR (V) | R_on (ohm) |
|---|---|---|---|---|
| zv7t__hdr_1 | -40 | 50uA | 0.174 | 3489 |
| zv7t__hdr_1 | 27 | 50uA | 0.172 | 3440 |
| zv7t__hdr_1 | 125 | 50uA | 0.170 | 3394 |
| zv7t__hdr_4 | -40 | 200uA | 0.181 | 905 |
| zv7t__hdr_4 | 27 | 200uA | 0.178 | 892 |
| zv7t__hdr_4 | 125 | 200uA | 0.176 | 880 |

## Reading
- **No junction is forward-biased in steady sleep** with zv7t__tapkapwr, in every row at -40, 27
  and 125 C (worst 0.000 V: the header's and the always-on buffer's KAPWR sources sit in an nwell
  at KAPWR; everything on VPWR is at or below KAPWR).
- **The planted fault is caught at -40 and 27 C**: with zv7t__tap (nwell on VPWR) the header's
  KAPWR source (and aobuf_2's) is forward-biased by 0.413 V (-40 C) and 0.212 V (27 C) for the whole
  sleep; the diode holds VPWR at 1.39 / 1.59 V. At 125 C it is 0.097 V, under the 0.1 V bound,
  because at 125 C the rail stays high anyway (next point): a check at 125 C alone would not catch it.
- **Transients** (not steady sleep, reported because the bench sees them):
  - the SLEEP edge couples VPWR up through the header's gate-drain capacitance: with only the
    extracted capacitance (one inv_1 on the rail) VPWR peaks at 1.99-2.08 V, i.e. VPWR's p+
    diffusions 0.19-0.28 V forward in the KAPWR nwell, for 0.6-0.9 ms at 27 C, 0.3-0.4 us at 125 C and
    2.6 s at -40 C (the leakage that discharges it is fA). With 100 fF on VPWR the peak is
    1.81-1.85 V (<= 0.05 V over KAPWR), never over 0.1 V. A real switched row needs VPWR
    capacitance of that order per header (hdr_4's 8 fingers couple about 4x the charge of hdr_1's 2).
  - aobuf_2's output undershoots below VGND for about 10 ps at the 100 ps SLP_IN edge (n+ of X
    0.07-0.14 V forward), and its internal node n1 overshoots KAPWR by <= 0.09 V: ordinary switching
    overshoot of a buffer with almost no load, not a sleep condition.
- **VPWR does not fall below 0.1 V in these rows** (never within 1e5 s, and the DC operating
  point agrees). In sleep VPWR floats where the currents into it balance: into VPWR flow the off
  header's current and the reverse leakage of every p+ diffusion on VPWR in the nwell, which is at
  KAPWR in this well plan; out of it the off nfets of the logic. Device checks (tt, 0.6 V on the
  rail, S = D = G = rail so no channel current): pfet_01v8_hvt 0.8 um p+ diffusions to a 1.8 V nwell leak < 3e-18 A (-40 C: the gmin floor of 1e-18 S), 1.5e-15 A (27 C),
  2.2e-11 A (125 C) into the rail; nfet_01v8 0.51 um off pulls 2.6e-17, 1.9e-14, 1.3e-11 A out.
  So the rail settles at 0.46-0.87 V at 27 C (lower with more logic per header), at 1.74-1.79 V at 125 C
  (the junction leakage wins), and at -40 C everything is attoamps (0.90 V for one inv_1, 1.80 V for
  16 or 64; treat the -40 C sleep level as below what the models resolve).
- **Leakage from KAPWR**, awake vs asleep (I(KAPWR) includes aobuf_2's own leakage): row_h4_x64
  7.64 -> 2.59 pA at 27 C but 1614 -> 1554 pA at 125 C. With the nwell on KAPWR the junction
  leakage of the switched logic's p+ diffusions comes from KAPWR through the well, past the
  header; at 125 C it dominates and the header saves about 4 %. That is a property of the well
  plan (nwell on the true supply), not of the header size. The alternative that lets the header cut
  it (the logic's nwell on the virtual rail, only the KAPWR-sourced pfets in a separate nwell on
  KAPWR) needs well separation inside the row; that trade-off is still open.
- **Header on-resistance** at 27 C: hdr_1 2.87 kOhm (C-only) / 3.44 kOhm (R+C extracted), hdr_4
  718 Ohm / 892 Ohm (ratio 3.86 with wiring); almost flat over temperature (-40 C: 3.49 k / 905,
  125 C: 3.39 k / 880 Ohm R+C): within 3 % from -40 to 125 C at Vgs = -1.8 V in these models.
