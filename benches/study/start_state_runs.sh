#!/bin/sh
# From the top of the tree:
#   sh benches/study/start_state_runs.sh determinism|ramps|ladder OUT
# The runs of the array start state report on the extracted bensup_array, tt,
# 1.8 V unless named, each into a folder under OUT:
#   determinism  two power-ups of dies 1 and 2 at -40, 27 and 125 C, PWR_EN
#                100 ns and 10 us after a 100 us VDD ramp (the row's bench)
#   ramps        the supply bench at -40 and 125 C after VDD ramps of 1 us,
#                100 us and 1 ms with PWR_EN 100 ns, 1 us and 10 us later,
#                steps of at most 10 ns through the VDD ramp (no mismatch)
#   ladder       the determinism bench at -40 C, 1.62 and 1.98 V with fine
#                steps of 0.1, 0.05 and 0.025 ns
# JOBS sets signoff's -j for each call (2 unless set); the calls of one set run
# one after the other. signoff sim exits non-zero when a row is missed, so every
# call of a set runs, and the script exits 1 if any call did.
if [ $# -ne 2 ]; then
    echo "usage: start_state_runs.sh determinism|ramps|ladder OUT" >&2
    exit 2
fi
out=$2
jobs=${JOBS:-2}
export OMP_NUM_THREADS=1
mkdir -p "$out" || exit 1
failed=0
case "$1" in
    determinism)
        for temp in 27 -40 125; do
            signoff sim signoff/bensup.toml determinism --corner tt --samples 2 --at temp="$temp" \
                --at thold=1e-7,1e-5 -j "$jobs" --out "$out/t$temp" || failed=1
        done
        ;;
    ramps)
        # The 1 ms ramps take 1e5 steps, longer than the 30 minutes that the
        # CI configuration gives the bench.
        signoff sim signoff/array_study.toml supply --corner tt --at vdd=1.8 --at temp=-40,125 \
            --at tvdd=1e-6,1e-4,1e-3 --at thold=1e-7,1e-6,1e-5 --at tvstep=1e-8 -j "$jobs" --out "$out/ramps" || failed=1
        ;;
    ladder)
        for vdd in 1.62 1.98; do
            for step in 1e-10 5e-11 2.5e-11; do
                signoff sim signoff/bensup.toml determinism --corner tt --samples 2 --at temp=-40 \
                    --at vdd="$vdd" --at tfine="$step" -j "$jobs" --out "$out/v${vdd}_s$step" || failed=1
            done
        done
        ;;
    *)
        echo "start_state_runs: no set $1" >&2
        exit 2
        ;;
esac
exit $failed
