#!/bin/sh
# zv7t__dmux4_1 on its R+C-extracted netlist (the one `zvqa check` writes):
#   sh cells/dmux4_1/bench_extracted.sh [rc.spice] [scratch dir]
# 50 ps slews, 5 fF on X; S1..S3, A1..A3 low. Cycle 1: S0, A0 high before CLK rises (CLK->X);
# cycle 2: S0 high, A0 rises 0.3 ns into evaluate (A0->X); cycle 3: A0 high, S0 rises 0.3 ns into
# evaluate (S0->X). CLK fall -> X fall is the precharge edge. Corners tt 27 C 1.80 V,
# ss 100 C 1.60 V, ff -40 C 1.95 V; hold at 125 C tt with CLK high and all inputs low (DC).
set -e
rc=${1:-build/qa/repo/cells/dmux4_1/qa/zv7t__dmux4_1.rc.spice}
out=${2:-build/bench_dmux4}
mkdir -p "$out"
: "${PDK_ROOT:?PDK_ROOT is not set (the sky130A kit lies under it)}"
# .spiceinit: the PDK's spinit and one ngspice thread (benches may run side by side)
{ cat "$PDK_ROOT/sky130A/libs.tech/ngspice/spinit" && printf '\nset num_threads=1\n'; } > "$out/.spiceinit"
rc=$(readlink -f "$rc")
LIB=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
pins=$(awk 'tolower($1)==".subckt" {for (i=3;i<=NF;i++) printf "%s ", $i; exit}' "$rc")
inst="Xd"
for p in $pins; do
    case $p in
        A0) inst="$inst a0";; S0) inst="$inst s0";; CLK) inst="$inst clk";; X) inst="$inst x";;
        VPWR|VPB) inst="$inst vdd";; VGND|VNB) inst="$inst 0";; *) inst="$inst z";;
    esac
done
inst="$inst zv7t__dmux4_1"

for c in "tt 27 1.80" "ss 100 1.60" "ff -40 1.95"; do
set -- $c
v=$3; h=$(echo "$v/2" | bc -l)
cat > "$out/ext_$1.spice" <<E
* zv7t__dmux4_1 extracted, $1 $2 C $v V
.lib $LIB $1
.include $rc
.temp $2
Vdd vdd 0 $v
Vclk clk 0 pwl(0 0 1n 0 1.05n $v 3n $v 3.05n 0 5n 0 5.05n $v 7n $v 7.05n 0 9n 0 9.05n $v 11n $v 11.05n 0 12n 0)
Va0 a0 0 pwl(0 0 0.5n 0 0.55n $v 3.5n $v 3.55n 0 5.3n 0 5.35n $v 12n $v)
Vs0 s0 0 pwl(0 0 0.5n 0 0.55n $v 7.5n $v 7.55n 0 9.3n 0 9.35n $v 12n $v)
Vz z 0 0
$inst
Cl x 0 5f
.control
set noaskquit
tran 2p 12n
meas tran tclk trig v(clk) val=$h rise=1 targ v(x) val=$h rise=1
meas tran tpre trig v(clk) val=$h fall=1 targ v(x) val=$h fall=1
meas tran tax trig v(a0) val=$h rise=2 targ v(x) val=$h rise=2
meas tran tsx trig v(s0) val=$h rise=2 targ v(x) val=$h rise=3
meas tran xhi find v(x) at=2.9n
meas tran xlo find v(x) at=4.9n
echo "EXT $1 $2C ${v}V: CLK->X \$&tclk  A0->X \$&tax  S0->X \$&tsx  CLK-fall->X-fall \$&tpre  X(eval) \$&xhi  X(precharge) \$&xlo"
.endc
.end
E
(cd "$out" && ngspice -b "ext_$1.spice" 2>&1 | grep "^EXT")
done

cat > "$out/ext_hold.spice" <<E
* zv7t__dmux4_1 extracted: keeper hold, 125 C tt 1.80 V, CLK high, inputs low
.lib $LIB tt
.include $rc
.temp 125
Vdd vdd 0 1.8
Vclk clk 0 1.8
Va0 a0 0 0
Vs0 s0 0 0
Vz z 0 0
$inst
.nodeset v(xd.dyn)=1.8
.control
set noaskquit
op
let idd = -i(vdd)
echo "EXT hold 125C 1.80V: dyn \$&v(xd.dyn) X \$&v(x) supply current \$&idd"
.endc
.end
E
(cd "$out" && ngspice -b ext_hold.spice 2>&1 | grep "^EXT")
