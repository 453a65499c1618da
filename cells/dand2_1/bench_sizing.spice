* zv7t__dand2_1 sizing bench, schematic level (no layout parasitics).
* Run cells/dand2_1/bench_sizing.sh: it fills @PDK_ROOT@ @CORNER@ @TEMP@ @VDD@ and runs each corner.
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@
.temp @TEMP@
.param vdd=@VDD@
.option noinit

* footed domino AND2 core; KG = keeper gate (X normally, forced low in the contention test)
.subckt core VPWR CLK A B X dyn KG wpre=0.42 wn=0.42 wno=0.42
XMP dyn CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wpre} l=0.15
XNA dyn A   n1   0 sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15
XNB n1  B   n2   0 sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15
XNF n2  CLK 0    0 sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15
XNO X   dyn 0    0 sky130_fd_pr__nfet_01v8 w={wno} l=0.15
.ends
.subckt khvt VPWR dyn KG wk=0.42 lk=0.23
XK dyn KG VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wk} l={lk}
.ends
.subckt klvk VPWR dyn KG wk=0.42 lk=0.23
XK dyn KG VPWR VPWR sky130_fd_pr__pfet_01v8 w={wk} l={lk}
.ends
* output pfet candidates
.subckt ostd08 VPWR dyn X
XP X dyn VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
.ends
.subckt ohvt08 VPWR dyn X
XP X dyn VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.80 l=0.15
.ends
.subckt ostd2x05 VPWR dyn X
XP1 X dyn VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.50 l=0.15
XP2 X dyn VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.50 l=0.15
.ends
.subckt ostd10 VPWR dyn X
XP X dyn VPWR VPWR sky130_fd_pr__pfet_01v8 w=1.00 l=0.15
.ends

VDD VPWR 0 {vdd}
* 50 ps 10-90 % slews (62.5 ps 0-100 %).
* CLK: precharge 0-2n; evaluate 2-4n with A=B=1 (CLK->X); precharge 4-6n; evaluate 6-8n, A rises
* at 7n (A->X); precharge 8-10n; evaluate 10-30n with A=B=0 (hold, leakage sampled at 29n).
VCLK CLK 0 PWL(0 0 2n 0 2.0625n {vdd} 4n {vdd} 4.0625n 0 6n 0 6.0625n {vdd} 8n {vdd} 8.0625n 0
+ 10n 0 10.0625n {vdd} 30n {vdd} 30.0625n 0)
VA A 0 PWL(0 {vdd} 5n {vdd} 5.0625n 0 7n 0 7.0625n {vdd} 9n {vdd} 9.0625n 0)
VB B 0 PWL(0 {vdd} 9n {vdd} 9.0625n 0)

* transient instances, each on its own supply ammeter: keeper hvt 0.42/0.23 with several output
* pfets, and the LVK keeper (std 0.42/0.23) with the chosen one (hvt 0.64)
VS1 S1 VPWR 0
XC1 S1 CLK A B X1 d1 X1 core
XK1 S1 d1 X1 khvt
XO1 S1 d1 X1 ostd08
C1 X1 0 5f
VS2 S2 VPWR 0
XC2 S2 CLK A B X2 d2 X2 core
XK2 S2 d2 X2 khvt
XO2 S2 d2 X2 ohvt08
C2 X2 0 5f
VS3 S3 VPWR 0
XC3 S3 CLK A B X3 d3 X3 core
XK3 S3 d3 X3 khvt
XO3 S3 d3 X3 ostd2x05
C3 X3 0 5f
VS4 S4 VPWR 0
XC4 S4 CLK A B X4 d4 X4 core
XK4 S4 d4 X4 khvt
XO4 S4 d4 X4 ostd10
C4 X4 0 5f
VS5 S5 VPWR 0
XC5 S5 CLK A B X5 d5 X5 core
XK5 S5 d5 X5 klvk
XO5 S5 d5 X5 ohvt064
C5 X5 0 5f

* single-finger std output pfets of other widths (leakage falls with W faster than drive)
.subckt ostd05 VPWR dyn X
XP X dyn VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.50 l=0.15
.ends
.subckt ohvt064 VPWR dyn X
XP X dyn VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
.ends
VS6 S6 VPWR 0
XC6 S6 CLK A B X6 d6 X6 core
XK6 S6 d6 X6 khvt
XO6 S6 d6 X6 ostd05
C6 X6 0 5f
VS7 S7 VPWR 0
XC7 S7 CLK A B X7 d7 X7 core
XK7 S7 d7 X7 khvt
XO7 S7 d7 X7 ohvt064
C7 X7 0 5f


* DC tests on constant inputs (VH = VDD)
VH VH 0 {vdd}
* contention: evaluate with A=B=CLK=1 while the keeper gate is held at 0 (keeper fully on, the
* moment the pull-down starts); dyn must settle well below the output inverter's trip point
XQH0 VPWR VH VH VH xqh0 qh0 0 core
XQKH0 VPWR qh0 0 khvt lk=0.15
XQL0 VPWR VH VH VH xql0 ql0 0 core
XQKL0 VPWR ql0 0 klvk lk=0.15
XQH1 VPWR VH VH VH xqh1 qh1 0 core
XQKH1 VPWR qh1 0 khvt lk=0.23
XQL1 VPWR VH VH VH xql1 ql1 0 core
XQKL1 VPWR ql1 0 klvk lk=0.23
XQH2 VPWR VH VH VH xqh2 qh2 0 core
XQKH2 VPWR qh2 0 khvt lk=0.24
XQL2 VPWR VH VH VH xql2 ql2 0 core
XQKL2 VPWR ql2 0 klvk lk=0.24
XQH3 VPWR VH VH VH xqh3 qh3 0 core
XQKH3 VPWR qh3 0 khvt lk=0.35
XQL3 VPWR VH VH VH xql3 ql3 0 core
XQKL3 VPWR ql3 0 klvk lk=0.35
XQH4 VPWR VH VH VH xqh4 qh4 0 core
XQKH4 VPWR qh4 0 khvt lk=0.5
XQL4 VPWR VH VH VH xql4 ql4 0 core
XQKL4 VPWR ql4 0 klvk lk=0.5
XQH5 VPWR VH VH VH xqh5 qh5 0 core
XQKH5 VPWR qh5 0 khvt lk=0.75
XQL5 VPWR VH VH VH xql5 ql5 0 core
XQKL5 VPWR ql5 0 klvk lk=0.75
XQH6 VPWR VH VH VH xqh6 qh6 0 core
XQKH6 VPWR qh6 0 khvt lk=1.0
XQL6 VPWR VH VH VH xql6 ql6 0 core
XQKL6 VPWR ql6 0 klvk lk=1.0
* hold: evaluate with A=B=0, keeper closed through the inverter, dyn started high (.nodeset)
XH1 VPWR VH 0 0 xh1 h1 xh1 core
XHK1 VPWR h1 xh1 khvt lk=0.23
XHO1 VPWR h1 xh1 ohvt064
XH2 VPWR VH 0 0 xh2 h2 xh2 core
XHK2 VPWR h2 xh2 klvk lk=0.23
XHO2 VPWR h2 xh2 ohvt064
* the same without keeper: how far the stack leakage alone pulls dyn
XH3 VPWR VH 0 0 xh3 h3 xh3 core
XHO3 VPWR h3 xh3 ohvt064
.nodeset v(h1)={vdd} v(h2)={vdd} v(h3)={vdd}
* keeper current with dyn 10 % below VDD (gate 0) against the stack leakage at dyn = VDD
VKD1 kd1 0 {0.9*vdd}
XKI1 VPWR kd1 0 khvt lk=0.23
VKD2 kd2 0 {0.9*vdd}
XKI2 VPWR kd2 0 klvk lk=0.23
VLD ld 0 {vdd}
XLI ld 0 0 VH lstack
.subckt lstack D A B CLK
XNA D A   n1 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNB n1 B  n2 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
XNF n2 CLK 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
.ends
* output inverter transfer (trip point), output pfet as laid out
VT vt 0 0
XTN xt vt 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTO VPWR vt xt ohvt064

.control
set noaskquit
tran 2p 32n
echo "RESULT corner @CORNER@ @TEMP@C @VDD@V"
let half = @VDD@/2
echo "instances: 1 out std 0.79 | 2 out hvt 0.80 | 3 out std 2x0.50 | 4 out std 1.00 | 5 LVK keeper, out hvt 0.64 (dand2lvk_1 as laid out)"
echo "           6 out std 0.50 | 7 out hvt 0.64 (dand2_1 as laid out)"
foreach i 1 2 3 4 5 6 7
  meas tran clkx$i trig v(CLK) val=half rise=1 targ v(X$i) val=half rise=1
  meas tran ax$i   trig v(A)   val=half rise=1 targ v(X$i) val=half rise=2
  meas tran prex$i trig v(CLK) val=half fall=1 targ v(X$i) val=half fall=1
  meas tran dynhold$i find v(d$i) at=29n
  meas tran ileak$i find i(VS$i) at=29n
end
op
echo "OP contention dyn, keeper L 0.15 0.23 0.24 0.35 0.5 0.75 1.0"
echo "OP  hvt: $&v(qh0) $&v(qh1) $&v(qh2) $&v(qh3) $&v(qh4) $&v(qh5) $&v(qh6)"
echo "OP  lvk: $&v(ql0) $&v(ql1) $&v(ql2) $&v(ql3) $&v(ql4) $&v(ql5) $&v(ql6)"
echo "OP hold dyn hvt lvk nokeeper: $&v(h1) $&v(h2) $&v(h3)"
echo "OP keeper current at 0.9VDD hvt lvk (L 0.23): $&i(VKD1) $&i(VKD2) ; stack leakage at VDD: $&i(VLD)"
dc VT 0 @VDD@ 1m
let halfv = @VDD@/2
meas dc trip when v(xt)=halfv
echo "OP trip $&trip"
quit
.endc
.end
