#!/bin/sh
# CPU seconds of signoff runs, each run again alone, one after the other.
# usage: tools/retime.sh RUN_FOLDER...
# Each run folder (SIGNOFF_RUN/spec/BENCH/POINT) is copied with the .spiceinit
# that signoff wrote in SIGNOFF_RUN/spice, and its run.sp is run by ngspice
# with one thread. Prints one line per run, "cpu_s FOLDER", then the median.
# A run that ngspice ends with an error, or a folder without run.sp or
# .spiceinit, fails.
set -eu
if [ ! -x /usr/bin/time ]; then
    echo "retime: /usr/bin/time is missing" >&2
    exit 1
fi
if [ $# -eq 0 ]; then
    echo "usage: retime.sh RUN_FOLDER..." >&2
    exit 2
fi
work=$(mktemp -d)
times=$(mktemp)
trap 'rm -rf "$work" "$times"' EXIT
for folder in "$@"; do
    init=$folder/../../../spice/.spiceinit
    if [ ! -f "$folder/run.sp" ] || [ ! -f "$init" ]; then
        echo "retime: $folder has no run.sp, or $init is missing" >&2
        exit 1
    fi
    rm -rf "$work/run"
    cp -r "$folder" "$work/run"
    cp "$init" "$work/run/.spiceinit"
    if ! (cd "$work/run" && OMP_NUM_THREADS=1 /usr/bin/time -f "%U %S" -o "$work/time" ngspice -b run.sp > run.log 2>&1) ||
        grep -qi "^error" "$work/run/run.log"; then
        echo "retime: ngspice failed in a copy of $folder" >&2
        exit 1
    fi
    cpu=$(awk '{printf "%.2f", $1 + $2}' "$work/time")
    echo "$cpu $folder"
    echo "$cpu" >> "$times"
done
sort -n "$times" | awk '{v[NR] = $1} END {m = (NR % 2) ? v[(NR + 1) / 2] : (v[NR / 2] + v[NR / 2 + 1]) / 2; printf "median %.2f s of %d runs\n", m, NR}'
