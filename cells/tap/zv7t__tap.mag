magic
tech sky130A
magscale 1 2
timestamp 1797388110
<< checkpaint >>
rect -1298 -1040 1390 1774
rect -1260 -1294 1352 -1040
<< nwell >>
rect -38 220 130 514
<< pwell >>
rect 0 0 92 220
<< psubdiff >>
rect 29 84 63 109
rect 29 25 63 50
<< nsubdiff >>
rect 29 426 63 451
rect 29 367 63 392
<< psubdiffcont >>
rect 29 50 63 84
<< nsubdiffcont >>
rect 29 392 63 426
<< locali >>
rect 0 459 29 493
rect 63 459 92 493
rect 29 426 63 459
rect 29 376 63 392
rect 29 84 63 100
rect 29 17 63 50
rect 0 -17 29 17
rect 63 -17 92 17
<< viali >>
rect 29 459 63 493
rect 29 -17 63 17
<< metal1 >>
rect 0 493 92 510
rect 0 459 29 493
rect 63 459 92 493
rect 0 442 92 459
rect 0 17 92 34
rect 0 -17 29 17
rect 63 -17 92 17
rect 0 -34 92 -17
<< labels >>
flabel metal1 0 442 92 510 0 FreeSans 1 0 0 0 VPWR
port 1 nsew power bidirectional
flabel metal1 0 -34 92 34 0 FreeSans 1 0 0 0 VGND
port 2 nsew ground bidirectional
<< properties >>
string FIXED_BBOX 0 0 92 476
string LEFclass CORE
string LEFsite zv7t_site
string LEFsymmetry X Y
string MASKHINTS_HVTP 0 220 92 476
string MASKHINTS_NSDM 0 340 92 476 0 136 92 220
string MASKHINTS_PSDM 0 220 92 340 0 0 92 136
string MASKHINTS_STDCELL 0 0 92 476
<< end >>
