#!/bin/sh
# Schematic-level sizing bench of the domino OR cells (zv7t__dor2_1, reused for dor4*):
#   [KL=keeper L] [OPW=output pfet W] [PREW=precharge W] [EW=lvt nfet W] \
#   sh cells/dor2_1/bench_sizing.sh [N inputs] [scratch dir]
# (defaults: dor2_1's 0.15, 0.80, 0.42, 0.42)
# 1. keeper: hold at tt 125 C 1.80 V (CLK high 10 us after a precharge, inputs low), with and
#    without the keeper; DC level of dyn with one evaluation path on against a fully-on keeper
#    (its gate held at 0) at ss 100 C 1.60 V, and the output inverter's trip point there.
# 2. evaluate at ss 100 C 1.60 V and tt 27 C 1.80 V: CLK->X with one input high (the weakest
#    path: one lvt nfet + foot against the keeper).
# 3. output pfet: CLK->X at tt 27 C and its off-leakage with dyn high (X low) at 27 and 125 C.
# Diffusion areas of a 0.29 um contact column are added to every device; 50 ps slews, 5 fF.
# Note: the sky130 fet subcircuits ignore "mult="; fingers are given as m= (a parallel
# multiplier that ngspice honours).
set -e
N=${1:-2}
out=${2:-build/bench_dor$N}
mkdir -p "$out"
: "${PDK_ROOT:?PDK_ROOT is not set (the sky130A kit lies under it)}"
# .spiceinit: the PDK's spinit and one ngspice thread (benches may run side by side)
{ cat "$PDK_ROOT/sky130A/libs.tech/ngspice/spinit" && printf '\nset num_threads=1\n'; } > "$out/.spiceinit"
LIB=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice

# dev NAME MODEL D G S B W L [M]
dev() {
    a=$(echo "0.29*$7" | bc -l); p=$(echo "2*($7+0.29)" | bc -l)
    echo "X$1 $3 $4 $5 $6 sky130_fd_pr__$2 w=$7 l=$8 m=${9:-1} ad=$a as=$a pd=$p ps=$p"
}
# cell KMODEL KW KL OPMODEL OPW OPM  -> subckt "dor" (X I0..I(N-1) CLK VPWR VGND)
cell() {
    ins=""; i=0; while [ $i -lt $N ]; do ins="$ins I$i"; i=$((i+1)); done
    echo ".subckt dor X$ins CLK VPWR VGND"
    dev pre pfet_01v8_hvt dyn CLK VPWR VPWR ${PREW:-0.42} 0.15
    i=0; while [ $i -lt $N ]; do dev e$i nfet_01v8_lvt dyn I$i foot VGND ${EW:-0.42} 0.15; i=$((i+1)); done
    dev ft nfet_01v8_lvt foot CLK VGND VGND ${EW:-0.42} 0.15 ${FOOTM:-1}
    [ "$1" = none ] || dev k $1 dyn X VPWR VPWR $2 $3
    dev on nfet_01v8 X dyn VGND VGND 0.42 0.15
    dev op $4 X dyn VPWR VPWR $5 0.15 $6
    echo ".ends"
}
# instance: A high, the other inputs low
inst() { i=1; z=""; while [ $i -lt $N ]; do z="$z 0"; i=$((i+1)); done; echo "Xc x a$z clk vdd 0 dor"; }

run() { (cd "$out" && ngspice -b "$1" 2>&1 | grep "^RES" || true); }

# ---- 1. keeper
KL=${KL:-0.15}; OPW=${OPW:-0.8}
for k in "pfet_01v8_hvt 0.42 $KL" "none 0 0"; do
set -- $k
cat > "$out/hold.spice" <<E
* hold, tt 125 C 1.80 V, keeper $*
.lib $LIB tt
.temp 125
$(cell $1 $2 $3 pfet_01v8_hvt $OPW 1)
$(i=0; z=""; while [ $i -lt $N ]; do z="$z 0"; i=$((i+1)); done; echo "Xc x$z clk vdd 0 dor")
Vdd vdd 0 1.8
Vc clk 0 pwl(0 0 2n 0 2.05n 1.8)
Cl x 0 5f
.control
tran 1n 10u
meas tran dmin min v(xc.dyn) from=3n to=10u
meas tran xmax max v(x) from=3n to=10u
echo "RES hold 125C keeper $*: dyn min \$&dmin V, X max \$&xmax V over 10 us"
.endc
.end
E
run hold.spice
done
for k in "pfet_01v8_hvt 0.42 0.15" "pfet_01v8 0.42 0.15" "pfet_01v8_hvt 0.42 0.30" "pfet_01v8_hvt 0.42 0.35" "pfet_01v8 0.42 0.35" "pfet_01v8_hvt 0.42 1.0"; do
set -- $k
cat > "$out/fight.spice" <<E
* one path on against a fully-on keeper, ss 100 C 1.60 V
.lib $LIB ss
.temp 100
Vdd vdd 0 1.6
$(dev k $1 dyn 0 vdd vdd $2 $3)
$(dev e0 nfet_01v8_lvt dyn vdd foot 0 ${EW:-0.42} 0.15)
$(dev ft nfet_01v8_lvt foot vdd 0 0 ${EW:-0.42} 0.15)
$(dev on nfet_01v8 xo vin 0 0 0.42 0.15)
$(dev op pfet_01v8_hvt xo vin vdd vdd $OPW 0.15)
Vin vin 0 0
.control
op
echo "RES fight ss100C keeper $*: dyn \$&v(dyn) V with the keeper fully on"
dc vin 0 1.6 0.002
meas dc trip when v(xo)=v(vin)
echo "RES fight ss100C output inverter trip \$&trip V"
.endc
.end
E
run fight.spice
done

# ---- 2./3. evaluate and output pfet
ev() { # corner temp vdd label cell-args...
    c=$1; t=$2; v=$3; l=$4; shift 4
    h=$(echo "$v/2" | bc -l)
    cat > "$out/eval.spice" <<E
* evaluate $c $t C $v V
.lib $LIB $c
.temp $t
$(cell "$@")
$(inst)
Vdd vdd 0 $v
Va a 0 pwl(0 0 1n 0 1.05n $v)
Vc clk 0 pwl(0 0 2n 0 2.05n $v 4n $v 4.05n 0)
Cl x 0 5f
.control
tran 2p 6n
meas tran tev trig v(clk) val=$h rise=1 targ v(x) val=$h rise=1
meas tran tpre trig v(clk) val=$h fall=1 targ v(x) val=$h fall=1
echo "RES eval $c ${t}C ${v}V $l: CLK->X \$&tev  CLK fall->X fall \$&tpre"
.endc
.end
E
    run eval.spice
}
K="pfet_01v8_hvt 0.42 $KL"
ev ss 100 1.6 "keeper hvt 0.42/$KL" $K pfet_01v8_hvt $OPW 1
ev ss 100 1.6 "keeper lvk 0.42/$KL" pfet_01v8 0.42 $KL pfet_01v8_hvt $OPW 1
ev ss 100 1.6 "keeper hvt 0.42/0.15" pfet_01v8_hvt 0.42 0.15 pfet_01v8_hvt $OPW 1
ev ss 100 1.6 "keeper hvt 0.42/0.35" pfet_01v8_hvt 0.42 0.35 pfet_01v8_hvt $OPW 1
for o in "pfet_01v8_hvt $OPW 1" "pfet_01v8 0.8 1" "pfet_01v8 0.42 2" "pfet_01v8_hvt 0.42 2"; do
    ev tt 27 1.8 "outP $o" $K $o
done
for o in "pfet_01v8_hvt 0.8 1" "pfet_01v8 0.8 1" "pfet_01v8 0.42 2"; do
for t in 27 125; do
set -- $o
cat > "$out/leak.spice" <<E
* output pfet off (dyn high, X low), tt $t C
.lib $LIB tt
.temp $t
Vdd vdd 0 1.8
$(dev op $1 x vdd vdd vdd $2 0.15 $3)
Vx x 0 0
.control
op
let il = abs(i(vx))
echo "RES leak ${t}C outP $o: \$&il A"
.endc
.end
E
run leak.spice
done
done
