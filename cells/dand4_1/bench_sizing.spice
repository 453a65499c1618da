* zv7t__dand4_1 sizing bench, schematic level (no layout parasitics).
* Run cells/dand4_1/bench_sizing.sh: it fills @PDK_ROOT@ @CORNER@ @TEMP@ @VDD@ and runs each corner.
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@
.temp @TEMP@
.param vdd=@VDD@
.option noinit

* footed domino AND4 core (stack dyn-A-B-C-D-foot); KG = keeper gate (X, or forced low)
.subckt core VPWR CLK A B C D X dyn KG wn=0.42 lk=0.555 wo=0.76
XMP dyn CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XNA dyn A  n1 0 sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15
XNB n1  B  n2 0 sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15
XNC n2  C  n3 0 sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15
XND n3  D  n4 0 sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15
XNF n4 CLK 0  0 sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15
XNO X  dyn 0  0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPO X  dyn VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w={wo} l=0.15
XK dyn KG VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.42 l={lk}
.ends

VDD VPWR 0 {vdd}
* 50 ps slews. precharge 0-2n; evaluate 2-4n all inputs high (CLK->X); precharge 4-6n; evaluate
* 6-8n, D (next to the foot) rises at 7n; precharge 8-10n; evaluate 10-12n, A (next to dyn) rises
* at 11n; precharge 12-14n; evaluate 14-30n with all inputs low (hold, leakage at 29n)
VCLK CLK 0 PWL(0 0 2n 0 2.0625n {vdd} 4n {vdd} 4.0625n 0 6n 0 6.0625n {vdd} 8n {vdd} 8.0625n 0
+ 10n 0 10.0625n {vdd} 12n {vdd} 12.0625n 0 14n 0 14.0625n {vdd} 30n {vdd} 30.0625n 0)
VA A 0 PWL(0 {vdd} 9n {vdd} 9.0625n 0 11n 0 11.0625n {vdd} 13n {vdd} 13.0625n 0)
VB B 0 PWL(0 {vdd} 13n {vdd} 13.0625n 0)
VC C 0 PWL(0 {vdd} 13n {vdd} 13.0625n 0)
VD D 0 PWL(0 {vdd} 5n {vdd} 5.0625n 0 7n 0 7.0625n {vdd} 13n {vdd} 13.0625n 0)
VS1 S1 VPWR 0
XT S1 CLK A B C D X dn X core
CL X 0 5f

* DC: contention (keeper gate held low, everything on) for keeper lengths; hold; trip point
VH VH 0 {vdd}
XQ0 VPWR VH VH VH VH VH q0x q0 0 core lk=0.15
XQ1 VPWR VH VH VH VH VH q1x q1 0 core lk=0.23
XQ2 VPWR VH VH VH VH VH q2x q2 0 core lk=0.35
XQ3 VPWR VH VH VH VH VH q3x q3 0 core lk=0.8
XQ4 VPWR VH VH VH VH VH q4x q4 0 core lk=0.45
XQ5 VPWR VH VH VH VH VH q5x q5 0 core lk=0.555
XH1 VPWR VH 0 0 0 0 h1x h1 h1x core
.nodeset v(h1)={vdd}
VT vt 0 0
XTN xt vt 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XTP xt vt VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.76 l=0.15

.control
set noaskquit
tran 2p 32n
let half = @VDD@/2
echo "RESULT corner @CORNER@ @TEMP@C @VDD@V"
meas tran clk_x trig v(CLK) val=half rise=1 targ v(X) val=half rise=1
meas tran d_x trig v(D) val=half rise=1 targ v(X) val=half rise=2
meas tran a_x trig v(A) val=half rise=1 targ v(X) val=half rise=3
meas tran pre_x trig v(CLK) val=half fall=1 targ v(X) val=half fall=1
meas tran ileak_hold find i(VS1) at=29n
op
echo "OP contention dyn, keeper L 0.15 0.23 0.35 0.45 0.555 0.8: $&v(q0) $&v(q1) $&v(q2) $&v(q4) $&v(q5) $&v(q3)"
echo "OP hold dyn (all inputs low, CLK high): $&v(h1)"
dc VT 0 @VDD@ 1m
let halfv = @VDD@/2
meas dc trip when v(xt)=halfv
quit
.endc
.end
