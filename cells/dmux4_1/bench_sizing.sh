#!/bin/sh
# zv7t__dmux4_1 sizing bench (schematic level; diffusion areas added: W x 0.28 at contact columns,
# W x 0.21 at the contact-free node inside a series pair).
# usage: sh cells/dmux4_1/bench_sizing.sh [scratch dir]   (default build/bench_dmux4)
#  1. pair order (Si over Ai, or Ai over Si): charge sharing onto dyn, delay
#  2. foot fingers (1 or 2) and output pfet (pfet_01v8 2 x 0.5, pfet_01v8_hvt 1 x 0.72, ...): delay, leakage
#  3. keeper hold at 125 C tt 1.80 V; single path against the keeper at ss 100 C 1.60 V
#  4. reference: sky130_fd_sc_hd__mux4_1 (kit netlist + diffusion areas) on the same bench
set -e
out=${1:-build/bench_dmux4}
mkdir -p "$out"
: "${PDK_ROOT:?PDK_ROOT is not set (the sky130A kit lies under it)}"
# .spiceinit: the PDK's spinit and one ngspice thread (benches may run side by side)
{ cat "$PDK_ROOT/sky130A/libs.tech/ngspice/spinit" && printf '\nset num_threads=1\n'; } > "$out/.spiceinit"
LIB=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
N="sky130_fd_pr__nfet_01v8_lvt"

# cell: $1 order (SA: dyn-S-n-A-foot, AS: dyn-A-n-S-foot), $2 foot fingers, $3 output pfet
# model, $4 its W, $5 fingers, $6 keeper W, $7 keeper L
cell() {
echo ".subckt dmux4 A0 A1 A2 A3 S0 S1 S2 S3 CLK X dyn VPWR VGND n0 n1 n2 n3"
echo "Xpre dyn CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=0.5 l=0.15 ad=0.14 as=0.14 pd=1.56 ps=1.56"
echo "Xkeep dyn X VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=$6 l=$7 m={mk} ad=0.12 as=0.12 pd=1.4 ps=1.4"
for i in 0 1 2 3; do
    if [ "$1" = SA ]; then top=S$i; bot=A$i; else top=A$i; bot=S$i; fi
    echo "Xt$i dyn $top n$i VGND $N w=0.42 l=0.15 ad=0.118 as=0.088 pd=1.40 ps=1.26"
    echo "Xb$i n$i $bot foot VGND $N w=0.42 l=0.15 ad=0.088 as=0.118 pd=1.26 ps=1.40"
done
echo "Xfoot foot CLK VGND VGND $N w=0.42 l=0.15 m=$2 ad=0.118 as=0.118 pd=1.40 ps=1.40"
echo "Xon X dyn VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.118 as=0.118 pd=1.40 ps=1.40"
echo "Xop X dyn VOUTP VPWR sky130_fd_pr__$3 w=$4 l=0.15 m=$5 ad={$4*0.28} as={$4*0.28} pd={2*($4+0.28)} ps={2*($4+0.28)}"
echo "Vop VPWR VOUTP 0"
echo "Cw dyn VGND 1f"
echo ".ends"
}

# delay deck at tt: cycle 1 S0, A0 high before CLK (CLK->X); cycle 2 S0 high, A0 rises in
# evaluate (A0->X); cycle 3 A0 high, S0 rises in evaluate (S0->X); cycle 4 charge sharing:
# internal nodes low, S0 high with A0 low, A1..A3 rise 0.3 ns into evaluate with S1..S3 low.
delay() {
{
echo "* dmux4 $*"
echo ".param mk=1"
echo ".lib $LIB tt"
cell "$@"
cat <<E
.temp 27
Vdd vdd 0 1.8
Vclk clk 0 pwl(0 0 1n 0 1.05n 1.8 3n 1.8 3.05n 0 5n 0 5.05n 1.8 7n 1.8 7.05n 0 9n 0 9.05n 1.8 11n 1.8 11.05n 0
+ 13n 0 13.05n 1.8 15n 1.8 15.05n 0 16n 0)
Va0 a0 0 pwl(0 0 0.5n 0 0.55n 1.8 3.5n 1.8 3.55n 0 5.3n 0 5.35n 1.8 11.5n 1.8 11.55n 0)
Vs0 s0 0 pwl(0 0 0.5n 0 0.55n 1.8 11.5n 1.8 11.55n 0 12n 0 12.05n 1.8 16n 1.8)


Vhi hi 0 pwl(0 0 13.3n 0 13.35n 1.8)
Vz z 0 0
Xd a0 hi hi hi s0 z z z clk x dyn vdd 0 n0 n1 n2 n3 dmux4
Cl x 0 5f
.ic v(xd.n1)=0 v(xd.n2)=0 v(xd.n3)=0
.control
set noaskquit
tran 2p 16n uic
meas tran tclk trig v(clk) val=0.9 rise=1 targ v(x) val=0.9 rise=1
meas tran tax trig v(a0) val=0.9 rise=2 targ v(x) val=0.9 rise=2
meas tran tpre trig v(clk) val=0.9 fall=1 targ v(x) val=0.9 fall=1
meas tran ioff avg i(v.xd.vop) from=4.2n to=4.9n
meas tran dmin min v(dyn) from=13.1n to=15n
meas tran xmax max v(x) from=13.1n to=15n
echo "DLY $*: CLK->X \$&tclk A0->X \$&tax CLK-fall->X-fall \$&tpre out-pfet leak \$&ioff | sharing: dyn min \$&dmin X max \$&xmax"
.endc
.end
E
} > "$out/d.spice"
(cd "$out" && ngspice -b d.spice 2>&1 | grep "^DLY")
}
for cfg in "SA 1 pfet_01v8 0.5 2" "AS 1 pfet_01v8 0.5 2" "SA 2 pfet_01v8 0.5 2" "SA 2 pfet_01v8 0.8 2" \
           "SA 1 pfet_01v8 0.8 1" "SA 1 pfet_01v8 0.65 1" "SA 1 pfet_01v8_hvt 0.65 1" "SA 2 pfet_01v8_hvt 0.72 1" \
           "SA 1 pfet_01v8_hvt 0.5 2"; do
    delay $cfg 0.42 0.35
done
# the final cell: SA, one foot finger, pfet_01v8_hvt 0.76, keeper 0.42/0.30
delay SA 1 pfet_01v8_hvt 0.76 1 0.42 0.30

# 3. keeper (final output pfet): hold at 125 C tt 1.80 V with all eight inputs low, and the
# weakest single path (S0 over A0 over the foot) against the keeper at ss 100 C 1.60 V
for k in "0.42 0.15" "0.42 0.30" "0.42 0.50"; do
set -- $k; wk=$1; lk=$2
{
echo "* hold, keeper $wk/$lk"
echo ".param mk=1 il=0"
echo ".lib $LIB tt"
cell SA 1 pfet_01v8_hvt 0.76 1 $wk $lk
cat <<E
Vdd vdd 0 1.8
Vclk clk 0 1.8
Vz z 0 0
Xd z z z z z z z z clk x dyn vdd 0 n0 n1 n2 n3 dmux4
Il dyn 0 {il}
.temp 125
.nodeset v(dyn)=1.8
.control
set noaskquit
op
echo "HOLD keeper $wk/$lk 125C tt 1.80: v(dyn) \$&v(dyn) v(x) \$&v(x) supply \$&i(vdd)"
set imax = 0
foreach ii 2n 5n 10n 20n 50n 100n 200n 500n 1u 2u 5u 10u 20u 50u
  alterparam il=\$ii
  reset
  op
  if v(x) < 0.18
    set imax = \$ii
  end
end
echo "HOLD keeper $wk/$lk: largest extra dyn leakage held (X < 0.1 VDD): \$imax"
.endc
.end
E
} > "$out/hold.spice"
(cd "$out" && ngspice -b hold.spice 2>&1 | grep "^HOLD")
{
echo "* single path at ss, keeper $wk/$lk"
echo ".param mk=1"
echo ".lib $LIB ss"
cell SA 1 pfet_01v8_hvt 0.76 1 $wk $lk
cat <<E
Vdd vdd 0 1.6
Vclk clk 0 pulse(0 1.6 1n 50p 50p 4n 8n)
Vs0 s0 0 pulse(0 1.6 0.5n 50p 50p 4n 8n)
Va0 a0 0 pulse(0 1.6 1.5n 50p 50p 2n 8n)
Vz z 0 0
Xd a0 z z z s0 z z z clk x dyn vdd 0 n0 n1 n2 n3 dmux4
Cl x 0 5f
.temp 100
.control
set noaskquit
tran 2p 5n
meas tran tax trig v(a0) val=0.8 rise=1 targ v(x) val=0.8 rise=1
echo "EVAL keeper $wk/$lk ss 100C 1.60: A0->X \$&tax"
set mfail = none
foreach m 16 12 8 6 4 3 2
  alterparam mk=\$m
  reset
  tran 2p 5n
  meas tran xe find v(x) at=4.5n
  if xe < 0.8
    set mfail = \$m
  end
end
echo "EVAL keeper $wk/$lk: fewest parallel keeper copies that stop the single path: \$mfail"
.endc
.end
E
} > "$out/eval.spice"
(cd "$out" && ngspice -b eval.spice 2>&1 | grep "^EVAL")
done

# 4. reference: the kit's mux4_1 (binary selects), every input edge, 50 ps slews, 5 fF;
# the kit netlist has no diffusion areas: each device gets W x 0.28 (as the cells above)
HD=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
awk '/^.subckt sky130_fd_sc_hd__mux4_1 /,/^.ends/' "$HD" | awk '
  /^X/ { w=0; line=""
         for (i=1;i<=NF;i++) {
             f=$i
             if (f ~ /^[wl]=.*u$/) { k=substr(f,1,2); v=substr(f,3); sub("u$","",v); v=v/1e6; f=k v
                                     if (k=="w=") w=v }
             line=line (i>1?" ":"") f }
         printf "%s ad=%g as=%g pd=%g ps=%g\n", line, w*0.28, w*0.28, 2*(w+0.28), 2*(w+0.28); next }
  { print }' > "$out/hd_mux4_1.spice"
{
cat <<E
* hd mux4_1 reference, tt 27 C 1.80 V
.lib $LIB tt
.include hd_mux4_1.spice
.temp 27
Vdd vdd 0 1.8
* data A0 1 (rises at 0.5 ns, falls at 2 ns, high again from 2.5 ns), A1 0, A2 0, A3 1;
* selects S1S0: 00 -> 01 (3 ns, X falls) -> 11 (4 ns, rises) -> 10 (5 ns, falls) -> 00 (6 ns, rises)
Va0 a0 0 pwl(0 0 0.5n 0 0.55n 1.8 2n 1.8 2.05n 0 2.5n 0 2.55n 1.8)
Va1 a1 0 0
Va2 a2 0 0
Va3 a3 0 1.8
Vs0 s0 0 pwl(0 0 3n 0 3.05n 1.8 5n 1.8 5.05n 0)
Vs1 s1 0 pwl(0 0 4n 0 4.05n 1.8 6n 1.8 6.05n 0)
Xh a0 a1 a2 a3 s0 s1 0 0 vdd vdd x sky130_fd_sc_hd__mux4_1
Cl x 0 5f
.control
set noaskquit
tran 2p 7n
meas tran a0r trig v(a0) val=0.9 rise=1 targ v(x) val=0.9 rise=1
meas tran a0f trig v(a0) val=0.9 fall=1 targ v(x) val=0.9 fall=1
meas tran s0r trig v(s0) val=0.9 rise=1 targ v(x) val=0.9 cross=1 td=3n
meas tran s1r trig v(s1) val=0.9 rise=1 targ v(x) val=0.9 cross=1 td=4n
meas tran s0f trig v(s0) val=0.9 fall=1 targ v(x) val=0.9 cross=1 td=5n
meas tran s1f trig v(s1) val=0.9 fall=1 targ v(x) val=0.9 cross=1 td=6n
echo "HD mux4_1 tt 5fF: A0->X rise \$&a0r fall \$&a0f | S0 rise->X fall \$&s0r | S1 rise->X rise \$&s1r | S0 fall->X fall \$&s0f | S1 fall->X rise \$&s1f"
.endc
.end
E
} > "$out/hd.spice"
(cd "$out" && ngspice -b hd.spice 2>&1 | grep "^HD")
