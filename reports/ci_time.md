# CI wall time

`.ci/run` (make setup + `make -j$(nproc) test`) on a fresh clone of main, 2026-12-16, this machine
otherwise idle. It rebuilds every layout, runs every per-cell check, the row checks, the
characterization at three corners, the block (place, route, merge, DRC, LVS, STA), the kit's tests
and every planted fault.

| cores | wall | result |
|---|---|---|
| 8 | 79 s | 185 passed, 0 failed |
| 2 (`taskset -c 0,1`, nproc = 2) | 392 s | 185 passed, 0 failed |

After the block sign-off faults (two more whole block runs) were added, same day:

| cores | wall | result |
|---|---|---|
| 8 | 100 s | 187 passed, 0 failed |
| 2 (`taskset -c 0,1`, nproc = 2) | 502 s | 187 passed, 0 failed |

Limit: 60 minutes on 2 cores. Each CI run writes its own time to build/ci_time.txt.
