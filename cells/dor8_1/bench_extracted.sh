#!/bin/sh
# zv7t__dor8_1 on its R+C-extracted netlist (the one `zvqa check` writes):
#   sh cells/dor8_1/bench_extracted.sh [rc.spice] [scratch dir]
# tt 27 C 1.80 V: CLK->X (A high before CLK rises), A->X (A rises in evaluate), CLK fall -> X fall;
# ss 100 C 1.60 V: the same (weakest single path against the keeper); ff -40 C 1.95 V: same;
# hold at 125 C tt 1.80 V: CLK high, all inputs low, dyn held by the keeper (DC).
# 50 ps slews, 5 fF on X.
set -e
rc=${1:-build/qa/repo/cells/dor8_1/qa/zv7t__dor8_1.rc.spice}
out=${2:-build/bench_dor8}
mkdir -p "$out"
: "${PDK_ROOT:?PDK_ROOT is not set (the sky130A kit lies under it)}"
# .spiceinit: the PDK's spinit and one ngspice thread (benches may run side by side)
{ cat "$PDK_ROOT/sky130A/libs.tech/ngspice/spinit" && printf '\nset num_threads=1\n'; } > "$out/.spiceinit"
rc=$(readlink -f "$rc")
LIB=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
# instance line in the subckt's own pin order
pins=$(awk 'tolower($1)==".subckt" {for (i=3;i<=NF;i++) printf "%s ", $i; exit}' "$rc")
inst="Xd"
for p in $pins; do
    case $p in
        A) inst="$inst a";; CLK) inst="$inst clk";; X) inst="$inst x";;
        VPWR|VPB) inst="$inst vdd";; VGND|VNB) inst="$inst 0";; *) inst="$inst z";;
    esac
done
inst="$inst zv7t__dor8_1"

for c in "tt 27 1.80" "ss 100 1.60" "ff -40 1.95"; do
set -- $c
v=$3; h=$(echo "$v/2" | bc -l)
cat > "$out/ext_$1.spice" <<E
* zv7t__dor8_1 extracted, $1 $2 C $v V
.lib $LIB $1
.include $rc
.temp $2
Vdd vdd 0 $v
* cycle 1: A already high when CLK rises (CLK->X); cycle 2: A rises 0.3 ns into evaluate (A->X)
Vclk clk 0 pwl(0 0 1n 0 1.05n $v 3n $v 3.05n 0 5n 0 5.05n $v 7n $v 7.05n 0 9n 0)
Va a 0 pwl(0 0 0.5n 0 0.55n $v 3.5n $v 3.55n 0 5.3n 0 5.35n $v 6.8n $v 6.85n 0)
Vz z 0 0
$inst
Cl x 0 5f
.control
set noaskquit
tran 2p 9n
meas tran tclk trig v(clk) val=$h rise=1 targ v(x) val=$h rise=1
meas tran tpre trig v(clk) val=$h fall=1 targ v(x) val=$h fall=1
meas tran tax trig v(a) val=$h rise=2 targ v(x) val=$h rise=2
meas tran xhi find v(x) at=2.9n
meas tran xlo find v(x) at=4.9n
echo "EXT $1 $2C ${v}V: CLK->X \$&tclk  A->X \$&tax  CLK-fall->X-fall \$&tpre  X(eval) \$&xhi  X(precharge) \$&xlo"
.endc
.end
E
(cd "$out" && ngspice -b "ext_$1.spice" 2>&1 | grep "^EXT")
done

cat > "$out/ext_hold.spice" <<E
* zv7t__dor8_1 extracted: keeper hold, 125 C tt 1.80 V, CLK high, inputs low
.lib $LIB tt
.include $rc
.temp 125
Vdd vdd 0 1.8
Vclk clk 0 1.8
Va a 0 0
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
