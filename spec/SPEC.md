# zv7t specification

Generated from `spec/zv7t.spec` by `make spec` (kit/spec.tcl); the table is the one source: the checks
read their limits from it, and `make unmet` compares every row with what a run measured and prints
the one list of what is not met or not built (also at the end of `make test` and CI). A number
marked template:NAME is template/zv7t.tcl's (nm). VDD: a fraction of the corner's supply.

## Limits: every check's pass mark

| id | limit | measure | where | source |
|---|---|---|---|---|
| template.height | = 2380 (template:H) nm | check:template | zvqa template (kit/zvqa.tcl) | template: 7 tracks of 0.34 um (TEMPLATE.md, Row) |
| template.site_width | = 460 (template:SITE_W) nm | check:template | zvqa template: cell width a whole multiple | template: SITE zv7t_site (TEMPLATE.md, Row) |
| template.rail_half_width | = 170 (template:RAIL_HW) nm | check:template | zvqa template: met1 covers both rails over the full width | template: met1 rails 0.34 wide on the cell edges |
| drc.magic | <= 0 errors | check:drc_magic | zvqa drc_magic: Magic drc(full), cell between two zv7t__tap; zvqa array: every ordered pair N\|N N\|FN FN\|N, stacked, mixed arrays | sky130A Magic deck (sky130A.tech), full style |
| drc.klayout | <= 0 violations | check:drc_klayout | zvqa drc_klayout: sky130A_mr.drc feol beol offgrid, on each cell and each arrangement | the PDK's KLayout deck sky130A_mr.drc |
| lvs.mag | = match uniquely netgen | check:lvs | zvqa lvs: netgen, Magic extraction against the xschem netlist | netgen with the PDK's sky130A_setup.tcl |
| lvs.gds | = match uniquely netgen | check:lvs_gds | zvqa lvs_gds: the written GDS read back and extracted | the masks decide the device type (hvtp, lvtn) |
| supply_rails.joined | <= 0 met2+ supply nets on a met1 rail | check:supply_rails | zvqa supply_rails: extracted connectivity | TEMPLATE.md, Supplies: no cell connects a met2 supply to a rail |
| pins.landing_pad | >= 290 290 (template:M1PAD) nm | check:pins | zvqa pins: mcon + met1 pad + via1 at a grid point of every pin | m1.6 minimum met1 area 0.083 um2 (0.29 x 0.29 pad) |
| pins.obs_space | >= 140 (template:MET1_SPACE) nm | check:pins | zvqa pins: landing pad to OBS met1 | m1.2 met1 spacing |
| wells.nwell_ext | >= 190 (template:NW_EXT) nm | check:wells | zvqa wells: nwell past both side edges and the top | nwell merges with the neighbours and the mirrored row (nwell.2a spacing 1.27 um otherwise) |
| wells.lvtn_edge | >= 190 (template:LVTN_EDGE) nm | check:wells | zvqa wells: lvtn to every cell edge | half of lvtn spacing 0.38 um (lvtn.2) |
| lef_pins.wire_band | = 140 (template:MET1_W) nm | check:lef_pins | zvqa lef_pins: OBS met1 covers a track's wire band or keeps m1.2 from it | m1.1 met1 width: a router's minimum wire |
| lef.cell | = equal text | check:lef | zvqa lef: the cell's LEF equals its MACRO in lef/zv7t.lef | our decision: one LEF, regenerated and compared |
| parasitics.tolerance | <= 0.02 of the lumped total | check:parasitics | zvqa parasitics: per net, every capacitor of the R+C netlist touching it against Magic's lumped extraction (extract all; ext2spice cthresh 0) | our decision: every capacitance counted once (Magic's extresist adds a net's coupling to its substrate capacitance) |
| parasitics.floor | <= 0.01 fF | check:parasitics | zvqa parasitics: the limit of a net whose 2 % is less than this | our decision: a net under 0.5 fF (where 2 % is less) is judged in absolute terms |
| extsim.high_min | >= 0.90 VDD | check:extsim | zvqa extsim: each output 1 sampled after every step, tt 27 C and ss 100 C (tie cells: DC into 100 kOhm) | our decision: a static gate reads 0.90 VDD as 1 with margin at every corner |
| extsim.high_max | <= 1.05 VDD | check:extsim | zvqa extsim | our decision: no overshoot past 5 % of the rail after settling |
| extsim.low_min | >= -0.05 VDD | check:extsim | zvqa extsim | our decision: no undershoot past 5 % of the rail after settling |
| extsim.low_max | <= 0.10 VDD | check:extsim | zvqa extsim: each output 0 (and a switch output not driven) | our decision: a static gate reads 0.10 VDD as 0 with margin |
| leakage.tie_share | <= 0.01 of the state's leakage | check:leakage | zvqa leakage: current through the 1 GOhm state ties, and two gmin steps agreeing | our decision: the bench must not hold the state it measures (the keeper loop has three DC solutions) |
| leakage.state_level | <= 0.10 VDD | check:leakage | zvqa leakage: each output at its state's level in the operating point | our decision: as extsim.low_max; a state the cell does not hold is no state |
| noise_margin.floor | >= 0.10 VDD | check:noise_margin | zvqa noise_margin: unity-gain input level, clock at 1 GHz 50 %, each input alone and all together | our decision; compare "Subthreshold Leakage Current Characteristics of Domino Logic Circuits", 3. NOISE IMMUNITY |
| hold.node_min | >= 0.90 VDD | check:hold | zvqa hold: dynamic node after hold.time with CLK high, data low, -40/27/125 C | our decision: the output inverter still reads 1 |
| hold.out_max | <= 0.10 VDD | check:hold | zvqa hold: output X during the hold | our decision: as extsim.low_max |
| hold.time | >= 10000 ns | check:hold | zvqa hold: CLK high this long after a precharge | our decision: a standby clock stop of 10 us at 125 C |
| retention.sleep_time | >= 10000 ns | check:retention | zvqa retention: asleep this long, VPWR discharged | our decision: as hold.time |
| retention.rail_max | <= 0.10 V | check:retention | zvqa retention: the virtual rail must fall below this during the sleep (10 kOhm discharge) | our decision: the rail really off |
| retention.node_margin | <= 0.10 VDD | check:retention | zvqa retention: state nodes from their rail at the end of the sleep | our decision: the latch still regenerative |
| retention.q_level | <= 0.10 VDD | check:retention | zvqa retention: Q from its value before and after the first edge after restore | our decision: as extsim.low_max |
| latchup.distance | <= 15.0 um | check:latchup | zvqa array: every diffusion of the arrays to a tap | LU.2 / LU.3 of the sky130A Magic deck: diffusion to tap < 15.0 um |
| latchup.tap_pitch | <= 28520 (template:TAP_PITCH_MAX) nm | check:latchup | zvqa array array_lu: tap columns at this pitch | template: LU.2 / LU.3 from either side of a tap column |
| xor_kit.equal | <= 0 cells equal to a kit cell | check:xor_kit | zvqa xor: diff, poly, li1, met1 against every sky130_fd_sc_hd cell | no kit cell is copied, renamed or traced |
| sleep_bias.forward | <= 0.10 V | check:sleep_bias | kit/sleep_bias.tcl: switched row asleep, DC at -40/27/125 C | our decision: far below the 0.5 V at which a p+/nwell junction conducts |
| layouts.source | = equal text | check:layout_source | make: every committed .mag equals what its layout.tcl writes | our decision: layouts are generated, never edited |
| char.settle | <= 0.01 VDD | check:char | kit/char: every table point's output within this of its rail at the window's end | our decision: a delay measured on a settled edge |
| char.tie_level | <= 0.10 VDD | check:char | kit/char: a tie cell's output from its rail into the characterizer's load | our decision: as extsim.low_max |
| char.constraint_level | <= 0.10 VDD | check:char | kit/char: setup, hold, pulse width pass when the value clocked in is within this of its rail | our decision: as extsim.low_max |
| char.constraint_push | <= 1.10 x CLK->Q | check:char | kit/char: setup and hold pass while CLK->Q stays within this of its value with a generous setup/hold | the usual 10 % push-out definition of a constraint |
| lib.equal | = equal bytes | check:lib_equal | make: every committed Liberty equals the regenerated one | our decision: Liberty numbers with 4 significant digits, reproducible |
| resim.tolerance | <= 0.10 of the table value | check:resim | kit/char/resim.tcl: one arc per cell off the grid, every corner | our decision: bilinear interpolation error and the characterizer's together |
| sta.read | <= 0 warnings | check:sta | kit/char/sta.tcl: OpenSTA and OpenROAD read every Liberty with the LEF | our decision |
| block.route | <= 0 violations | check:block/route | flow/block_run.tcl: detailed router | a routed block is clean |
| block.drc_magic | <= 0 errors | check:block/drc_magic | flow/block_run.tcl: Magic drc(full) on the merged block | sky130A Magic deck |
| block.drc_klayout | <= 0 violations | check:block/drc_klayout | flow/block_run.tcl: the KLayout deck on the merged block | sky130A_mr.drc |
| block.lvs | = match uniquely netgen | check:block/lvs | flow/block_run.tcl: netgen on the merged block | netgen with sky130A_setup.tcl |
| block.ir_drop | <= 0.05 VDD | check:block/ir_drop | flow/block.tcl sizes the headers, flow/block_run.tcl checks: I x R_on per virtual rail | our decision: 5 % of VDD to the switched cells |
| block.virtual_rails | = one node each, fed by SLEEP-gated headers only text | check:block/virtual_rails | flow/vrail_check.tcl on the Magic extraction of the block | a switched domain per rail pair |

## Targets against sky130_fd_sc_hd (same function, tt_025C_1v80, 0.05 ns slew, 5 fF)

| id | limit | applies | measure | where | source |
|---|---|---|---|---|---|
| char.cpu | <= 30 s CPU per corner | group:physical group:static group:domino group:power group:retention | metric:char_cpu | mk/char.mk: /usr/bin/time of each cell's characterization at each corner of the run, the largest (build/metrics/char_cpu.tsv) | our decision: the next forty cells and the nine-corner grid must fit the CI bar |
| char.cpu_ratio | <= 0.1 x 555d456's method | group:physical group:static group:domino group:power group:retention | metric:char_cpu_ratio | build/metrics/char_cpu.tsv: the run's CPU over its corners against reports/data/char_cpu_555d456.tsv (555d456's method on the same netlists, this machine, 2026-12-17); reports/char_method.md compares both methods side by side | our decision: characterization ten times faster, the same answers |
| hd.area | <= 0.875 x hd | group:static | metric:area_ratio | reports/compare_hd.md (kit/char/compare_hd.tcl) | our decision: 7 tracks against hd's 9 (7/9 = 0.78) with room for denser pins |
| hd.delay | <= 1.10 x hd | group:static | metric:delay_ratio | reports/compare_hd.md: mean of cell_rise and cell_fall | our decision: a shorter cell may be at most 10 % slower |
| hd.fo4 | <= 1.00 x hd | group:static | metric:fo4_ratio | reports/compare_hd.md: mean delay into 4 x the cell's own input capacitance | our decision: as fast as hd per unit of its own load |
| hd.energy | <= 1.00 x hd | group:static | metric:energy_ratio | reports/compare_hd.md: mean internal energy of rise and fall | our decision |
| hd.leakage | <= 0.5 x hd | group:static | metric:leakage_ratio | reports/compare_hd.md: cell_leakage_power | our decision: hvt pull-ups halve the standby leakage |
| rdff.area | <= 1.5 x dfxtp_1 | group:retention | metric:area_ratio | reports/compare_hd.md, flip-flops | our decision: a retention latch costs at most half a flop |
| domino.width.and2 | <= 6 sites | function:and2 | metric:width_sites | reports/domino.md | our decision: a domino AND2 in 6 sites |
| domino.width.or2 | <= 6 sites | function:or2 | metric:width_sites | reports/domino.md | our decision |
| domino.width.and4 | <= 8 sites | function:and4 | metric:width_sites | reports/domino.md | our decision |
| domino.width.or4 | <= 8 sites | function:or4 | metric:width_sites | reports/domino.md | our decision |
| domino.width.or8 | <= 12 sites | function:or8 | metric:width_sites | reports/domino.md | our decision |
| domino.width.mux4 | <= 12 sites | function:mux4 | metric:width_sites | reports/domino.md | our decision |
| domino.eval.or4 | <= 0.20 x hd worst arc | function:or4 | metric:eval_ratio | reports/domino.md: evaluate delay / the hd cell's worst arc, tt 0.05 ns 5 fF | our decision; compare "Comparative Performance of Domino Logic Techniques", SIMULATION AND RESULT |
| domino.eval.mux4 | <= 0.30 x hd worst arc | function:mux4 | metric:eval_ratio | reports/domino.md | our decision |
| domino.eval.or2 | <= 0.45 x hd worst arc | function:or2 | metric:eval_ratio | reports/domino.md | our decision |
| domino.eval.and | <= 0.75 x hd worst arc | function:and2 function:and4 | metric:eval_ratio | reports/domino.md | our decision |

## CI

| id | limit | measure | where | source |
|---|---|---|---|---|
| ci.limit | <= 3600 s | ci:2 | reports/ci_time.md: .ci/run on a fresh clone, 2 cores (taskset -c 0,1) | CI must end within 60 minutes on a 2-core machine |
| ci.bar | <= 2700 s | ci:2 | reports/ci_time.md | our bar: 45 minutes on 2 cores, room for the next cells and corners |

## Cells (zv7t__<name>)

| id | group | function | hd | swing | source |
|---|---|---|---|---|---|
| tap | physical | tap | - | - | TEMPLATE.md: the one tap cell |
| fill_1 | physical | fill | - | - | filler |
| fill_2 | physical | fill | - | - | filler |
| fill_4 | physical | fill | - | - | filler |
| inv_1 | static | inv | inv_1 | 0 .. VDD | basic gate |
| inv_2 | static | inv | inv_2 | 0 .. VDD | basic gate |
| inv_4 | static | inv | inv_4 | 0 .. VDD | basic gate |
| buf_2 | static | buf | buf_2 | 0 .. VDD | basic gate |
| tiehi | static | tiehi | conb_1 | VDD | constant for a synthesized block |
| tielo | static | tielo | conb_1 | 0 | constant for a synthesized block |
| dand2_1 | domino | and2 | and2_1 | 0 .. VDD | dual-Vt domino: "Subthreshold Leakage Current Characteristics of Domino Logic Circuits", 3. The subthreshold leakage current of dual-Vt domino |
| dand2lvk_1 | domino | and2 | and2_1 | 0 .. VDD | dual-Vt domino with a low-Vt keeper (same paper, 3. NOISE IMMUNITY) |
| dand4_1 | domino | and4 | and4_1 | 0 .. VDD | dual-Vt domino |
| dor2_1 | domino | or2 | or2_1 | 0 .. VDD | dual-Vt domino |
| dor4_1 | domino | or4 | or4_1 | 0 .. VDD | dual-Vt domino |
| dor4lvk_1 | domino | or4 | or4_1 | 0 .. VDD | dual-Vt domino with a low-Vt keeper |
| dor4slp_1 | domino | or4 | or4_1 | 0 .. VDD | sleep-switch dual-Vt domino ("Comparative Performance of Domino Logic Techniques", DOMINO LOGIC TECHNIQUES) |
| dor8_1 | domino | or8 | - | 0 .. VDD | dual-Vt domino, wide OR |
| dmux4_1 | domino | mux4 | mux4_1 | 0 .. VDD | dual-Vt domino |
| hdr_1 | power | header | - | 0 .. VDD | header switch of a switched domain |
| hdr_4 | power | header | - | 0 .. VDD | header switch of a switched domain |
| aobuf_2 | power | buf | - | 0 .. VDD | always-on buffer |
| tapkapwr | physical | tap | - | - | switched-row tap: nwell on the true supply |
| rdff_1 | retention | dff_ret | dfxtp_1 | 0 .. VDD | retention flip-flop of a switched domain |
| dor4lsf_1 | domino | or4 | or4_1 | 0 .. VDD-Vtn | low-swing domino with a fully driven keeper (LSDFDK): "Comparative Performance of Domino Logic Techniques", D. Low Swing Domino Logic |
| dor4lsw_1 | domino | or4 | or4_1 | 0 .. VDD-Vtn (keeper gate \|Vtp\| .. VDD) | low-swing domino with a weakly driven keeper (LSDWDK): same paper, D. Low Swing Domino Logic |
| dor4hs_1 | domino | or4 | or4_1 | 0 .. VDD | high-speed leakage-tolerant domino (HSLTD): same paper, C. High Speed Leakage Tolerant Domino |
| dand4lsf_1 | domino | and4 | and4_1 | 0 .. VDD-Vtn | LSDFDK: same paper, D. Low Swing Domino Logic |
| dand4lsw_1 | domino | and4 | and4_1 | 0 .. VDD-Vtn (keeper gate \|Vtp\| .. VDD) | LSDWDK: same paper, D. Low Swing Domino Logic |
| dand4hs_1 | domino | and4 | and4_1 | 0 .. VDD | HSLTD: same paper, C. High Speed Leakage Tolerant Domino |
| nand2_1 | static | nand2 | nand2_1 | 0 .. VDD | synthesis |
| nand2_2 | static | nand2 | nand2_2 | 0 .. VDD | synthesis |
| nand2_4 | static | nand2 | nand2_4 | 0 .. VDD | synthesis |
| nand3_1 | static | nand3 | nand3_1 | 0 .. VDD | synthesis |
| nand3_2 | static | nand3 | nand3_2 | 0 .. VDD | synthesis |
| nand3_4 | static | nand3 | nand3_4 | 0 .. VDD | synthesis |
| nor2_1 | static | nor2 | nor2_1 | 0 .. VDD | synthesis |
| nor2_2 | static | nor2 | nor2_2 | 0 .. VDD | synthesis |
| nor2_4 | static | nor2 | nor2_4 | 0 .. VDD | synthesis |
| nor3_1 | static | nor3 | nor3_1 | 0 .. VDD | synthesis |
| nor3_2 | static | nor3 | nor3_2 | 0 .. VDD | synthesis |
| nor3_4 | static | nor3 | nor3_4 | 0 .. VDD | synthesis |
| aoi21_1 | static | aoi21 | a21oi_1 | 0 .. VDD | synthesis |
| aoi21_2 | static | aoi21 | a21oi_2 | 0 .. VDD | synthesis |
| aoi21_4 | static | aoi21 | a21oi_4 | 0 .. VDD | synthesis |
| aoi22_1 | static | aoi22 | a22oi_1 | 0 .. VDD | synthesis |
| aoi22_2 | static | aoi22 | a22oi_2 | 0 .. VDD | synthesis |
| aoi22_4 | static | aoi22 | a22oi_4 | 0 .. VDD | synthesis |
| oai21_1 | static | oai21 | o21ai_1 | 0 .. VDD | synthesis |
| oai21_2 | static | oai21 | o21ai_2 | 0 .. VDD | synthesis |
| oai21_4 | static | oai21 | o21ai_4 | 0 .. VDD | synthesis |
| oai22_1 | static | oai22 | o22ai_1 | 0 .. VDD | synthesis |
| oai22_2 | static | oai22 | o22ai_2 | 0 .. VDD | synthesis |
| oai22_4 | static | oai22 | o22ai_4 | 0 .. VDD | synthesis |
| xor2_1 | static | xor2 | xor2_1 | 0 .. VDD | synthesis |
| xor2_2 | static | xor2 | xor2_2 | 0 .. VDD | synthesis |
| xor2_4 | static | xor2 | xor2_4 | 0 .. VDD | synthesis |
| xnor2_1 | static | xnor2 | xnor2_1 | 0 .. VDD | synthesis |
| xnor2_2 | static | xnor2 | xnor2_2 | 0 .. VDD | synthesis |
| xnor2_4 | static | xnor2 | xnor2_4 | 0 .. VDD | synthesis |
| mux2_1 | static | mux2 | mux2_1 | 0 .. VDD | synthesis |
| mux2_2 | static | mux2 | mux2_2 | 0 .. VDD | synthesis |
| mux2_4 | static | mux2 | mux2_4 | 0 .. VDD | synthesis |
| and2_1 | static | and2 | and2_1 | 0 .. VDD | synthesis |
| and2_2 | static | and2 | and2_2 | 0 .. VDD | synthesis |
| and2_4 | static | and2 | and2_4 | 0 .. VDD | synthesis |
| or2_1 | static | or2 | or2_1 | 0 .. VDD | synthesis |
| or2_2 | static | or2 | or2_2 | 0 .. VDD | synthesis |
| or2_4 | static | or2 | or2_4 | 0 .. VDD | synthesis |
| dff_1 | flop | dff | dfxtp_1 | 0 .. VDD | synthesis: D flip-flop, positive edge |
| dff_2 | flop | dff | dfxtp_2 | 0 .. VDD | synthesis |
| dff_4 | flop | dff | dfxtp_4 | 0 .. VDD | synthesis |
| dffr_1 | flop | dffr | dfrtp_1 | 0 .. VDD | synthesis: D flip-flop with asynchronous reset |
| dffr_2 | flop | dffr | dfrtp_2 | 0 .. VDD | synthesis |
| dffr_4 | flop | dffr | dfrtp_4 | 0 .. VDD | synthesis |

## Corners (lib/zv7t__<name>.lib) and their interconnect corner (libs.tech/openlane rules.openrcx.sky130A.<rc>.*)

| id | rc | grid | source |
|---|---|---|---|
| tt_025C_1v80 | nom | grid | typical: the kit's reference corner, the targets against hd |
| ss_100C_1v60 | max | - | slow: setup (the kit's ss corner) |
| ff_n40C_1v95 | min | grid | fast: hold |
| tt_n40C_1v80 | nom | grid | domino leakage and hold at -40 C |
| tt_125C_1v80 | nom | grid | domino leakage and hold at 125 C |
| ss_n40C_1v60 | max | grid | grid |
| ss_025C_1v60 | max | grid | grid |
| ss_125C_1v60 | max | grid | grid |
| ff_025C_1v95 | min | grid | grid |
| ff_125C_1v95 | min | grid | grid |

## Views

| id | measure | where | source |
|---|---|---|---|
| lef | check:lef | lef/zv7t.lef, regenerated and compared | TEMPLATE.md, Views per cell |
| liberty | check:lib_equal | lib/zv7t__<corner>.lib, regenerated and compared | TEMPLATE.md, Views per cell |
| verilog | check:extsim | cells/<cell>/zv7t__<cell>.v, run against the extracted cell | TEMPLATE.md, Views per cell |
| gds | check:lvs_gds | build/qa/.../zv7t__<cell>.gds, written at run time and read back | TEMPLATE.md, Views per cell |
| cdl | result:build/views/cdl.txt | lib/zv7t.cdl: the library's CDL netlist, compared with the extraction | a block's LVS deck reads CDL |
| orfs_platform | result:build/views/orfs_platform.txt | an OpenROAD-flow-scripts platform of zv7t, a synthesized block routed with it | a library user's flow |

## Planted faults (each must be caught by its check)

| id | check | where |
|---|---|---|
| template_height | template | tests/faults/faults.tcl |
| li_spacing | drc_magic | tests/faults/faults.tcl |
| contact_removed | lvs | tests/faults/faults.tcl |
| inner_net_cut | lvs | tests/faults/faults.tcl |
| model_wrong | extsim | tests/faults/faults.tcl |
| lef_pin_moved | lef | tests/faults/faults.tcl |
| std_pfet_under_hvtp | lvs_gds | tests/faults/faults.tcl |
| keeper_gate_cut | hold | tests/faults/faults.tcl |
| dmux4_a0_a1_swapped | lvs | tests/faults/faults.tcl |
| kapwr_via_to_rail | supply_rails | tests/faults/faults.tcl |
| rdff_d_save_swapped | retention | tests/faults/faults.tcl |
| nwell_short | wells | tests/faults/faults.tcl |
| tap_island_corner | wells | tests/faults/faults.tcl |
| pin_off_track | pins | tests/faults/faults.tcl |
| pin_under_obs_met1 | pins | tests/faults/faults.tcl |
| pin_no_via_up | pins | tests/faults/faults.tcl |
| lef_obs_missing | lef_pins | tests/faults/faults.tcl |
| obs_track_gap | lef_pins | tests/faults/faults.tcl |
| poly_at_edge | drc_magic | tests/faults/faults.tcl |
| tap_column_removed | latchup | tests/faults/faults.tcl |
| kit_cell_xor | xor_kit | tests/faults/faults.tcl |
| parasitics_coupling_dup | parasitics | tests/faults/faults.tcl: a copy of dand2_1's R+C netlist |
| block_cell_drc | drc_magic | tests/block_fault.tcl |
| block_lvs_netlist | lvs | tests/block_fault.tcl |
| block_vrail_short | virtual_rails | tests/faults/faults.tcl, run by tests/block_fault.tcl |
| block_header_missing | virtual_rails | tests/faults/faults.tcl, run by tests/block_fault.tcl |
| lib_halved_delay | resim | tests/char_fault.tcl |
| lib_halved_delay_domino | resim | tests/char_fault.tcl |
| sleep_bias_tap | sleep_bias | mk/power.mk |
