#!/bin/sh
# Runs one deck of the noise benches for a signoff bench with
#   command = "sh benches/noise_run.sh DECK", cell = "bitcell_probe"
# A deck cannot see its process, and the noise sizing is per process, so this
# script writes the deck for the run: the deck's title line, signoff's header
# (models, temperature, seed, supply), the extracted cell, the generated noise
# sizing of SIGNOFF_PROCESS, the noise subcircuits, the step and window of
# SIGNOFF_TEMP, then the rest of the deck. It prints every "name = number"
# line that the deck prints, and fails on a missing table, an ngspice error or
# a deck that prints nothing.
set -e
deck=${1:?usage: sh benches/noise_run.sh DECK}
root=$(pwd)
for name in SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_PROCESS SIGNOFF_TEMP; do
    eval "value=\${$name:-}"
    [ -n "$value" ] || { echo "noise_run: $name is not set" >&2; exit 1; }
done
case "$SIGNOFF_TEMP" in
    -40|-40.0) tag=m40 ;;
    27|27.0) tag=27 ;;
    125|125.0) tag=125 ;;
    *) echo "noise_run: no noise step at $SIGNOFF_TEMP C" >&2; exit 1 ;;
esac
sizing=$root/benches/noise/process_$SIGNOFF_PROCESS.spice
for file in "$deck" "$sizing" "$root/benches/noise/storage_noise.spice" "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST"; do
    [ -f "$file" ] || { echo "noise_run: no file $file" >&2; exit 1; }
done
{
    head -n 1 "$deck"
    cat "$SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $sizing"
    echo ".include $root/benches/noise/storage_noise.spice"
    echo ".param noise_step = {noise_step_$tag}"
    echo ".param window_low = {window_low_$tag} window_high = {window_high_$tag}"
    tail -n +2 "$deck"
} > "$SIGNOFF_DIR/run.sp"
sh "$root/benches/run_deck.sh" "$SIGNOFF_DIR" "noise_run: $deck" || exit 1
cd "$SIGNOFF_DIR"
figures=$(grep -E '^[a-z_][a-z0-9_]* = [-+0-9.eE]+$' run.log || true)
[ -n "$figures" ] || { echo "noise_run: $deck printed no figure, see $SIGNOFF_DIR/run.log" >&2; exit 1; }
echo "$figures"
