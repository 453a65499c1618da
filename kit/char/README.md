# kit/char: the zv7t characterizer

Our own Tcl, driving ngspice-45 on the **Magic R+C-extracted netlist** of each cell
(`build/qa/repo/cells/<c>/qa/zv7t__<c>.rc.spice`, written by `zvqa check`, its capacitance checked
by `zvqa parasitics`), never the schematic. Make rules: `mk/char.mk`. Output: `lib/zv7t__<corner>.lib`
for the corners of mk/char.mk's CHAR_CORNERS (the specification's; `make char-grid` the rest).

| file | what |
|---|---|
| `common.tcl` | corners, NLDM grid, cell facts, number format, the bench and the runs of one edge (`bench`, `edge_lines`), the re-simulation's instance, a Liberty parser, bilinear interpolation, delays for the reports |
| `char.tcl CELL CORNER OUT` | one cell at one corner: one ngspice process (three for a flip-flop), writes the cell's Liberty group |
| `liberty.tcl CORNER OUT FRAG...` | header + cell groups -> one Liberty (written to .tmp, renamed) |
| `lib_compare.tcl REF NEW [CELL...]` | every entry of two Liberty files (1 % or each kind's floor) |
| `cpu_metrics.tcl` | build/metrics/char_cpu.tsv from the targets' CPU times |
| `resim.tcl CORNER LIB CELL...` | re-simulation check against a Liberty |
| `sta.tcl`, `sta_run.tcl` | OpenROAD / OpenSTA read every Liberty (with the tech LEF and lef/zv7t.lef) and time `tests/cases/sta/zv7t_chain.v` |
| `compare_hd.tcl` | `reports/compare_hd.md` and `reports/compare_hd_delay.png` against sky130_fd_sc_hd |

## Where the facts come from (nothing retyped)
- Cell list: `CELLS` of the Makefile. Area: width x height of the `.mag` FIXED_BBOX (kit/mag.tcl).
- Pins and directions: the `*.PININFO` line of the xschem netlist; supply pins present (the tap
  has VPWR/VGND only) decide the pg_pins. Subckt port order: the `.subckt` line of the rc netlist.
- Function, unateness and the sensitizing state of side inputs: the Verilog model, run in
  iverilog (`model_truth` of kit/zvqa.tcl).
- Corners (`char::CORNERS` in common.tcl): the specification's corner rows, each name read as
  process, temperature and VDD (tt_025C_1v80: tt 25 C 1.80 V), named as the kit's files. template/zv7t.tcl's CORNERS are the extsim corners (tt 27 C) and stay as they are.

## Method
- **Grid** 7 x 7: input slews 0.01 .. 1.5 ns and loads 0.0005 .. 0.2 x drive pF (drive = the `_N`
  of the name), both geometric series, rounded to 4 significant digits *before* simulation so the
  index printed is the point simulated.
- **One ngspice process per cell and corner** (models loaded once) on one instance of the cell
  (`char::bench`): every input on a PWL source of its own, the supplies on one source `vd`, the
  load a capacitor whose value is altered between runs. `op` per input state gives the leakage;
  then every grid point of every arc, each edge, is a transient of its own (`char::edge_lines`):
  the input ramps from the operating point of the state before the edge, and the run **stops**
  (ngspice `stop when`) once the output and the input are within 1e-4 VDD of their rails (STOP),
  then goes on 2 ns (TAIL) and, if the supply moved more than 2e-18 C and more than 5e-4 of the
  edge's charge in them (a node charged through a source follower: a domino cell's stack nodes
  at precharge), on to the end of the window (TWIN 25 ns, 20 ns for clocked cells), as every edge
  of the earlier method ran. A side input held high counts as tied to the supply: its source's
  current is added to the supply's (as the earlier method, whose side inputs sat on the supply).
  `set num_threads=1`: parallelism comes from make, one target per cell and corner.
- **Model bins**: the deck's model library keeps, of each fet's 226 binned models, those whose
  L and W range holds a device of the cell (kit/zvqa.tcl `spice_model_bins`, edges included):
  ngspice prepares every model of the deck at the start of each analysis (9 ms of every op or
  transient of a small cell with all of them), and picks the same bin from the kept ones.
- **Clocked cells**: a data arc's run starts precharged (clock low), the clock rises at 0.05 ns
  and the input at T0 = 0.2 ns, as the earlier method ran it (the clock's feedthrough settles
  inside the measured window at ss); a clock arc's edges start at the transient's start. A data
  input's fall is run at CAP_POINT (its fall capacitance), for the whole window, from the
  evaluated state, and the output must still be high at its end (the keeper's hold over 10 us is
  zvqa's `hold` check).
- **Input**: linear ramp, 20-80 % time = slew (`slew_derate_from_library 1`).
  **Delay** 50 % in to 50 % out; **transition** 20-80 % of the output.
- **Settling**: each output must be within 1 % of its rail at the end of its run, else the
  characterization stops with an error naming the grid point (the window is long enough for ss
  with the largest load and slowest slew).
- **Accuracy of the transient**: `reltol=1e-5 trtol=1 chgtol=1e-15`, maximum step 100 ps (the
  tolerances keep the step small on the edges; the maximum only bounds it in the settling tails).
  chgtol: ngspice's default, 1e-14 C, is ten times the charge of the smallest load at 1.8 V; with it
  a transient of one instance took steps so long that inv_4's falling energy at the slowest slew
  and smallest load was 5 % off a 2 ps-step run. With 1e-15, every entry of inv_1 (tt) lies within
  0.43 of the comparison's allowance (1 % or 1 ps) of a run with a 2 ps maximum step and chgtol 1e-16.
- **Internal energy** (pJ, `rise_power`/`fall_power`): energy drawn from VPWR+VPB over the edge's
  run, less the leakage of the state after the edge over the run, less 1/2 C V^2 of the load
  (the switching energy a power tool adds per transition, as the kit's tables do). A falling output
  therefore shows about -1/2 C V^2 plus short-circuit energy: negative, as in the kit.
- **Pin capacitance**: the charge the input source delivers over the rising (falling) edge's
  run, divided by VDD, at grid point (slew 0.1225 ns, load 0.01 pF x drive): rise_capacitance,
  fall_capacitance; capacitance is their mean. Because the run covers the whole edge, this is
  the total charge of the input (Miller included), so rise and fall come out almost equal.
- **Leakage** (nW): `op` with `gmin=1e-15 abstol=1e-16` (the defaults, 1e-12 S across every
  junction and 1 pA, are as large as an off transistor's current: with them inv_1 at A=0 showed 29 times
  its leakage). One `leakage_power` with `when` per input state; `cell_leakage_power` is their
  mean. Currents below 1 fA (ten times abstol) are written as 0: the tie cells have no DC path and
  land there. Magic's extraction has no nwell-substrate diode, so the well's junction leakage is
  not in any cell's number.
- **Tie cells**: `function "1"` / `"0"`, no timing; the op also checks the output level.
- **Tap and fill**: physical-only cells **present** in the Liberty with area, `cell_leakage_power 0`
  and their pg_pins, no signal pins. OpenSTA and OpenROAD read them without a message, and a
  netlist that instantiates taps or fills (as OpenROAD's write_verilog does after tapcell) links;
  tests/cases/sta/zv7t_chain.v instantiates all four to prove it.
- **Supplies** by what each port is (a template rail, a well, its port use): every supply at VDD
  on the instance's one source, every ground at 0. A cell with the true supply KAPWR is
  `always_on : "true"`, KAPWR its backup_power pg_pin and its pins' related_power_pin.
- **Clocked (domino) cells**: leakage per dynamic-node state from the domino leakage bench
  (kit/domino.tcl `leak_measure`, a deck of its own, the states tied to their levels through
  1 GOhm and the tie current bounded), at LEAK_OPTIONS as every other cell.
- **Power switches** (a header: its model drives a supply port): `switch_cell_type : coarse_grain`;
  from the model, with every other supply at its level, the input states in which the switched
  supply follows (`switch_function`) and the supply it follows (`pg_function`, the one whose
  removal takes it along). Leakage per input state (switched off: the switched supply held at
  0 V, a collapsed rail; on: left to the switch); each input's capacitance as above, marked
  `switch_pin`. No timing arcs (resim has no arc to check on them).
- **Flip-flops** (kind flop, `characterize_flop`; rdff_1): CLK->Q rising_edge tables (7 x 7,
  both output edges: delay, transition, energy over a 20 ns window from the clock edge), setup
  and hold 3 x 3 (clock slew x data slew at slews 0, 3, 6; data rising and falling), minimum
  pulse widths, leakage per (D, Q) state and the retention pins' capacitance (one batch deck,
  `ff_leakage`). Every measured edge follows an initializing clock pulse: floating stack nodes
  keep what the pulse left on them (0.85 V where the op has 0.01 V, 2.5 % of a setup trial's
  delay), so no op can stand in for it. Three ngspice processes: the leakage deck and two
  more in pipe mode, driven from Tcl (`ff_open`, `ff_cmd`), one trial at a time:
  - *Checkpoints*: each history (12 on rdff_1: CLK->Q per output edge; setup per data edge;
    hold per data edge and data slew; each pulse width) runs once, from the op, in the plain
    process, to its checkpoint, the first edge its trials differ in. Each trial then restarts
    there in the trial process, whose `.ic` holds every node of the cell at the checkpoint's
    voltage during the trial's op (`.param`s set by `alterparam` and `reset`: 0.16 s, where
    loading the models again takes 1.2 s). A constraint trial runs about 190 time points instead
    of 370, a CLK->Q point 300 instead of 650. `destroy all` after each transient: the plots
    left in memory made `reset` 20 times and the trials 1.4 times slower.
  - *Searches* in place of ten rounds of bisection: the answer is still a point of the
    bisection's grid (range / 2^9, 3.9 ps) whose trial passes while the one below fails, both
    simulated; with a monotone pass/fail that is the bisection's answer. The first trial goes
    where the finished entries put it (setup: the table's row and column differences, else a
    neighbour within 0.5 ns of slew; hold: the setup of the same data edge less the setup+hold
    windows found so far), then steps away from it; once trials lie 1 % or more above the
    reference delay, ln(delay/ref - 1) taken as linear in the time places the next ones;
    bisection otherwise. 223-232 constraint trials per corner instead of 380.
  - *Ties*: a restart moves delays by up to 1e-4 (a continued run still carries microvolt offsets
    on the extracted RC network's fast nodes 2.5 ns after the pulse; the restart's op has none),
    which moved one answer (ss, setup rise, 0.1225/1.5 ns: a 0.05 ps push-out margin) by a grid
    point. An answer whose push-out crossing lies within 0.05 grid points of its pair (or within
    0.3 % of the bound when the failing neighbour did not switch), and every pulse width (a
    metastable bound), is judged again by whole trials from the op in the plain process, as the
    bisection ran them, and walked from there: 7-20 whole trials per corner.
  - The 20 ns window and the maximum step (DYN_TMAX, 0.1 ns) stay: a falling Q still draws about
    10 nA 15 ns after the edge, and a window ended at the output's settling moved the smallest
    fall energies by 2 %; a 1 ns maximum step saved 3-8 s a corner with every number within
    0.65 % (12 ps), but bounds the tails less tightly than the method's accuracy settings say.
  - Against the bisection (each corner's cell group compared number by number, on the netlists
    of 555d456 and ngspice's default chgtol): setup, hold, pulse widths, leakage and areas identical at all five corners;
    delays and transitions within 0.65 % (3 ps at most), energies within 0.17 %, pin capacitances
    within 0.003 fF. Both methods are deterministic (each run twice: byte-identical).
  - CPU (user+sys, `/usr/bin/time -f '%U %S' tclsh kit/char/char.tcl rdff_1 CORNER OUT`, three
    corners at a time on this shared 8-core machine, 2026-12-17): tt_025C_1v80 69 s,
    ss_100C_1v60 83 s, ff_n40C_1v95 82 s, tt_n40C_1v80 86 s, tt_125C_1v80 85 s; the bisection
    175, 162, 197, 187, 190 s the same way (190-225 s under heavier load). Of a corner about 23 s
    go to the 98 CLK->Q transients (their 20 ns tails at 0.1 ns steps), 45 s to the constraint
    trials (about 0.18 s each at reltol 1e-5; a reference and two trials per search with perfect
    first guesses would still take 20 s), 11 s to the leakage deck, the checkpoints, the two
    model loads and the `reset`s: 30 s a corner is out of reach without a looser step or
    tolerance.
- **Limits**: one-output, unate cells only (multi-output or non-unate cells stop with an error that
  says so); for a multi-input cell the first sensitizing state of the side inputs is used and the
  arc has no `when`.

## Checks (mk/char.mk; one line each, `PASS|FAIL <name> <check> <detail>`)
- `lib_equal` (per corner): `lib/zv7t__<corner>.lib` must be **byte-equal** (`cmp`) to the one
  regenerated in build/lib. Every number is printed by one routine (`char::num`) with 4 significant
  digits, fixed point, no exponent; cells in the Makefile's order, attributes in a fixed order.
  Two characterizations from scratch on this machine gave byte-identical files. `make update-lib`
  copies the regenerated files into lib/.
- `resim` (per corner, per cell with timing): the first arc simulated afresh at slew 0.186 ns
  (between grid points 4 and 5) and the load between grid points 3 and 4 (geometric middles);
  cell_rise, cell_fall, rise_transition and fall_transition must each lie within 10 % of the
  committed Liberty's bilinear interpolation. The error left is NLDM's own interpolation error.
- `sta`: OpenROAD with the PDK's `sky130_fd_sc_hd__nom.tlef` and `lef/zv7t.lef` reads each
  committed Liberty, links the chain netlist and reports max/min paths; plain `sta` reads all three
  Liberty files. Any "Warning" or "Error" in the output fails.
- `make test` adds the planted fault `lib_halved_delay` (a copy of the tt Liberty in
  build/faults with inv_1's cell_rise halved must FAIL resim naming cell_rise, inv_2 still PASS)
  and `tests/char_errors.tcl` (unknown cell, unknown corner, missing or wrong rc netlist, missing
  cell group: clear errors, nothing half-written).

## CPU time
Every characterization target of mk/char.mk runs under `/usr/bin/time`; build/metrics/char_cpu.tsv
holds each cell's largest CPU time over the run's corners and its sum against 555d456's method
(reports/data/char_cpu_555d456.tsv), which `make unmet` compares with the specification's
`char.cpu` and `char.cpu_ratio`. reports/char_method.md: both methods side by side on the same
netlists, per cell and corner, and every Liberty entry of the two.
