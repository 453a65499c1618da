* zv7t__dand2_1 / dand2lvk_1 on the R+C-extracted netlist (zvqa check writes it under build/).
* Run cells/dand2_1/bench_sizing.sh; it fills @PDK_ROOT@ @NET@ @CELL@ @CORNER@ @TEMP@ @VDD@.
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice @CORNER@
.include @NET@
.temp @TEMP@
.param vdd=@VDD@
.option noinit
VDD VPWR 0 {vdd}
* 50 ps slews. precharge 0-2n; evaluate 2-4n A=B=1 (CLK->X); precharge 4-6n; evaluate 6-8n, B rises
* at 7n (B->X, B is the input next to the foot); precharge 8-10n; evaluate 10-12n, A rises at 11n
* (A->X); precharge 12-14n; evaluate 14n-1.014u with A=B=0: keeper hold (dyn sampled at the end)
VCLK CLK 0 PWL(0 0 2n 0 2.0625n {vdd} 4n {vdd} 4.0625n 0 6n 0 6.0625n {vdd} 8n {vdd} 8.0625n 0
+ 10n 0 10.0625n {vdd} 12n {vdd} 12.0625n 0 14n 0 14.0625n {vdd})
VA A 0 PWL(0 {vdd} 9n {vdd} 9.0625n 0 11n 0 11.0625n {vdd} 13n {vdd} 13.0625n 0)
VB B 0 PWL(0 {vdd} 5n {vdd} 5.0625n 0 7n 0 7.0625n {vdd})
X1 A B CLK X VPWR 0 VPWR 0 @CELL@
C1 X 0 5f
.control
set noaskquit
tran 1p 16n
let half = @VDD@/2
echo "EXT @CELL@ @CORNER@ @TEMP@C @VDD@V"
meas tran clk_x trig v(CLK) val=half rise=1 targ v(X) val=half rise=1
meas tran b_x trig v(B) val=half rise=1 targ v(X) val=half rise=2
meas tran a_x trig v(A) val=half rise=1 targ v(X) val=half rise=3
meas tran clk_xfall trig v(CLK) val=half fall=1 targ v(X) val=half fall=1
meas tran dyn_min_eval min v(x1.dyn) from=2n to=4n
* keeper hold: the same stimulus, 1 us of evaluate with A=B=0 after 14 ns
tran 0.1n 1.014u 0 0.5n
meas tran dyn_hold_end find v(x1.dyn) at=1.0135u
meas tran x_hold_end find v(X) at=1.0135u
quit
.endc
.end
