#!/bin/sh
# From the top of the tree:
#   sh benches/study/array_restart_runs.sh TEMP VDD TVDD [THOLD] > LOG
# for example: sh benches/study/array_restart_runs.sh 125 1.8 1e-4
# Two dies (samples 1 and 2, tt) of the extracted bensup_array, two
# power-ups each by the determinism bench: VDD ramps over TVDD with PWR_EN
# low, and PWR_EN rises THOLD later (100 ns unless given). The runs go to
# $OUT/t<TEMP>_v<VDD>_r<TVDD>[_h<THOLD>] (OUT is build/array_restart unless
# set). JOBS sets signoff's -j (2 unless set).
# The decision window that gets the fine step is the window bench's at tt
# (array ramp study), interpolated in log(t_ramp) to the 10 to 90 % rise of
# VDDA that the supply bench measured at tt at that point (t_ramp = rise / 0.8),
# 0.1 V lower and 0.05 V higher. At 125 C, 1.8 V it spans both supplies.
# The rises were the first switch's; the reference-ramp switch's are within
# 130 ns of them, which moves the windows by less than 30 mV.
set -e
if [ $# -lt 3 ] || [ $# -gt 4 ]; then
    echo "usage: array_restart_runs.sh TEMP VDD TVDD [THOLD]" >&2
    exit 2
fi
temp=$1
vdd=$2
tvdd=$3
thold=${4:-1e-7}
name=t${temp}_v${vdd}_r${tvdd}
if [ $# -eq 4 ]; then
    name=${name}_h${thold}
fi
case "$temp $vdd" in
    "27 1.8") window="0.75 1.0" ;;
    "-40 1.62") window="0.99 1.23" ;;
    "-40 1.98") window="1.07 1.31" ;;
    "125 1.62") window="0.40 0.64" ;;
    "125 1.8") window="0.40 0.72" ;;
    "125 1.98") window="0.46 0.72" ;;
    *) echo "array_restart_runs: no decision window at $temp C, $vdd V" >&2; exit 1 ;;
esac
set -- $window
export OMP_NUM_THREADS=1

top=${OUT:-build/array_restart}
out=$top/$name
mkdir -p "$top"
echo "window $1 V to $2 V"
echo "signoff sim signoff/bensup.toml determinism --corner tt --samples 2 --at temp=$temp --at vdd=$vdd --at tvdd=$tvdd --at thold=$thold --at vlo=$1 --at vhi=$2 -j ${JOBS:-2} --out $out"
signoff sim signoff/bensup.toml determinism --corner tt --samples 2 --at temp="$temp" --at vdd="$vdd" \
    --at tvdd="$tvdd" --at thold="$thold" --at vlo="$1" --at vhi="$2" -j "${JOBS:-2}" --out "$out"
