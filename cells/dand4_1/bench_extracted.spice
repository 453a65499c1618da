* zv7t__dand4_1 on the R+C-extracted netlist (zvqa check writes it under build/).
* Run cells/dand4_1/bench_sizing.sh; it fills @PDK_ROOT@ @NET@ @CORNER@ @TEMP@ @VDD@.
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@
.include @NET@
.temp @TEMP@
.param vdd=@VDD@
.option noinit
VDD VPWR 0 {vdd}
* the stimulus of bench_sizing.spice; then 1 us of evaluate with all inputs low (keeper hold)
VCLK CLK 0 PWL(0 0 2n 0 2.0625n {vdd} 4n {vdd} 4.0625n 0 6n 0 6.0625n {vdd} 8n {vdd} 8.0625n 0
+ 10n 0 10.0625n {vdd} 12n {vdd} 12.0625n 0 14n 0 14.0625n {vdd})
VA A 0 PWL(0 {vdd} 9n {vdd} 9.0625n 0 11n 0 11.0625n {vdd} 13n {vdd} 13.0625n 0)
VB B 0 PWL(0 {vdd} 13n {vdd} 13.0625n 0)
VC C 0 PWL(0 {vdd} 13n {vdd} 13.0625n 0)
VD D 0 PWL(0 {vdd} 5n {vdd} 5.0625n 0 7n 0 7.0625n {vdd} 13n {vdd} 13.0625n 0)
X1 A B C D CLK X VPWR 0 VPWR 0 zv7t__dand4_1
C1 X 0 5f
.control
set noaskquit
tran 1p 16n
let half = @VDD@/2
echo "EXT zv7t__dand4_1 @CORNER@ @TEMP@C @VDD@V"
meas tran clk_x trig v(CLK) val=half rise=1 targ v(X) val=half rise=1
meas tran d_x trig v(D) val=half rise=1 targ v(X) val=half rise=2
meas tran a_x trig v(A) val=half rise=1 targ v(X) val=half rise=3
meas tran clk_xfall trig v(CLK) val=half fall=1 targ v(X) val=half fall=1
tran 0.1n 1.014u 0 0.5n
meas tran dyn_hold_end find v(x1.dyn) at=1.0135u
meas tran x_hold_end find v(X) at=1.0135u
quit
.endc
.end
