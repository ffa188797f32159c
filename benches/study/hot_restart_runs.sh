#!/bin/sh
# From the top of the tree:
#   sh benches/study/hot_restart_runs.sh STEP OUT [DELAY]
# One step of the hot restart study (benches/study/hot_restart.sh) on dies 1
# to 4 of the extracted bensup_array, tt: enrolled at 27 C, 1.8 V after a 1 us
# VDD ramp with PWR_EN 10 us later, restarted at 125 C, 1.62 V after a 100 us
# VDD ramp with PWR_EN 100 ns later, into OUT/s<STEP>[_d<DELAY>]/enroll and
# .../restart. The records of step 0 go to OUT/records, so step 0 runs first.
# DELAY is the ideal ramp's start after the release for steps 2 and 3 (50e-9
# unless given). The two calls run at once, each with signoff's -j of JOBS (4
# unless set), and print into OUT/.../enroll.out and restart.out. signoff sim
# exits non-zero when a die repeats in more than 1 bit, so both calls run to
# their end, and the script exits 1 if either failed.
if [ $# -lt 2 ] || [ $# -gt 3 ]; then
    echo "usage: hot_restart_runs.sh STEP OUT [DELAY]" >&2
    exit 2
fi
step=$1
out=$2
case "$step" in
    0|1|4|5) [ $# -eq 2 ] || { echo "hot_restart_runs: step $step takes no delay" >&2; exit 2; }
        name=s$step; delay= ;;
    2|3) delay=${3:-50e-9}; name=s${step}_d$delay
        # a delay in seconds, such as 5e-7: a swapped OUT fails here
        echo "$delay" | grep -q -E '^[0-9.]+(e-?[0-9]+)?$' \
            || { echo "hot_restart_runs: the delay $delay is not a time in seconds" >&2; exit 2; } ;;
    *) echo "hot_restart_runs: no step $step" >&2; exit 2 ;;
esac
export OMP_NUM_THREADS=1
export HOT_RESTART_RECORD="$out/records"
mkdir -p "$out/$name" || exit 1
extra=
[ -z "$delay" ] || extra="--at delay=$delay"
pids=
for point in "enroll 27 1.8 1e-6 1e-5" "restart 125 1.62 1e-4 1e-7"; do
    set -- $point
    signoff sim signoff/array_study.toml hot_restart --corner tt --samples 4 --at step="$step" \
        --at temp="$2" --at vdd="$3" --at tvdd="$4" --at thold="$5" $extra -j "${JOBS:-4}" \
        --out "$out/$name/$1" > "$out/$name/$1.out" 2>&1 &
    pids="$pids $!"
done
failed=0
for pid in $pids; do
    wait "$pid" || failed=1
done
exit $failed
