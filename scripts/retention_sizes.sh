#!/bin/bash
# Retention sizing sweep of the acla_dyn_x1 circuit
#
# Schematic-level: the eight devices of acla_dyn_x1 with the sizes given,
# 3 fF on x and on Y for wiring, neighbour inputs tied to Y, U high and M
# low after precharge. Prints the time to the first false trigger at 125 C
# at every corner, or "held" through 200 us.
set -u
: "${PDK_ROOT:?PDK_ROOT is not set}"
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice
work=${1:-build/retention_sizes}
mkdir -p "$work"
cd "$work" || exit 1
for model in psp103 psp103_nqs r3_cmc mosvar; do echo "osdi '$models/osdi/$model.osdi'"; done > .spiceinit

# One deck for each corner and size set
run() {
    local corner=$1 vdd=$2 wpre=$3 wdis=$4 wx=$5
    local deck=r_${corner}_${wpre}_${wdis}_${wx}.sp half
    half=$(echo "$vdd / 2" | bc -l)
    cat > "$deck" <<DECK
* retention sizing, $corner 125 C
.lib "$models/models/cornerMOSlv.lib" mos_$corner
.option klu method=gear reltol=1e-3
.temp 125
.subckt dyn U M YN YE YW YS DIS PRE_N Y VDD VSS
Xpre x PRE_N VDD VDD sg13_lv_pmos w=$wpre l=0.13u ng=1 m=1
Xm x M VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Xn x YN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Xe x YE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Xw x YW VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Xs x YS VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
Xdis Y DIS VSS VSS sg13_lv_nmos w=$wdis l=0.13u ng=1 m=1
Xx Y x U VDD sg13_lv_pmos w=$wx l=0.13u ng=1 m=1
Cx x VSS 3f
Cy Y VSS 3f
.ends
X1 U 0 Y Y Y Y DIS PREN Y VDD 0 dyn
VDD VDD 0 $vdd
VU U 0 pwl 0 0 1.2n 0 1.25n $vdd
VDIS DIS 0 pwl 0 $vdd 1n $vdd 1.05n 0
VPRE PREN 0 pwl 0 0 1n 0 1.05n $vdd
.control
set num_threads=1
tran 10n 200u 0 0.5u
meas tran trigger when v(x1.x)=$half fall=1
.endc
.end
DECK
    local result
    result=$(ngspice -b "$deck" 2>&1 | awk '/^trigger/ {print $3}')
    if [ -n "$result" ]; then
        result=$(awk -v t="$result" 'BEGIN {printf "%.3g us", t * 1e6}')
    else
        result=held
    fi
    echo "Mpre $wpre Mdis $wdis Mx $wx  $corner: $result"
}

for sizes in "4.48u 0.72u 0.30u" "4.48u 2u 0.15u" "12u 4u 0.15u" "12u 8u 0.15u"; do
    for corner in "tt 1.2" "ss 1.08" "ff 1.32" "sf 1.2" "fs 1.2"; do
        run $corner $sizes &
    done
    wait
done
