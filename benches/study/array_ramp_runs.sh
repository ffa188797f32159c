#!/bin/sh
# From the top of the tree, after make all:
#   sh benches/study/array_ramp_runs.sh TRAMP TEMP VF TIN [gear] > LOG
# for example: sh benches/study/array_ramp_runs.sh 1e-6 27 1.8 1e-10
# Two dies (samples 1 and 2, tt) of the extracted array core, one condition,
# in build/array_study/r<TRAMP>_t<TEMP>_v<VF>_s<TIN>[_gear].
# The decision window that gets steps of TIN is the supply at which the
# probe's centre cell with 1 mV passed 10 mV and 300 mV of differential
# (benches/window.sp, tt, runs/array_ramp_study.md), taken 0.1 V lower and
# 0.05 V higher, and interpolated in log(TRAMP) between the measured ramps.
set -e
if [ $# -lt 4 ] || [ $# -gt 5 ] || { [ $# -eq 5 ] && [ "$5" != gear ]; }; then
    echo "usage: array_ramp_runs.sh TRAMP TEMP VF TIN [gear]" >&2
    exit 2
fi
tramp=$1
temp=$2
vf=$3
tin=$4
gear=0
name=r${tramp}_t${temp}_v${vf}_s${tin}
if [ $# -eq 5 ]; then
    gear=1
    name=${name}_gear
fi
export OMP_NUM_THREADS=1

# WINDOW TABLE: TEMP VF TRAMP SUPPLY_AT_10MV SUPPLY_AT_300MV
window=$(awk -v temp="$temp" -v vf="$vf" -v tramp="$tramp" '
    BEGIN { n = 0 }
    $1 == temp && $2 == vf { n++; t[n] = log($3); a[n] = $4; b[n] = $5 }
    END {
        if (n < 2) { exit 1 }
        x = log(tramp)
        # the two measured ramps that bracket this one, or the nearest two
        lo = 1; hi = 2
        for (i = 1; i < n; i++) if (x >= t[i]) { lo = i; hi = i + 1 }
        f = (x - t[lo]) / (t[hi] - t[lo])
        start = a[lo] + f * (a[hi] - a[lo])
        end = b[lo] + f * (b[hi] - b[lo])
        printf "%.4f %.4f\n", start - 0.1, end + 0.05
    }' <<EOF
-40 1.62 2e-7 1.2246 1.3023
-40 1.62 5e-6 0.94554 1.0213
-40 1.98 2e-7 1.2422 1.3202
-40 1.98 5e-6 0.96277 1.0385
27 1.8 2e-7 0.97518 1.0717
27 1.8 3e-7 0.93080 1.0271
27 1.8 1e-6 0.79994 0.89600
27 1.8 5e-6 0.63171 0.72697
125 1.62 2e-7 0.60464 0.72335
125 1.62 5e-6 0.39902 0.43632
125 1.98 2e-7 0.62981 0.74975
125 1.98 5e-6 0.40132 0.44418
EOF
) || { echo "array_ramp_runs: no decision window measured at $temp C, $vf V" >&2; exit 1; }
set -- $window
vlo=$1
vhi=$2

out=build/array_study/$name
mkdir -p build/array_study
echo "window $vlo V to $vhi V"
echo "signoff sim signoff/array_study.toml array_ramp --corner tt --samples 2 --at temp=$temp --at tramp=$tramp --at vf=$vf --at tin=$tin --at vlo=$vlo --at vhi=$vhi --at gear=$gear -j 2 --out $out"
signoff sim signoff/array_study.toml array_ramp --corner tt --samples 2 --at temp="$temp" --at tramp="$tramp" \
    --at vf="$vf" --at tin="$tin" --at vlo="$vlo" --at vhi="$vhi" --at gear="$gear" -j 2 --out "$out"
