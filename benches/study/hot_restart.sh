#!/bin/sh
# The hot restart study's runs on bensup_array, one die and one condition a run,
# for a signoff bench with
#   command = "sh benches/study/hot_restart.sh", cell = "bensup_array"
# It writes the determinism bench (benches/determinism.sp: two power-ups in one
# run, bits of both, their repeat, the state at each edge) with the study's
# ideal sources for one step added, and runs it. The ideal sources live here
# and in the run's deck only, never in a cell.
#   step 0  the array's own power-up; records VDDA, CI and CLAMP of the first
#           power-up into $HOT_RESTART_RECORD for the steps after it
#   step 1  the recorded VDDA and CI replayed by sources on VDDA and on the
#           clamp's gate CI, at both edges, with the header's gate G on VDD
#   step 2  a linear VDDA ramp of the recorded 10 to 90 % rise (0 to VDD in
#           rise / 0.8), starting DELAY after the recorded release (CLAMP
#           below VDD / 2), with G on VDD and CI high until the ramp starts;
#           VDDA falls to 0 V over 10 ns where the recorded VDDA fell
#   step 3  step 2 with every wordline at 0 V from time 0 and every storage
#           node of the 256 cells held at 0 V by a switch until the ramp starts
#           and again from 100 ns after VDDA has fallen
#   step 4  the array's own power-up with every bitline tied to VDDA
#   step 5  the array's own power-up with every bitline tied to VSS
# The record of a die is found by temperature, supply, tvdd, thold and seed,
# so step 0 runs first at each condition. Parameters (signoff --at): step,
# tvdd, thold, delay (step 2 and 3, 50 ns unless set). It prints the bench's
# figures, the record's release, start, rise and fall, and for steps 2 and 3
# the ramp's start and length.
set -e
root=$(pwd)
deck=$root/benches/determinism.sp
for name in SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP SIGNOFF_VDD SIGNOFF_STEP HOT_RESTART_RECORD; do
    eval "value=\${$name:-}"
    [ -n "$value" ] || { echo "hot_restart: $name is not set" >&2; exit 1; }
done
for file in "$deck" "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST"; do
    [ -f "$file" ] || { echo "hot_restart: no file $file" >&2; exit 1; }
done
# signoff passes a swept parameter as 2.0
step=${SIGNOFF_STEP%.0}
# a run without mismatch has no seed
seed=${SIGNOFF_SEED:-nominal}
case "$step" in
    0|1|2|3|4|5) ;;
    *) echo "hot_restart: no step $step" >&2; exit 1 ;;
esac
tvdd=${SIGNOFF_TVDD:-100e-6}
thold=${SIGNOFF_THOLD:-100e-9}
delay=${SIGNOFF_DELAY:-50e-9}
vdd=$SIGNOFF_VDD
# the power-up and off times of the bench, from its parameter line
params=$(sed -n 2p "$deck")
case "$params" in
    ".param tvdd=100u thold=100n tpu=5u toff=1u "*) tpu=5e-6; toff=1e-6 ;;
    *) echo "hot_restart: the second line of $deck is not the parameter line it expects" >&2; exit 1 ;;
esac
[ "$(tail -n 1 "$deck")" = ".end" ] || { echo "hot_restart: $deck does not end in .end" >&2; exit 1; }
mkdir -p "$HOT_RESTART_RECORD"
record=$HOT_RESTART_RECORD/vdda_t${SIGNOFF_TEMP}_v${vdd}_r${tvdd}_h${thold}_s${seed}.txt
if [ "$step" != 0 ] && [ ! -s "$record" ]; then
    echo "hot_restart: no record $record of step 0 at this condition" >&2
    exit 1
fi
forcing=$SIGNOFF_DIR/forcing.spice
: > "$forcing"

# PWL sources from the record: columns time VDDA time CI time CLAMP, as wrdata
# writes them. Both power-ups get the first one's waveform, from its edge s0
# to the second edge s1. A record that ends before s1, or finds no release,
# no 10 or 90 % crossing or no fall, fails.
if [ "$step" = 1 ] || [ "$step" = 2 ] || [ "$step" = 3 ]; then
    awk -v tvdd="$tvdd" -v thold="$thold" -v tpu="$tpu" -v toff="$toff" -v vdd="$vdd" -v step="$step" \
        -v delay="$delay" -v out="$forcing" -v figures="$SIGNOFF_DIR/forcing.figures" \
        -f "$root/benches/study/hot_restart_pwl.awk" "$record" \
        || { echo "hot_restart: the record $record gives no sources" >&2; exit 1; }
fi
case "$step" in
    3)
        {
            for line in 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 db dt; do
                echo "VWL$line xdut.wl$line 0 0"
            done
            echo ".model hold_switch sw vt=0.5 vh=0.1 ron=10 roff=1e16"
            for row in 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15; do
                for column in 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15; do
                    echo "SQ${row}_$column xdut.xa_q_${row}_$column 0 hold 0 hold_switch"
                    echo "SQB${row}_$column xdut.xa_qb_${row}_$column 0 hold 0 hold_switch"
                done
            done
        } >> "$forcing"
        ;;
    4|5)
        if [ "$step" = 4 ]; then to=xdut.vdda; else to=0; fi
        for column in 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15; do
            echo "VBL$column bl$column $to 0"
            echo "VBLB$column blb$column $to 0"
        done >> "$forcing"
        ;;
esac

{
    head -n 1 "$deck"
    cat "$SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    sed -e '1d' -e '$d' "$deck"
    echo ".include $forcing"
    if [ "$step" = 0 ]; then
        echo ".control"
        echo "wrdata $record v(xdut.vdda) v(xdut.xsw_ci) v(xdut.clamp)"
        echo ".endc"
    fi
    # after the bench's own line, so that these values are the ones used
    echo ".param tvdd=$tvdd thold=$thold"
    echo ".end"
} > "$SIGNOFF_DIR/run.sp"
sh "$root/benches/run_deck.sh" "$SIGNOFF_DIR" "hot_restart: step $step" || exit 1
cd "$SIGNOFF_DIR"
if [ "$step" = 0 ]; then
    [ -s "$record" ] || { echo "hot_restart: step 0 wrote no record $record" >&2; exit 1; }
    awk -v tvdd="$tvdd" -v thold="$thold" -v tpu="$tpu" -v toff="$toff" -v vdd="$vdd" -v step=0 \
        -v delay="$delay" -v out=/dev/null -v figures="$SIGNOFF_DIR/forcing.figures" \
        -f "$root/benches/study/hot_restart_pwl.awk" "$record" \
        || { echo "hot_restart: the record $record is not complete" >&2; exit 1; }
fi
figures=$(grep -E '^[a-z_][a-z0-9_]* += [-+0-9.eE]+$' run.log || true)
echo "$figures" | grep -q '^differing_bits ' || { echo "hot_restart: no differing_bits, see $SIGNOFF_DIR/run.log" >&2; exit 1; }
echo "$figures"
if [ -s "$SIGNOFF_DIR/forcing.figures" ]; then
    cat "$SIGNOFF_DIR/forcing.figures"
fi
