#!/bin/sh
# zv7t__dor8_1 sizing bench (schematic level; diffusion areas for a 0.43 um contact pitch added).
# usage: sh cells/dor8_1/bench_sizing.sh [scratch dir]   (default build/bench_dor8)
# Writes one ngspice deck per question into the scratch dir and prints the numbers of sizing.md:
#  1. keeper hold at 125 C tt 1.80 V, CLK high, all eight evaluation nfets off
#  2. weakest single path (one input over the foot) against the keeper at ss 100 C 1.60 V
#  3. output pfet choice at tt 27 C 1.80 V (A->X delay, pfet off-leakage with dyn high)
# Final cell: precharge hvt 0.50, keeper hvt 0.42/0.35, eval + foot lvt 0.42, output nfet 0.42,
# output pfet hvt 0.72 (questions 1 and 2 use it).
set -e
out=${1:-build/bench_dor8}
mkdir -p "$out"
: "${PDK_ROOT:?PDK_ROOT is not set (the sky130A kit lies under it)}"
# .spiceinit: the PDK's spinit and one ngspice thread (benches may run side by side)
{ cat "$PDK_ROOT/sky130A/libs.tech/ngspice/spinit" && printf '\nset num_threads=1\n'; } > "$out/.spiceinit"
LIB=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice

# cell: $1 keeper W, $2 keeper L, $3 output pfet model, $4 its W, $5 fingers, $6 precharge W, $7 foot fingers
cell() {
cat <<E
.subckt dor8 A B C D E F G H CLK X dyn VPWR VGND VFOOT
Xpre dyn CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=$6 l=0.15 ad={$6*0.28} as={$6*0.28} pd={2*($6+0.28)} ps={2*($6+0.28)}
Xkeep dyn X VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=$1 l=$2 m={mk} ad={$1*0.28} as={$1*0.28} pd={2*($1+0.28)} ps={2*($1+0.28)}
E
for i in A B C D E F G H; do
echo "X$i dyn $i foot VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.118 as=0.118 pd=1.40 ps=1.40"
done
cat <<E
Xfoot foot CLK VFOOT VGND sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=$7 ad=0.118 as=0.118 pd=1.40 ps=1.40
Xon X dyn VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.118 as=0.118 pd=1.40 ps=1.40
Xop X dyn VOUTP VPWR sky130_fd_pr__$3 w=$4 l=0.15 m=$5 ad={$4*0.28} as={$4*0.28} pd={2*($4+0.28)} ps={2*($4+0.28)}
Vop VPWR VOUTP 0
* wiring of the dynamic node (li1 + met1 across the cell)
Cw dyn VGND 1.5f
.ends
E
}

# 1 + 2: keeper (W L) candidates
for k in "0.42 0.15" "0.42 0.25" "0.42 0.35" "0.42 0.50"; do
set -- $k; wk=$1; lk=$2
{
echo "* hold and evaluate, keeper $wk/$lk"
echo ".param mk=1 il=0"
echo ".lib $LIB tt"
cell $wk $lk pfet_01v8_hvt 0.72 1 0.5 1
cat <<E
Vdd vdd 0 1.8
Vclk clk 0 1.8
Va a 0 0
Vz z 0 0
Vf vf 0 0
Il dyn 0 {il}
Xd a z z z z z z z clk x dyn vdd 0 vf dor8
.temp 125
.nodeset v(dyn)=1.8
.control
set noaskquit
op
let ileak = i(vf)
echo "HOLD keeper $wk/$lk 125C tt 1.80: v(dyn) \$&v(dyn) v(x) \$&v(x) leakage of the 8 off nfets \$&ileak"
* largest extra current out of dyn the keeper still holds with X below 0.1 VDD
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
} > "$out/hold_${wk}_${lk}.spice"
# (the nodeset keeps the held state; imax/ileak is the hold margin)
(cd "$out" && ngspice -b "hold_${wk}_${lk}.spice" 2>&1 | grep -E "^HOLD")

{
echo "* evaluate at ss 100 C 1.60 V, keeper $wk/$lk"
echo ".param mk=1"
echo ".lib $LIB ss"
cell $wk $lk pfet_01v8_hvt 0.72 1 0.5 1
cat <<E
Vdd vdd 0 1.6
Vclk clk 0 pulse(0 1.6 1n 50p 50p 4n 8n)
* A rises 0.5 ns into evaluate, the other inputs stay low: the weakest single path
Va a 0 pulse(0 1.6 1.5n 50p 50p 2n 8n)
Vz z 0 0
Vf vf 0 0
Xd a z z z z z z z clk x dyn vdd 0 vf dor8
Cl x 0 5f
.temp 100
.control
set noaskquit
tran 2p 5n
meas tran tax trig v(a) val=0.8 rise=1 targ v(x) val=0.8 rise=1
meas tran tdyn trig v(a) val=0.8 rise=1 targ v(dyn) val=0.8 fall=1
echo "EVAL keeper $wk/$lk ss 100C 1.60: A->X \$&tax A->dyn \$&tdyn"
* margin: keeper m (parallel copies) at which the single path no longer evaluates in 3 ns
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
} > "$out/eval_${wk}_${lk}.spice"
(cd "$out" && ngspice -b "eval_${wk}_${lk}.spice" 2>&1 | grep -E "^EVAL")
done

# 3: output pfet (the final cell: pfet_01v8_hvt 0.72 x 1)
for o in "pfet_01v8 0.5 1" "pfet_01v8 0.8 1" "pfet_01v8 0.5 2" "pfet_01v8 1.0 1" "pfet_01v8_hvt 0.5 2" "pfet_01v8_hvt 0.72 1" "pfet_01v8_hvt 0.8 1"; do
set -- $o
{
echo "* output pfet $1 $2 x $3"
echo ".param mk=1"
echo ".lib $LIB tt"
cell 0.42 0.35 $1 $2 $3 0.5 1
cat <<E
Vdd vdd 0 1.8
Vclk clk 0 pulse(0 1.8 1n 50p 50p 4n 8n)
Va a 0 pulse(0 1.8 1.5n 50p 50p 2n 8n)
Vz z 0 0
Vf vf 0 0
Xd a z z z z z z z clk x dyn vdd 0 vf dor8
Cl x 0 5f
.temp 27
.control
set noaskquit
tran 2p 9n
meas tran tax trig v(a) val=0.9 rise=1 targ v(x) val=0.9 rise=1
meas tran tcx trig v(clk) val=0.9 fall=1 targ v(x) val=0.9 fall=1
* off-leakage of the output pfet: precharged state (CLK low, dyn high, X low)
meas tran ioff avg i(v.xd.vop) from=0.5n to=0.9n
echo "OUTP $1 $2 x $3 tt 27C: A->X \$&tax CLK-fall->X-fall \$&tcx pfet leakage \$&ioff"
.endc
.end
E
} > "$out/outp_$1_$2_$3.spice"
(cd "$out" && ngspice -b "outp_$1_$2_$3.spice" 2>&1 | grep -E "^OUTP")
done
