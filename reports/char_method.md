# The characterization method against the earlier one

Runs (2026-12-17, this 8-core machine, one core per job, other work sharing it): **before**, the method of 555d456 as it was, on the netlists of b32dfe5 (every capacitance counted once): `tools/char_cpu.sh` on a checkout of 555d456, 3 jobs, beside the new method's run of 3 jobs (its flip-flop later, 5 jobs); **reference**, the same method with the new transient options (chgtol 1e-15, kit/char/common.tcl), whose Liberty the new one is compared with; **now**, this commit's method: the Liberty files of lib/. Each cell's characterization at each corner is one process timed by `/usr/bin/time` (user + system, ngspice, iverilog and tclsh together). CPU times vary by about 15 % with the machine's load.

## CPU time (s, user + system of each cell's characterization at each corner)

| kind | cells | before: all corners | now: all corners | ratio | before: worst cell-corner | now: worst cell-corner |
|---|---|---|---|---|---|---|
| physical | 5 | 0.4 | 0.4 | 1.050 | 0.0 (fill_1 ss_100C_1v60) | 0.0 (fill_1 tt_025C_1v80) |
| static | 6 | 254.3 | 44.8 | 0.176 | 28.5 (inv_4 tt_025C_1v80) | 3.7 (buf_2 tt_n40C_1v80) |
| power | 3 | 84.9 | 20.5 | 0.242 | 16.9 (aobuf_2 tt_025C_1v80) | 3.6 (aobuf_2 ff_n40C_1v95) |
| domino | 9 | 1922.1 | 635.5 | 0.331 | 129.8 (dmux4_1 ff_n40C_1v95) | 31.3 (dor8_1 tt_n40C_1v80) |
| retention | 1 | 1020.2 | 529.7 | 0.519 | 230.9 (rdff_1 ff_n40C_1v95) | 115.4 (rdff_1 tt_125C_1v80) |
| all | 24 | 3281.9 | 1230.9 | 0.375 | | |

The reference run (the earlier method with the new transient options) took 4866.7 s.

Per cell and corner (before / now):

| cell | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 | tt_n40C_1v80 | tt_125C_1v80 |
|---|---|---|---|---|---|
| aobuf_2 | 16.9 / 3.4 | 10.5 / 3.5 | 15.4 / 3.6 | 14.8 / 3.6 | 15.3 / 3.5 |
| buf_2 | 16.4 / 3.4 | 13.6 / 3.7 | 11.8 / 3.4 | 10.8 / 3.7 | 14.2 / 2.9 |
| dand2_1 | 12.3 / 7.1 | 9.4 / 7.3 | 12.4 / 5.9 | 12.9 / 6.7 | 11.7 / 7.0 |
| dand2lvk_1 | 11.6 / 6.9 | 11.9 / 7.4 | 12.3 / 6.7 | 12.1 / 6.3 | 12.7 / 5.0 |
| dand4_1 | 19.9 / 13.0 | 26.2 / 13.8 | 19.1 / 12.0 | 29.4 / 10.3 | 29.2 / 14.0 |
| dmux4_1 | 125.7 / 29.0 | 123.3 / 27.4 | 129.8 / 28.5 | 112.2 / 29.2 | 122.0 / 28.5 |
| dor2_1 | 12.4 / 5.9 | 10.5 / 7.1 | 12.3 / 5.5 | 11.9 / 6.0 | 10.6 / 6.1 |
| dor4_1 | 23.7 / 12.4 | 26.5 / 12.2 | 23.4 / 11.0 | 23.6 / 10.2 | 22.9 / 9.8 |
| dor4lvk_1 | 23.3 / 12.9 | 26.2 / 12.1 | 26.4 / 12.2 | 19.9 / 10.2 | 19.0 / 12.7 |
| dor4slp_1 | 45.0 / 17.7 | 44.0 / 14.7 | 48.8 / 15.5 | 44.3 / 16.1 | 43.9 / 17.0 |
| dor8_1 | 114.3 / 27.1 | 104.0 / 25.4 | 117.1 / 25.8 | 105.2 / 31.3 | 106.9 / 26.9 |
| fill_1 | 0.0 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 |
| fill_2 | 0.0 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 |
| fill_4 | 0.0 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 |
| hdr_1 | 1.3 / 0.2 | 1.2 / 0.2 | 1.2 / 0.2 | 1.1 / 0.2 | 1.2 / 0.2 |
| hdr_4 | 1.1 / 0.4 | 1.2 / 0.4 | 0.9 / 0.4 | 1.4 / 0.4 | 1.4 / 0.4 |
| inv_1 | 4.1 / 1.1 | 3.6 / 1.0 | 3.8 / 1.0 | 2.7 / 1.1 | 3.6 / 1.1 |
| inv_2 | 7.1 / 1.6 | 6.1 / 1.8 | 8.0 / 1.1 | 5.0 / 1.7 | 8.9 / 1.7 |
| inv_4 | 28.5 / 2.9 | 26.7 / 3.1 | 20.7 / 2.4 | 20.5 / 2.6 | 27.3 / 2.7 |
| rdff_1 | 192.9 / 111.3 | 165.8 / 94.5 | 230.9 / 112.6 | 215.3 / 95.8 | 215.3 / 115.4 |
| tap | 0.0 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 |
| tapkapwr | 0.0 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 |
| tiehi | 1.1 / 0.1 | 1.1 / 0.1 | 1.1 / 0.1 | 1.1 / 0.1 | 1.1 / 0.1 |
| tielo | 1.0 / 0.1 | 1.0 / 0.1 | 1.1 / 0.1 | 1.1 / 0.1 | 1.1 / 0.1 |

## Every Liberty entry of the new method against the reference

An entry agrees when it lies within 1 % of the reference or within its kind's floor: 1 ps, 0.01 fF,
the energy of 0.01 fF at the corner's VDD, 0.01 pW (kit/char/lib_compare.tcl). Each cell's worst entry
of each kind, as its difference over its allowance (1.00 = at the limit).

### tt_025C_1v80

| cell | entries | time | capacitance | energy | leakage | past |
|---|---|---|---|---|---|---|
| zv7t__aobuf_2 | 300 | 0.28 (X A fall_transition [6,3]: 0.09434 -> 0.09462) | 0.00 (A capacitance: 0.002134 -> 0.002134) | 0.09 (X A fall_power [4,3]: -0.006378 -> -0.006372) | 0.17 (leakage_power A: 0.002865 -> 0.002870) | 0 |
| zv7t__buf_2 | 300 | 0.37 (X A fall_transition [6,3]: 0.09399 -> 0.09436) | 0.00 (A capacitance: 0.002130 -> 0.002130) | 0.10 (X A rise_power [1,0]: 0.01004 -> 0.01005) | 0.00 (cell_leakage_power: 0.004130 -> 0.004130) | 0 |
| zv7t__dand2_1 | 601 | 0.23 (X A rise_transition [5,0]: 0.07469 -> 0.07492) | 0.03 (B fall_capacitance: 0.0007074 -> 0.0007077) | 0.12 (X CLK fall_power [0,3]: -0.002014 -> -0.002010) | 0.00 (cell_leakage_power: 0.004278 -> 0.004278) | 0 |
| zv7t__dand2lvk_1 | 601 | 0.21 (X B rise_transition [6,2]: 0.1400 -> 0.1403) | 0.02 (B rise_capacitance: 0.0008029 -> 0.0008027) | 0.10 (X B rise_power [6,4]: 0.1034 -> 0.1035) | 0.00 (cell_leakage_power: 0.005009 -> 0.005009) | 0 |
| zv7t__dand4_1 | 901 | 0.23 (X C rise_transition [6,1]: 0.09961 -> 0.09984) | 0.06 (CLK rise_capacitance: 0.001635 -> 0.001636) | 0.09 (X CLK fall_power [0,3]: 0.002204 -> 0.002207) | 0.00 (cell_leakage_power: 0.003543 -> 0.003543) | 0 |
| zv7t__dmux4_1 | 1501 | 0.36 (X A3 rise_transition [5,0]: 0.06918 -> 0.06954) | 0.07 (CLK capacitance: 0.001506 -> 0.001507) | 0.07 (X CLK fall_power [5,2]: 0.01416 -> 0.01415) | 0.00 (cell_leakage_power: 0.004000 -> 0.004000) | 0 |
| zv7t__dor2_1 | 601 | 0.19 (X CLK rise_transition [5,1]: 0.07245 -> 0.07264) | 0.01 (B rise_capacitance: 0.0008400 -> 0.0008399) | 0.09 (X A rise_power [6,4]: 0.1091 -> 0.1092) | 0.00 (cell_leakage_power: 0.005555 -> 0.005555) | 0 |
| zv7t__dor4_1 | 901 | 0.18 (X D rise_transition [6,2]: 0.1125 -> 0.1127) | 0.02 (B rise_capacitance: 0.0009441 -> 0.0009443) | 0.09 (X D rise_power [1,0]: 0.01151 -> 0.01150) | 0.00 (cell_leakage_power: 0.005564 -> 0.005564) | 0 |
| zv7t__dor4lvk_1 | 901 | 0.17 (X C rise_transition [6,2]: 0.1178 -> 0.1180) | 0.02 (A capacitance: 0.0007500 -> 0.0007502) | 0.07 (X D rise_power [1,0]: 0.01337 -> 0.01336) | 0.00 (cell_leakage_power: 0.005772 -> 0.005772) | 0 |
| zv7t__dor4slp_1 | 1051 | 0.17 (X B rise_transition [6,2]: 0.1146 -> 0.1148) | 0.07 (CLK fall_capacitance: 0.001489 -> 0.001490) | 0.08 (X CLK rise_power [1,0]: 0.01199 -> 0.01198) | 0.00 (cell_leakage_power: 0.005603 -> 0.005603) | 0 |
| zv7t__dor8_1 | 1501 | 0.22 (X CLK fall_transition [5,2]: 0.08101 -> 0.08123) | 0.01 (E capacitance: 0.0007820 -> 0.0007819) | 0.07 (X H rise_power [2,5]: 0.1485 -> 0.1486) | 0.00 (cell_leakage_power: 0.007569 -> 0.007569) | 0 |
| zv7t__fill_1 | 1 | - | - | - | 0.00 (cell_leakage_power: 0.0000 -> 0.0000) | 0 |
| zv7t__fill_2 | 1 | - | - | - | 0.00 (cell_leakage_power: 0.0000 -> 0.0000) | 0 |
| zv7t__fill_4 | 1 | - | - | - | 0.00 (cell_leakage_power: 0.0000 -> 0.0000) | 0 |
| zv7t__hdr_1 | 6 | - | 0.00 (SLEEP capacitance: 0.001939 -> 0.001939) | - | 0.00 (cell_leakage_power: 0.002640 -> 0.002640) | 0 |
| zv7t__hdr_4 | 6 | - | 0.00 (SLEEP capacitance: 0.007542 -> 0.007542) | - | 0.00 (cell_leakage_power: 0.01056 -> 0.01056) | 0 |
| zv7t__inv_1 | 300 | 0.23 (Y A rise_transition [5,1]: 0.1279 -> 0.1282) | 0.00 (A capacitance: 0.001992 -> 0.001992) | 0.08 (Y A rise_power [5,5]: 0.1249 -> 0.1250) | 0.00 (cell_leakage_power: 0.001377 -> 0.001377) | 0 |
| zv7t__inv_2 | 300 | 0.24 (Y A fall_transition [4,3]: 0.09653 -> 0.09677) | 0.00 (A capacitance: 0.003821 -> 0.003821) | 0.13 (Y A fall_power [4,0]: -0.003757 -> -0.003752) | 0.00 (cell_leakage_power: 0.002753 -> 0.002753) | 0 |
| zv7t__inv_4 | 300 | 0.28 (Y A fall_transition [5,3]: 0.1411 -> 0.1415) | 0.00 (A capacitance: 0.007519 -> 0.007519) | 0.14 (Y A fall_power [4,0]: -0.006532 -> -0.006523) | 0.04 (cell_leakage_power: 0.005506 -> 0.005504) | 0 |
| zv7t__rdff_1 | 349 | 0.09 (Q CLK rise_transition [3,5]: 1.127 -> 1.128) | 0.06 (D fall_capacitance: 0.001570 -> 0.001571) | 0.08 (Q CLK fall_power [1,4]: -0.01209 -> -0.01210) | 0.00 (cell_leakage_power: 0.1234 -> 0.1234) | 0 |
| zv7t__tap | 1 | - | - | - | 0.00 (cell_leakage_power: 0.0000 -> 0.0000) | 0 |
| zv7t__tapkapwr | 1 | - | - | - | 0.00 (cell_leakage_power: 0.0000 -> 0.0000) | 0 |
| zv7t__tiehi | 1 | - | - | - | 0.00 (cell_leakage_power: 0.0000 -> 0.0000) | 0 |
| zv7t__tielo | 1 | - | - | - | 0.00 (cell_leakage_power: 0.0000 -> 0.0000) | 0 |

### ss_100C_1v60

| cell | entries | time | capacitance | energy | leakage | past |
|---|---|---|---|---|---|---|
| zv7t__aobuf_2 | 300 | 0.34 (X A fall_transition [6,3]: 0.1187 -> 0.1191) | 0.00 (A capacitance: 0.002088 -> 0.002088) | 0.09 (X A fall_power [6,1]: 0.01083 -> 0.01082) | 0.01 (cell_leakage_power: 0.006931 -> 0.006930) | 0 |
| zv7t__buf_2 | 300 | 0.25 (X A fall_transition [6,3]: 0.1183 -> 0.1186) | 0.00 (A capacitance: 0.002084 -> 0.002084) | 0.09 (X A fall_power [6,0]: 0.01164 -> 0.01163) | 0.00 (cell_leakage_power: 0.006932 -> 0.006932) | 0 |
| zv7t__dand2_1 | 601 | 0.47 (X A rise_transition [3,0]: 0.1068 -> 0.1073) | 0.03 (A rise_capacitance: 0.0008343 -> 0.0008346) | 0.20 (X CLK fall_power [6,6]: -0.2443 -> -0.2448) | 0.00 (cell_leakage_power: 0.007181 -> 0.007181) | 0 |
| zv7t__dand2lvk_1 | 601 | 0.34 (X B rise_transition [2,0]: 0.1168 -> 0.1172) | 0.07 (CLK fall_capacitance: 0.001433 -> 0.001434) | 0.29 (X CLK fall_power [6,6]: -0.2441 -> -0.2448) | 0.00 (cell_leakage_power: 0.01473 -> 0.01473) | 0 |
| zv7t__dand4_1 | 901 | 0.39 (X D rise_transition [6,0]: 0.1291 -> 0.1296) | 0.06 (CLK fall_capacitance: 0.001578 -> 0.001579) | 0.09 (X A rise_power [1,0]: 0.01100 -> 0.01099) | 0.00 (cell_leakage_power: 0.006025 -> 0.006025) | 0 |
| zv7t__dmux4_1 | 1501 | 0.35 (X S0 rise_transition [5,0]: 0.09985 -> 0.1002) | 0.10 (S3 rise_capacitance: 0.001040 -> 0.001041) | 0.09 (X CLK fall_power [2,2]: 0.01148 -> 0.01147) | 0.00 (cell_leakage_power: 0.01164 -> 0.01164) | 0 |
| zv7t__dor2_1 | 601 | 0.30 (X B rise_transition [5,1]: 0.09627 -> 0.09657) | 0.02 (A fall_capacitance: 0.0007383 -> 0.0007385) | 0.08 (X B rise_power [0,0]: 0.01304 -> 0.01303) | 0.00 (cell_leakage_power: 0.01197 -> 0.01197) | 0 |
| zv7t__dor4_1 | 901 | 0.26 (X B rise_transition [6,1]: 0.1141 -> 0.1144) | 0.01 (A capacitance: 0.0007271 -> 0.0007270) | 0.10 (X D rise_power [0,0]: 0.01026 -> 0.01025) | 0.00 (cell_leakage_power: 0.01886 -> 0.01886) | 0 |
| zv7t__dor4lvk_1 | 901 | 0.26 (X D rise_transition [6,1]: 0.1160 -> 0.1163) | 0.03 (C rise_capacitance: 0.0008687 -> 0.0008690) | 0.08 (X CLK fall_power [6,6]: -0.2403 -> -0.2405) | 0.00 (cell_leakage_power: 0.01968 -> 0.01968) | 0 |
| zv7t__dor4slp_1 | 1051 | 0.26 (X C rise_transition [5,0]: 0.08801 -> 0.08827) | 0.02 (B rise_capacitance: 0.0009017 -> 0.0009015) | 0.10 (X A rise_power [0,0]: 0.01035 -> 0.01034) | 0.00 (cell_leakage_power: 0.02003 -> 0.02003) | 0 |
| zv7t__dor8_1 | 1501 | 0.27 (X CLK rise_transition [6,0]: 0.1104 -> 0.1107) | 0.02 (E fall_capacitance: 0.0006815 -> 0.0006817) | 0.08 (X A rise_power [0,5]: 0.1228 -> 0.1229) | 0.00 (cell_leakage_power: 0.03377 -> 0.03377) | 0 |
| zv7t__fill_1 | 1 | - | - | - | 0.00 (cell_leakage_power: 0.0000 -> 0.0000) | 0 |
| zv7t__fill_2 | 1 | - | - | - | 0.00 (cell_leakage_power: 0.0000 -> 0.0000) | 0 |
| zv7t__fill_4 | 1 | - | - | - | 0.00 (cell_leakage_power: 0.0000 -> 0.0000) | 0 |
| zv7t__hdr_1 | 6 | - | 0.00 (SLEEP capacitance: 0.001906 -> 0.001906) | - | 0.00 (cell_leakage_power: 0.001670 -> 0.001670) | 0 |
| zv7t__hdr_4 | 6 | - | 0.00 (SLEEP capacitance: 0.007419 -> 0.007419) | - | 0.00 (cell_leakage_power: 0.006694 -> 0.006694) | 0 |
| zv7t__inv_1 | 300 | 0.31 (Y A fall_transition [4,2]: 0.08853 -> 0.08884) | 0.00 (A capacitance: 0.001946 -> 0.001946) | 0.08 (Y A fall_power [4,1]: -0.002455 -> -0.002453) | 0.00 (cell_leakage_power: 0.003300 -> 0.003300) | 0 |
| zv7t__inv_2 | 300 | 0.32 (Y A fall_transition [5,2]: 0.1264 -> 0.1268) | 0.03 (A fall_capacitance: 0.003730 -> 0.003729) | 0.20 (Y A fall_power [0,0]: -0.002169 -> -0.002174) | 0.00 (cell_leakage_power: 0.003631 -> 0.003631) | 0 |
| zv7t__inv_4 | 300 | 0.43 (Y A fall_transition [4,3]: 0.09809 -> 0.09852) | 0.00 (A capacitance: 0.007336 -> 0.007336) | 0.15 (Y A fall_power [4,0]: -0.005329 -> -0.005321) | 0.04 (leakage_power A: 0.006691 -> 0.006688) | 0 |
| zv7t__rdff_1 | 349 | 0.14 (Q CLK fall_transition [3,0]: 0.09718 -> 0.09732) | 0.02 (CLK capacitance: 0.006032 -> 0.006031) | 0.17 (Q CLK fall_power [6,6]: -0.2308 -> -0.2312) | 0.00 (cell_leakage_power: 0.1560 -> 0.1560) | 0 |
| zv7t__tap | 1 | - | - | - | 0.00 (cell_leakage_power: 0.0000 -> 0.0000) | 0 |
| zv7t__tapkapwr | 1 | - | - | - | 0.00 (cell_leakage_power: 0.0000 -> 0.0000) | 0 |
| zv7t__tiehi | 1 | - | - | - | 0.00 (cell_leakage_power: 0.0000 -> 0.0000) | 0 |
| zv7t__tielo | 1 | - | - | - | 0.00 (cell_leakage_power: 0.0000 -> 0.0000) | 0 |

### ff_n40C_1v95

| cell | entries | time | capacitance | energy | leakage | past |
|---|---|---|---|---|---|---|
| zv7t__aobuf_2 | 300 | 0.18 (X A fall_transition [0,4]: 0.1087 -> 0.1089) | 0.00 (A capacitance: 0.002169 -> 0.002169) | 0.16 (X A fall_power [6,3]: -0.003383 -> -0.003377) | 0.00 (cell_leakage_power: 0.01273 -> 0.01273) | 0 |
| zv7t__buf_2 | 300 | 0.17 (X A fall_transition [5,3]: 0.06306 -> 0.06323) | 0.00 (A capacitance: 0.002165 -> 0.002165) | 0.17 (X A fall_power [6,3]: -0.004089 -> -0.004082) | 0.01 (leakage_power A: 0.008490 -> 0.008489) | 0 |
| zv7t__dand2_1 | 601 | 0.12 (X B rise_transition [5,1]: 0.06922 -> 0.06934) | 0.03 (B fall_capacitance: 0.0007250 -> 0.0007247) | 0.13 (X CLK fall_power [0,3]: -0.002787 -> -0.002782) | 0.00 (cell_leakage_power: 0.01046 -> 0.01046) | 0 |
| zv7t__dand2lvk_1 | 601 | 0.10 (X B rise_transition [5,2]: 0.1016 -> 0.1017) | 0.01 (A capacitance: 0.0008115 -> 0.0008114) | 0.13 (X CLK fall_power [6,3]: 0.001795 -> 0.001800) | 0.00 (cell_leakage_power: 0.01137 -> 0.01137) | 0 |
| zv7t__dand4_1 | 901 | 0.21 (X D rise_transition [6,0]: 0.06700 -> 0.06721) | 0.06 (CLK capacitance: 0.001666 -> 0.001667) | 0.11 (X CLK fall_power [0,3]: 0.002173 -> 0.002177) | 0.00 (cell_leakage_power: 0.009569 -> 0.009569) | 0 |
| zv7t__dmux4_1 | 1501 | 0.15 (X A1 rise_transition [5,1]: 0.06411 -> 0.06426) | 0.09 (S1 rise_capacitance: 0.001105 -> 0.001106) | 0.09 (X A3 rise_power [6,4]: 0.1067 -> 0.1068) | 0.00 (cell_leakage_power: 0.009753 -> 0.009753) | 0 |
| zv7t__dor2_1 | 601 | 0.13 (X CLK fall_transition [6,3]: 0.09863 -> 0.09876) | 0.01 (A rise_capacitance: 0.0008795 -> 0.0008796) | 0.09 (X CLK fall_power [5,2]: 0.01139 -> 0.01140) | 0.00 (cell_leakage_power: 0.01191 -> 0.01191) | 0 |
| zv7t__dor4_1 | 901 | 0.14 (X CLK fall_transition [6,3]: 0.09680 -> 0.09694) | 0.01 (A rise_capacitance: 0.0008228 -> 0.0008227) | 0.08 (X C rise_power [0,0]: 0.01321 -> 0.01320) | 0.00 (cell_leakage_power: 0.009283 -> 0.009283) | 0 |
| zv7t__dor4lvk_1 | 901 | 0.12 (X CLK fall_transition [5,2]: 0.06233 -> 0.06245) | 0.07 (CLK fall_capacitance: 0.001517 -> 0.001518) | 0.07 (X D rise_power [0,0]: 0.01434 -> 0.01433) | 0.00 (cell_leakage_power: 0.009499 -> 0.009499) | 0 |
| zv7t__dor4slp_1 | 1051 | 0.12 (X C rise_transition [6,2]: 0.09129 -> 0.09141) | 0.01 (A rise_capacitance: 0.0009803 -> 0.0009804) | 0.07 (X CLK rise_power [0,0]: 0.01349 -> 0.01348) | 0.00 (cell_leakage_power: 0.009287 -> 0.009287) | 0 |
| zv7t__dor8_1 | 1501 | 0.18 (X CLK fall_transition [6,3]: 0.1134 -> 0.1136) | 0.02 (E rise_capacitance: 0.0008801 -> 0.0008799) | 0.10 (X CLK fall_power [0,3]: 0.01028 -> 0.01029) | 0.00 (cell_leakage_power: 0.009398 -> 0.009398) | 0 |
| zv7t__fill_1 | 1 | - | - | - | 0.00 (cell_leakage_power: 0.0000 -> 0.0000) | 0 |
| zv7t__fill_2 | 1 | - | - | - | 0.00 (cell_leakage_power: 0.0000 -> 0.0000) | 0 |
| zv7t__fill_4 | 1 | - | - | - | 0.00 (cell_leakage_power: 0.0000 -> 0.0000) | 0 |
| zv7t__hdr_1 | 6 | - | 0.00 (SLEEP capacitance: 0.001958 -> 0.001958) | - | 0.00 (cell_leakage_power: 0.008482 -> 0.008482) | 0 |
| zv7t__hdr_4 | 6 | - | 0.00 (SLEEP capacitance: 0.007617 -> 0.007617) | - | 0.00 (cell_leakage_power: 0.03391 -> 0.03391) | 0 |
| zv7t__inv_1 | 300 | 0.19 (Y A rise_transition [4,3]: 0.1567 -> 0.1570) | 0.00 (A capacitance: 0.002026 -> 0.002026) | 0.11 (Y A fall_power [5,1]: -0.002346 -> -0.002342) | 0.00 (leakage_power !A: 0.000005216 -> 0.000005213) | 0 |
| zv7t__inv_2 | 300 | 0.19 (Y A fall_transition [4,5]: 0.3112 -> 0.3118) | 0.00 (A capacitance: 0.003890 -> 0.003890) | 0.23 (Y A fall_power [5,0]: -0.0002647 -> -0.0002560) | 0.00 (cell_leakage_power: 0.008483 -> 0.008483) | 0 |
| zv7t__inv_4 | 300 | 0.23 (Y A fall_transition [4,4]: 0.1327 -> 0.1330) | 0.00 (A capacitance: 0.007657 -> 0.007657) | 0.42 (Y A fall_power [5,1]: -0.002270 -> -0.002254) | 0.03 (leakage_power A: 0.03392 -> 0.03391) | 0 |
| zv7t__rdff_1 | 349 | 0.07 (Q CLK rise_transition [6,0]: 0.06744 -> 0.06751) | 0.02 (CLK capacitance: 0.006229 -> 0.006230) | 0.10 (Q CLK fall_power [1,5]: -0.1025 -> -0.1026) | 0.00 (cell_leakage_power: 0.1630 -> 0.1630) | 0 |
| zv7t__tap | 1 | - | - | - | 0.00 (cell_leakage_power: 0.0000 -> 0.0000) | 0 |
| zv7t__tapkapwr | 1 | - | - | - | 0.00 (cell_leakage_power: 0.0000 -> 0.0000) | 0 |
| zv7t__tiehi | 1 | - | - | - | 0.00 (cell_leakage_power: 0.0000 -> 0.0000) | 0 |
| zv7t__tielo | 1 | - | - | - | 0.00 (cell_leakage_power: 0.0000 -> 0.0000) | 0 |

### tt_n40C_1v80

| cell | entries | time | capacitance | energy | leakage | past |
|---|---|---|---|---|---|---|
| zv7t__aobuf_2 | 300 | 0.30 (X A fall_transition [6,3]: 0.08700 -> 0.08730) | 0.00 (A capacitance: 0.002090 -> 0.002090) | 0.10 (X A rise_power [5,1]: 0.01046 -> 0.01047) | 0.19 (leakage_power A: 0.002632 -> 0.002637) | 0 |
| zv7t__buf_2 | 300 | 0.18 (X A fall_transition [6,2]: 0.06321 -> 0.06339) | 0.00 (A capacitance: 0.002086 -> 0.002086) | 0.08 (X A fall_power [2,1]: 0.01291 -> 0.01292) | 0.00 (cell_leakage_power: 0.003948 -> 0.003948) | 0 |
| zv7t__dand2_1 | 601 | 0.30 (X CLK fall_transition [6,1]: 0.07196 -> 0.07226) | 0.07 (CLK fall_capacitance: 0.001445 -> 0.001444) | 0.09 (X CLK fall_power [0,1]: 0.01149 -> 0.01148) | 0.00 (cell_leakage_power: 0.004147 -> 0.004147) | 0 |
| zv7t__dand2lvk_1 | 601 | 0.27 (X CLK fall_transition [6,1]: 0.07145 -> 0.07172) | 0.07 (CLK fall_capacitance: 0.001450 -> 0.001451) | 0.09 (X CLK fall_power [6,1]: 0.01096 -> 0.01095) | 0.00 (cell_leakage_power: 0.004773 -> 0.004773) | 0 |
| zv7t__dand4_1 | 901 | 0.17 (X CLK fall_transition [6,3]: 0.1163 -> 0.1165) | 0.02 (A fall_capacitance: 0.0007005 -> 0.0007007) | 0.09 (X CLK fall_power [0,3]: 0.001669 -> 0.001672) | 0.00 (cell_leakage_power: 0.003473 -> 0.003473) | 0 |
| zv7t__dmux4_1 | 1501 | 0.18 (X A3 rise_transition [5,0]: 0.06521 -> 0.06539) | 0.07 (CLK rise_capacitance: 0.001476 -> 0.001477) | 0.07 (X CLK fall_power [0,2]: 0.01379 -> 0.01380) | 0.00 (cell_leakage_power: 0.003644 -> 0.003644) | 0 |
| zv7t__dor2_1 | 601 | 0.27 (X CLK rise_transition [6,2]: 0.1116 -> 0.1119) | 0.01 (B rise_capacitance: 0.0008330 -> 0.0008331) | 0.08 (X CLK rise_power [5,0]: 0.02401 -> 0.02399) | 0.00 (cell_leakage_power: 0.004463 -> 0.004463) | 0 |
| zv7t__dor4_1 | 901 | 0.16 (X CLK fall_transition [6,2]: 0.08012 -> 0.08028) | 0.01 (A capacitance: 0.0007433 -> 0.0007432) | 0.09 (X A rise_power [1,0]: 0.01158 -> 0.01159) | 0.00 (cell_leakage_power: 0.003475 -> 0.003475) | 0 |
| zv7t__dor4lvk_1 | 901 | 0.16 (X CLK fall_transition [6,3]: 0.1225 -> 0.1227) | 0.01 (B capacitance: 0.0008748 -> 0.0008747) | 0.07 (X B rise_power [3,0]: 0.01379 -> 0.01380) | 0.00 (cell_leakage_power: 0.003681 -> 0.003681) | 0 |
| zv7t__dor4slp_1 | 1051 | 0.26 (X CLK fall_transition [6,3]: 0.1155 -> 0.1158) | 0.02 (A rise_capacitance: 0.0009534 -> 0.0009536) | 0.07 (X B rise_power [2,1]: 0.01334 -> 0.01335) | 0.00 (cell_leakage_power: 0.003477 -> 0.003477) | 0 |
| zv7t__dor8_1 | 1501 | 0.18 (X CLK fall_transition [1,3]: 0.1104 -> 0.1106) | 0.02 (B fall_capacitance: 0.0007019 -> 0.0007021) | 0.07 (X A rise_power [0,5]: 0.1463 -> 0.1464) | 0.00 (cell_leakage_power: 0.003491 -> 0.003491) | 0 |
| zv7t__fill_1 | 1 | - | - | - | 0.00 (cell_leakage_power: 0.0000 -> 0.0000) | 0 |
| zv7t__fill_2 | 1 | - | - | - | 0.00 (cell_leakage_power: 0.0000 -> 0.0000) | 0 |
| zv7t__fill_4 | 1 | - | - | - | 0.00 (cell_leakage_power: 0.0000 -> 0.0000) | 0 |
| zv7t__hdr_1 | 6 | - | 0.00 (SLEEP capacitance: 0.001864 -> 0.001864) | - | 0.00 (cell_leakage_power: 0.002630 -> 0.002630) | 0 |
| zv7t__hdr_4 | 6 | - | 0.00 (SLEEP capacitance: 0.007244 -> 0.007244) | - | 0.00 (cell_leakage_power: 0.01052 -> 0.01052) | 0 |
| zv7t__inv_1 | 300 | 0.37 (Y A rise_transition [5,0]: 0.1082 -> 0.1086) | 0.05 (A rise_capacitance: 0.001948 -> 0.001947) | 0.09 (Y A rise_power [3,2]: 0.01111 -> 0.01112) | 0.00 (cell_leakage_power: 0.001316 -> 0.001316) | 0 |
| zv7t__inv_2 | 300 | 0.40 (Y A rise_transition [5,0]: 0.09135 -> 0.09175) | 0.00 (A capacitance: 0.003733 -> 0.003733) | 0.09 (Y A rise_power [6,5]: 0.2217 -> 0.2219) | 0.00 (cell_leakage_power: 0.002631 -> 0.002631) | 0 |
| zv7t__inv_4 | 300 | 0.44 (Y A rise_transition [5,1]: 0.09821 -> 0.09865) | 0.00 (A capacitance: 0.007343 -> 0.007343) | 0.08 (Y A fall_power [4,0]: -0.007120 -> -0.007114) | 0.04 (cell_leakage_power: 0.005261 -> 0.005259) | 0 |
| zv7t__rdff_1 | 349 | 0.17 (Q CLK rise_transition [6,2]: 0.1186 -> 0.1188) | 0.06 (D capacitance: 0.001539 -> 0.001538) | 0.08 (Q CLK fall_power [1,4]: -0.01276 -> -0.01277) | 0.00 (cell_leakage_power: 0.09402 -> 0.09402) | 0 |
| zv7t__tap | 1 | - | - | - | 0.00 (cell_leakage_power: 0.0000 -> 0.0000) | 0 |
| zv7t__tapkapwr | 1 | - | - | - | 0.00 (cell_leakage_power: 0.0000 -> 0.0000) | 0 |
| zv7t__tiehi | 1 | - | - | - | 0.00 (cell_leakage_power: 0.0000 -> 0.0000) | 0 |
| zv7t__tielo | 1 | - | - | - | 0.00 (cell_leakage_power: 0.0000 -> 0.0000) | 0 |

### tt_125C_1v80

| cell | entries | time | capacitance | energy | leakage | past |
|---|---|---|---|---|---|---|
| zv7t__aobuf_2 | 300 | 0.18 (X A fall_transition [5,3]: 0.08228 -> 0.08246) | 0.00 (A capacitance: 0.002203 -> 0.002203) | 0.25 (X A fall_power [4,3]: -0.005254 -> -0.005241) | 0.00 (cell_leakage_power: 0.1610 -> 0.1610) | 0 |
| zv7t__buf_2 | 300 | 0.20 (X A fall_transition [6,3]: 0.09947 -> 0.09967) | 0.00 (A capacitance: 0.002199 -> 0.002199) | 0.22 (X A fall_power [4,3]: -0.005862 -> -0.005849) | 0.00 (cell_leakage_power: 0.1610 -> 0.1610) | 0 |
| zv7t__dand2_1 | 601 | 0.39 (X CLK rise_transition [6,3]: 0.2547 -> 0.2557) | 0.07 (CLK fall_capacitance: 0.001515 -> 0.001516) | 0.15 (X CLK fall_power [6,3]: 0.002245 -> 0.002250) | 0.00 (cell_leakage_power: 0.1094 -> 0.1094) | 0 |
| zv7t__dand2lvk_1 | 601 | 0.30 (X A rise_transition [5,1]: 0.1012 -> 0.1015) | 0.01 (A fall_capacitance: 0.0007345 -> 0.0007344) | 0.15 (X CLK fall_power [6,3]: 0.002160 -> 0.002165) | 0.00 (cell_leakage_power: 0.2232 -> 0.2232) | 0 |
| zv7t__dand4_1 | 901 | 0.37 (X B rise_transition [6,1]: 0.1094 -> 0.1098) | 0.01 (A capacitance: 0.0007777 -> 0.0007778) | 0.14 (X CLK fall_power [6,3]: 0.006302 -> 0.006311) | 0.00 (cell_leakage_power: 0.09767 -> 0.09767) | 0 |
| zv7t__dmux4_1 | 1501 | 0.40 (X A3 rise_transition [5,2]: 0.1235 -> 0.1240) | 0.06 (CLK fall_capacitance: 0.001550 -> 0.001551) | 0.07 (X CLK fall_power [0,3]: 0.005397 -> 0.005401) | 0.00 (cell_leakage_power: 0.1830 -> 0.1830) | 0 |
| zv7t__dor2_1 | 601 | 0.18 (X B rise_transition [5,2]: 0.1087 -> 0.1089) | 0.02 (A rise_capacitance: 0.0008687 -> 0.0008685) | 0.30 (X CLK fall_power [6,3]: 0.003317 -> 0.003327) | 0.00 (cell_leakage_power: 0.2303 -> 0.2303) | 0 |
| zv7t__dor4_1 | 901 | 0.19 (X CLK rise_transition [5,1]: 0.07813 -> 0.07832) | 0.02 (B rise_capacitance: 0.0009539 -> 0.0009537) | 0.14 (X CLK fall_power [6,3]: 0.008649 -> 0.008661) | 0.00 (cell_leakage_power: 0.3635 -> 0.3635) | 0 |
| zv7t__dor4lvk_1 | 901 | 0.20 (X CLK rise_transition [5,1]: 0.08316 -> 0.08336) | 0.01 (B fall_capacitance: 0.0008271 -> 0.0008272) | 0.07 (X D rise_power [2,0]: 0.01433 -> 0.01432) | 0.00 (cell_leakage_power: 0.3719 -> 0.3719) | 0 |
| zv7t__dor4slp_1 | 1051 | 0.20 (X C rise_transition [6,0]: 0.07594 -> 0.07614) | 0.01 (C fall_capacitance: 0.0007951 -> 0.0007952) | 0.09 (X SLEEP rise_power [0,0]: 0.01172 -> 0.01171) | 0.00 (cell_leakage_power: 0.3828 -> 0.3828) | 0 |
| zv7t__dor8_1 | 1501 | 0.29 (X D rise_transition [6,0]: 0.08427 -> 0.08456) | 0.07 (CLK capacitance: 0.001462 -> 0.001463) | 0.09 (X CLK fall_power [0,3]: 0.01084 -> 0.01085) | 0.00 (cell_leakage_power: 0.6389 -> 0.6389) | 0 |
| zv7t__fill_1 | 1 | - | - | - | 0.00 (cell_leakage_power: 0.0000 -> 0.0000) | 0 |
| zv7t__fill_2 | 1 | - | - | - | 0.00 (cell_leakage_power: 0.0000 -> 0.0000) | 0 |
| zv7t__fill_4 | 1 | - | - | - | 0.00 (cell_leakage_power: 0.0000 -> 0.0000) | 0 |
| zv7t__hdr_1 | 6 | - | 0.00 (SLEEP capacitance: 0.002067 -> 0.002067) | - | 0.00 (cell_leakage_power: 0.06525 -> 0.06525) | 0 |
| zv7t__hdr_4 | 6 | - | 0.00 (SLEEP capacitance: 0.008065 -> 0.008065) | - | 0.00 (cell_leakage_power: 0.2610 -> 0.2610) | 0 |
| zv7t__inv_1 | 300 | 0.24 (Y A rise_transition [6,0]: 0.1649 -> 0.1653) | 0.00 (A capacitance: 0.002061 -> 0.002061) | 0.15 (Y A fall_power [4,1]: -0.002642 -> -0.002637) | 0.00 (cell_leakage_power: 0.06161 -> 0.06161) | 0 |
| zv7t__inv_2 | 300 | 0.22 (Y A fall_transition [4,4]: 0.1844 -> 0.1848) | 0.00 (A capacitance: 0.003959 -> 0.003959) | 0.25 (Y A fall_power [4,0]: -0.002227 -> -0.002219) | 0.00 (cell_leakage_power: 0.09935 -> 0.09935) | 0 |
| zv7t__inv_4 | 300 | 0.22 (Y A fall_transition [6,0]: 0.1384 -> 0.1387) | 0.00 (A capacitance: 0.007795 -> 0.007795) | 0.53 (Y A fall_power [4,0]: -0.003372 -> -0.003354) | 0.00 (cell_leakage_power: 0.1987 -> 0.1987) | 0 |
| zv7t__rdff_1 | 349 | 0.10 (Q CLK cell_rise [5,5]: 1.044 -> 1.045) | 0.00 (CLK capacitance: 0.006220 -> 0.006220) | 0.10 (Q CLK fall_power [2,4]: -0.01024 -> -0.01025) | 0.00 (cell_leakage_power: 0.6861 -> 0.6861) | 0 |
| zv7t__tap | 1 | - | - | - | 0.00 (cell_leakage_power: 0.0000 -> 0.0000) | 0 |
| zv7t__tapkapwr | 1 | - | - | - | 0.00 (cell_leakage_power: 0.0000 -> 0.0000) | 0 |
| zv7t__tiehi | 1 | - | - | - | 0.00 (cell_leakage_power: 0.0000 -> 0.0000) | 0 |
| zv7t__tielo | 1 | - | - | - | 0.00 (cell_leakage_power: 0.0000 -> 0.0000) | 0 |

**0 of 52135 entries past their allowance.**
