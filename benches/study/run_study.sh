#!/bin/sh
# sh benches/study/run_study.sh DECK [-D name=value ...] > LOG
# DECK is a deck of this folder by name (remanence) or any deck by path.
set -e
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
deck=$1
shift
if [ -f "$deck" ]; then
    deck=$(cd "$(dirname "$deck")" && pwd)/$(basename "$deck")
else
    deck=$here/$deck.sp
fi
work=$(mktemp -d /tmp/bensup_study.XXXXXX)
trap 'rm -rf "$work"' EXIT
cd "$work"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > .spiceinit
tclsh "$root/tools/kit_header.tcl" tt_mm > study_tt_mm.spice
OMP_NUM_THREADS=1 ngspice -b "$@" "$deck"
