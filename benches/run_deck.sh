#!/bin/sh
# Runs FOLDER/run.sp in ngspice into FOLDER/run.log, one thread, with the
# model loading settings of the signoff configurations, for the command
# benches that write their own deck:
#   sh benches/run_deck.sh FOLDER WHAT
# A non-zero exit or an error line of ngspice fails, with WHAT in the message.
folder=${1:?usage: sh benches/run_deck.sh FOLDER WHAT}
what=${2:?usage: sh benches/run_deck.sh FOLDER WHAT}
[ -f "$folder/run.sp" ] || { echo "$what: no deck $folder/run.sp" >&2; exit 1; }
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\nset norefvalue\n' > "$folder/.spiceinit"
cd "$folder" || exit 1
status=0
OMP_NUM_THREADS=1 ngspice -b run.sp > run.log 2>&1 || status=$?
if [ "$status" -ne 0 ] || grep -q -i -E "^error|[^a-z]error:|no such vector|not available" run.log; then
    grep -i -E "error|no such vector|not available" run.log | head -5 >&2
    echo "$what: ngspice failed (exit $status), see $folder/run.log" >&2
    exit 1
fi
