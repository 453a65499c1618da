magic
tech sky130A
magscale 1 2
timestamp 1797388110
<< checkpaint >>
rect -1298 -1040 1574 1774
rect -1260 -1294 1536 -1040
<< nwell >>
rect -38 220 314 514
<< pwell >>
rect 0 0 276 220
<< nmos >>
rect 123 47 153 149
<< pmoshvt >>
rect 123 269 153 429
<< ndiff >>
rect 70 115 123 149
rect 70 81 78 115
rect 112 81 123 115
rect 70 47 123 81
rect 153 115 206 149
rect 153 81 164 115
rect 198 81 206 115
rect 153 47 206 81
<< pdiff >>
rect 70 395 123 429
rect 70 361 78 395
rect 112 361 123 395
rect 70 327 123 361
rect 70 293 78 327
rect 112 293 123 327
rect 70 269 123 293
rect 153 395 206 429
rect 153 361 164 395
rect 198 361 206 395
rect 153 327 206 361
rect 153 293 164 327
rect 198 293 206 327
rect 153 269 206 293
<< ndiffc >>
