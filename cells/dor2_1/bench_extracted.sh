#!/bin/sh
# The domino OR cells on their R+C-extracted netlists (the ones `zvqa check` writes):
#   sh cells/dor2_1/bench_extracted.sh [cell folder name, default dor2_1] [scratch dir]
# tt 27 C 1.80 V, ss 100 C 1.60 V, ff -40 C 1.95 V, 50 ps slews, 5 fF on X:
#   CLK->X (A high before CLK rises), A->X (A rises 0.3 ns into evaluate),
#   CLK fall -> X fall (precharge); X sampled at the end of evaluate and of precharge.
# hold, tt 125 C 1.80 V: CLK high 10 us after a precharge, all inputs low: lowest dyn, highest X.
# Other inputs (and SLEEP) are held low.
set -e
c=${1:-dor2_1}
out=${2:-build/bench_$c}
name=zv7t__$c
rc=$(readlink -f build/qa/repo/cells/$c/qa/$name.rc.spice)
[ -f "$rc" ] || { echo "no $rc: run ./zvqa check cells/$c first"; exit 1; }
mkdir -p "$out"
: "${PDK_ROOT:?PDK_ROOT is not set (the sky130A kit lies under it)}"
# .spiceinit: the PDK's spinit and one ngspice thread (benches may run side by side)
{ cat "$PDK_ROOT/sky130A/libs.tech/ngspice/spinit" && printf '\nset num_threads=1\n'; } > "$out/.spiceinit"
LIB=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
# instance line in the subckt's own pin order
pins=$(awk 'tolower($1)==".subckt" {for (i=3;i<=NF;i++) printf "%s ", $i; exit}' "$rc")
inst="Xd"
for p in $pins; do
    case $p in
        A) inst="$inst a";; CLK) inst="$inst clk";; X) inst="$inst x";;
        VPWR|VPB) inst="$inst vdd";; *) inst="$inst 0";;
    esac
done
inst="$inst $name"

for k in "tt 27 1.80" "ss 100 1.60" "ff -40 1.95"; do
set -- $k
v=$3; h=$(echo "$v/2" | bc -l)
cat > "$out/ext_$1.spice" <<E
* $name extracted, $1 $2 C $v V
.lib $LIB $1
.include $rc
.temp $2
Vdd vdd 0 $v
* cycle 1: A high before CLK rises (CLK->X); cycle 2: A rises 0.3 ns into evaluate (A->X)
Vclk clk 0 pwl(0 0 1n 0 1.05n $v 3n $v 3.05n 0 5n 0 5.05n $v 7n $v 7.05n 0 9n 0)
Va a 0 pwl(0 0 0.5n 0 0.55n $v 3.5n $v 3.55n 0 5.3n 0 5.35n $v 6.8n $v 6.85n 0)
$inst
Cl x 0 5f
.control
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

sed "s/^Va a .*/Va a 0 0/; s/^Vclk .*/Vclk clk 0 pwl(0 0 2n 0 2.05n 1.8)/; s/^\.lib .*/.lib $(echo $LIB | sed 's/\//\\\//g') tt/; s/^\.temp .*/.temp 125/; s/^Vdd .*/Vdd vdd 0 1.8/" \
    "$out/ext_tt.spice" | sed '/^\.control/,/^\.endc/d' > "$out/ext_hold.spice"
sed -i '/^\.end$/d' "$out/ext_hold.spice"
cat >> "$out/ext_hold.spice" <<E
.control
tran 1n 10u
meas tran dmin min v(xd.dyn) from=3n to=10u
meas tran xmax max v(x) from=3n to=10u
echo "EXT hold tt 125C 1.80V CLK high 10 us, inputs low: dyn >= \$&dmin V, X <= \$&xmax V"
.endc
.end
E
(cd "$out" && ngspice -b ext_hold.spice 2>&1 | grep "^EXT")
