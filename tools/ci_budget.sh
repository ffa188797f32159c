#!/bin/sh
# Run counts and times of one signoff run, for runs/ci_budget.md.
# usage: tools/ci_budget.sh build/signoff/bensup
# A run folder holds run.sp, which signoff writes before it starts ngspice, and
# run.log, which ngspice writes until it ends, so a run's wall time is the
# modification time of run.log less that of run.sp. A group is a bench of the
# spec stage, or a bench under one fault. For each group: runs, median and
# total wall seconds, the span from the first start to the last end, and the
# total over the span, which is the number of runs that were going at once.
# A run folder without run.log, or with a log older than its deck, fails.
set -eu
if [ $# -ne 1 ] || [ ! -d "$1" ]; then
    echo "usage: ci_budget.sh SIGNOFF_RUN_FOLDER" >&2
    exit 2
fi
top=$1
list=$(mktemp)
runs=$(mktemp)
trap 'rm -f "$list" "$runs"' EXIT
find "$top" -name run.sp -printf '%h %T@\n' | sort > "$list"
if [ ! -s "$list" ]; then
    echo "ci_budget: no run folders under $top" >&2
    exit 1
fi
while read -r folder start; do
    if [ ! -f "$folder/run.log" ]; then
        echo "ci_budget: $folder has no run.log" >&2
        exit 1
    fi
    end=$(stat -c %.Y "$folder/run.log")
    # spec/BENCH/POINT, or faults/FAULT/run/spec/BENCH/POINT
    group=$(echo "${folder#"$top"/}" | awk -F/ '$1 == "spec" && NF == 3 {print "spec " $2; next}
        $1 == "faults" && $3 == "run" && $4 == "spec" && NF == 6 {print $2 " " $5; next} {print "?"}')
    if [ "$group" = "?" ]; then
        echo "ci_budget: $folder is not a run folder of the spec stage or of a fault" >&2
        exit 1
    fi
    echo "$group $start $end" >> "$runs"
done < "$list"
sort -k1,1 -k2,2 -k3,3n "$runs" | awk '
function report(    i, j, t, n, median) {
    n = count
    # insertion sort of the walls
    for (i = 2; i <= n; i++) {
        t = walls[i]
        for (j = i - 1; j >= 1 && walls[j] > t; j--) walls[j + 1] = walls[j]
        walls[j + 1] = t
    }
    median = (n % 2) ? walls[(n + 1) / 2] : (walls[n / 2] + walls[n / 2 + 1]) / 2
    if (last <= first) { printf "ci_budget: the runs of %s %s take no time\n", stage, bench > "/dev/stderr"; bad = 1; exit 1 }
    printf "| %s | %s | %d | %.1f | %.1f | %.1f | %.1f |\n", stage, bench, n, median, total / 60, (last - first) / 60, total / (last - first)
}
BEGIN { print "| stage | bench | runs | median wall s | run minutes | span minutes | runs at once |"
        print "| --- | --- | --- | --- | --- | --- | --- |" }
{
    if ($4 < $3) { printf "ci_budget: a run of %s %s ends before it starts\n", $1, $2 > "/dev/stderr"; bad = 1; exit 1 }
    key = $1 " " $2
    if (key != previous) {
        if (previous != "") report()
        previous = key; stage = $1; bench = $2; count = 0; total = 0; first = $3; last = $4
    }
    count++; walls[count] = $4 - $3; total += $4 - $3
    if ($3 < first) first = $3
    if ($4 > last) last = $4
}
END { if (!bad && previous != "") report(); if (bad) exit 1 }'
