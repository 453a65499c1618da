# CI wall time

`.ci/run` (make setup + `make -j$(nproc) test`) on a fresh clone of main, this machine (8 cores;
the 2-core runs under `taskset -c 0,1`, where nproc = 2). It rebuilds every layout, runs every
per-cell check (domino leakage, noise margin, hold included), the row checks, the
characterization at five corners, the block (place, route, merge, DRC, LVS, STA), the kit's tests
and every planted fault. The specification's limit: 60 minutes on 2 cores; our bar 45. Each CI run writes its own time
to build/ci_time.txt.

| date | commit | cells | cores | wall | result |
|---|---|---|---|---|---|
| 2026-12-16 | first 10 cells | 10 | 8 | 79 s | 185 passed, 0 failed |
| 2026-12-16 | first 10 cells | 10 | 2 | 392 s | 185 passed, 0 failed |
| 2026-12-16 | first 10 cells + block faults | 10 | 8 | 100 s | 187 passed, 0 failed |
| 2026-12-16 | first 10 cells + block faults | 10 | 2 | 502 s | 187 passed, 0 failed |
| 2026-12-16 | domino cells, 333-instance block | 19 | 6 | 3182 s | 501 passed, 12 failed (CI timed out) |
| 2026-12-16 | 6fbe73d (block 121 instances, leakage bench, canonical netlists) | 19 | 2 | 2486 s | 526 passed, 0 failed |
| 2026-12-16 | e0b3ebd (power cells; 1.8 V fet model library) | 23 | 2 | 1028 s | 614 passed, 0 failed |
| 2026-12-16 | e0b3ebd + refactors | 23 | 8 | 285 s | 614 passed, 0 failed |
| 2026-12-17 | 9d0e1fd (retention flop; first flop characterization) | 24 | 2 | 1650 s | 636 passed, 5 failed (lib_equal: extraction varied) |
| 2026-12-17 | 449ec75 (retention flop) | 24 | 2 | 2043 s | 641 passed, 0 failed |
| 2026-12-17 | a7748dd (switched block, 144 cells) | 24 | 2 | 2297 s | 645 passed, 0 failed |
| 2026-12-17 | b124ad7 (libread refactor, reports) | 24 | 8 | 716 s | 645 passed, 0 failed |
| 2026-12-17 | a21700e (tidy-up) | 24 | 8 | 808 s | 645 passed, 0 failed |
| 2026-12-17 | fd563de (specification, unmet list, NA lines) | 24 | 8 | 615 s | 654 passed, 0 failed |
| 2026-12-17 | dbcb4d1 (specification, unmet list, apt set-up, empty HOME) | 24 | 2 | 2109 s | 663 passed, 0 failed |
| 2026-12-17 | 65e65d6 (tidy-up) | 24 | 8 | 553 s | 663 passed, 0 failed |
| 2026-12-17 | d9819b6 (capacitance counted once; characterization by edge runs) | 24 | 2 | 1299 s | 705 passed, 0 failed |
| 2026-12-17 | 920281e (the same, two procedures shared) | 24 | 8 | 407 s | 705 passed, 0 failed |

Where the time went, and what changed it:
- The 333-instance block: the detailed router needed about 40 minutes on six threads (the domino
  cells' input pins sit 0.34 apart in one row); the block now has 121 instances, 87 s of OpenROAD
  on two cores.
- ngspice read the PDK's combined model library in 3.3 s for each of about 300 processes; the kit
  now reads a copy with only the 1.8 V fets (build/models, kit/zvqa.tcl `spice_models`) in 0.1 s,
  with the same numbers (the Liberty files are byte-equal). 2486 s -> about 900 s; the four power
  cells then added about 2 minutes.
- The retention flop: its characterization first took 13+ minutes a corner (a
  38-instance transient per bisection round: every instance's edges set the time step of all);
  one instance and one transient per search, waves altered in between, made it 1.5 minutes a
  corner, same constraints. With the flop, CI took 1650 s and 2043 s on 2 cores, both while
  other jobs (OpenROAD trials) ran on the other six cores; the 2043 s run is the green one.
- The switched block: 144 cells, 11 virtual rails, signals on met1..met4; OpenROAD
  about 80 s on 2 cores. It runs last (it needs every cell's check and the Liberty), so it adds
  its whole time to the wall: 2297 s on 2 cores, 6.7 minutes under our 45-minute bar. The next
  large addition to CI needs time found elsewhere first (the per-cell checks and the five
  characterization corners are most of the 38 minutes).
- The specification and its unmet list (spec/zv7t.spec, kit/unmet.tcl) add seconds: the list reads
  result files and two metric files. .ci/run now runs apt-get update and install first and uses
  a fresh HOME; on 2 cores the whole run took 2109 s (35.2 minutes; the block's OpenROAD run
  varies from run to run), under the 45-minute bar (spec ci.bar) and the 60-minute limit
  (spec ci.limit), both read back from this table by `make unmet`.
- The R+C netlists now count each capacitance once (zvqa parasitics) and the characterizer runs
  every grid point's edge as a transient of its own on one instance of the cell, stopped once it
  has settled (kit/char/README.md). On 2 cores (d9819b6, a fresh clone, `taskset -c 0,1 .ci/run`)
  the whole run took 1299 s (21.7 minutes) against 2109 s before: `make test` used 2471 s of CPU,
  1336 s of it the characterization of 24 cells at 5 corners (54 %; build/ci_time.txt).
  reports/char_method.md compares the characterization's CPU time with 555d456's method on the
  same netlists (3282 s -> 1231 s on the 8-core machine).
