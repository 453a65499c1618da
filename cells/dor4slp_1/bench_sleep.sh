#!/bin/sh
# zv7t__dor4slp_1 entering sleep, on its R+C-extracted netlist (the one `zvqa check` writes):
#   sh cells/dor4slp_1/bench_sleep.sh [scratch dir]
# Precharge, then CLK held high with A..D low (dyn high, kept); SLEEP rises at 3 ns:
# SLEEP->X and SLEEP->dyn (50 %); then, in standby (10 ns), dyn, X and the gate-source
# voltages of the hvt precharge and keeper and of the output nfet, and the supply current.
# tt 27 C 1.80 V, ss 100 C 1.60 V, ff -40 C 1.95 V; 5 fF on X, 50 ps slews.
set -e
out=${1:-build/bench_dor4slp_1}
name=zv7t__dor4slp_1
rc=$(readlink -f build/qa/repo/cells/dor4slp_1/qa/$name.rc.spice)
[ -f "$rc" ] || { echo "no $rc: run ./zvqa check cells/dor4slp_1 first"; exit 1; }
mkdir -p "$out"
: "${PDK_ROOT:?PDK_ROOT is not set (the sky130A kit lies under it)}"
# .spiceinit: the PDK's spinit and one ngspice thread (benches may run side by side)
{ cat "$PDK_ROOT/sky130A/libs.tech/ngspice/spinit" && printf '\nset num_threads=1\n'; } > "$out/.spiceinit"
LIB=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
pins=$(awk 'tolower($1)==".subckt" {for (i=3;i<=NF;i++) printf "%s ", $i; exit}' "$rc")
inst="Xd"
for p in $pins; do
    case $p in
        CLK) inst="$inst clk";; SLEEP) inst="$inst slp";; X) inst="$inst x";;
        VPWR|VPB) inst="$inst vdd";; *) inst="$inst 0";;
    esac
done
inst="$inst $name"
for k in "tt 27 1.80" "ss 100 1.60" "ff -40 1.95"; do
set -- $k
v=$3; h=$(echo "$v/2" | bc -l)
cat > "$out/sleep_$1.spice" <<E
* $name entering sleep, $1 $2 C $v V
.lib $LIB $1
.include $rc
.temp $2
Vdd vdd 0 $v
Vclk clk 0 pwl(0 0 1n 0 1.05n $v)
Vs slp 0 pwl(0 0 3n 0 3.05n $v)
$inst
Cl x 0 5f
.control
tran 2p 10n
meas tran tx trig v(slp) val=$h rise=1 targ v(x) val=$h rise=1
meas tran td trig v(slp) val=$h rise=1 targ v(xd.dyn) val=$h fall=1
meas tran dyn find v(xd.dyn) at=10n
meas tran xv find v(x) at=10n
meas tran idd find i(vdd) at=10n
echo "SLP $1 $2C ${v}V: SLEEP->X \$&tx  SLEEP->dyn \$&td; standby: dyn \$&dyn V, X \$&xv V (precharge Vgs = 0, keeper Vgs = 0 when X = VDD, output nfet Vgs = dyn), I(VDD) \$&idd A"
.endc
.end
E
(cd "$out" && ngspice -b "sleep_$1.spice" 2>&1 | grep "^SLP")
done
