# zv7t__rdff_1: retention flip-flop

Positive-edge D flip-flop, master and slave on VPWR (the virtual rail of a switched row), balloon
latch on KAPWR (met2 strip); pins D, CLK, Q, SAVE, RESTORE (protocol: README, Verilog model).
42 devices (21 nfet_01v8, 21 pfet_01v8_hvt), cells/rdff_1/devices.tcl; layout cells/rdff_1/layout.tcl,
37 sites = 17.02 x 2.38 um (40.51 um2; sky130_fd_sc_hd__dfxtp_1: 20.02 um2, without retention).
Picture: png/zv7t__rdff_1.png.

## Checks (`zvqa check cells/rdff_1`, all PASS)
drc_magic 0, drc_klayout 0, lvs and lvs_gds match (42 devices), supply_rails (KAPWR apart from
the met1 rails), extsim at tt 27 C 1.80 V and ss 100 C 1.60 V (R+C extracted, 7 clocked samples
each against the Verilog model), pins, wells, lef_pins; row checks (pairs, stacks, arrays,
array_switched) and sleep_bias (the switched row tapkapwr | hdr_1 | hdr_4 | aobuf_2 | rdff_1 |
inv_1 | buf_2: worst forward bias 0.000 V at -40 / 27 / 125 C).

## Retention (kit/retention.tcl, R+C extracted flop behind the R+C extracted zv7t__hdr_1)
0 and 1 each clocked in, the data inverted, SAVE, SLEEP with a 10 kOhm discharge of the virtual
rail, 10 us asleep, wake, RESTORE: Q equal to the saved value before the first clock edge and
after it, at every temperature.

| T | virtual rail min | state nodes (8) off a rail | I(KAPWR) asleep, saved 0 / 1 |
|---|---|---|---|
| -40 C | 0.000 V | < 0.1 mV | 28.47 / 23.08 pA |
| 27 C | 0.000 V | < 0.1 mV | 31.07 / 24.85 pA |
| 125 C | 0.000 V | < 0.1 mV | 278.53 / 279.86 pA |

Planted fault `rdff_d_save_swapped` (labels D and SAVE swapped in the layout): lvs fails (pin
mismatch), retention fails (saved 1 reads back 0 at -40 and 27 C).

## Liberty (tt 25 C 1.80 V, lib/zv7t__tt_025C_1v80.lib; reports/compare_hd.md)
At 0.05 ns clock slew, 5 fF: CLK->Q rise 0.223 ns, fall 0.448 ns (dfxtp_1: 0.316 / 0.302).
Setup of D at 0.05 ns clock and data slew: rise 0.179 ns, fall 0.250 ns; hold: rise -0.222 ns,
fall -0.044 ns. Minimum pulse width high 0.128 ns, low 0.210 ns. Leakage (mean of the clock-low
(D, Q) states) 119.8 pW (dfxtp_1: 8.4 pW). Q falls slower than hd's (the output nfet is 0.51 um;
the cell is not sized for speed).

Characterization time per corner: 1.5 min on one core (one ngspice process for the CLK->Q tables,
one per bisection round for setup/hold/pulse widths: one instance, one transient per search; a
single transient of 38 instances took 67 s a round, 13+ minutes a corner under load).

## Routability (tools/route_cell.tcl, 20 flops chained)
Every pin has an access point. The router ends with about 150 violations, almost all met2 shorts
against the KAPWR met2 strip: the strip spans the whole cell, so vertical met2 cannot cross a row
of flops (a block must interleave them with other cells, or carry KAPWR otherwise: the block's
switched region, README).
