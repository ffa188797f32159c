#!/bin/sh
# From the top of the tree, after make all: sh benches/noise_sizing.sh
# Runs the window bench at tt, ss and ff, -40, 27 and 125 C, final supplies of
# 1.62, 1.8 and 1.98 V and ramps of 500 ns and 1 us (54 runs), and the
# node_caps bench at the same corners and temperatures (9 runs). Writes
# benches/window_table.csv and benches/node_caps.csv from the run folders,
# then benches/noise/process_tt.spice, _ss and _ff by benches/noise_models.tcl.
# The density table benches/noise_table.csv comes from benches/noise_table.sh.
set -e
export OMP_NUM_THREADS=1
mkdir -p build/noise_sizing
for corner in tt ss ff; do
    signoff sim signoff/bensup.toml window --corner "$corner" --at vdd=1.62,1.8,1.98 --at temp=-40,27,125 \
        --at tramp=5e-7,1e-6 -j "${JOBS:-6}" --out "build/noise_sizing/window/$corner" \
        > "build/noise_sizing/window_$corner.log" 2>&1 || { tail -5 "build/noise_sizing/window_$corner.log"; exit 1; }
    signoff sim signoff/bensup.toml node_caps --corner "$corner" --at temp=-40,27,125 -j "${JOBS:-6}" \
        --out "build/noise_sizing/node_caps/$corner" \
        > "build/noise_sizing/node_caps_$corner.log" 2>&1 || { tail -5 "build/noise_sizing/node_caps_$corner.log"; exit 1; }
done
python3 benches/run_table.py build/noise_sizing/window window \
    window_low_v window_high_v window_ns final_diff_mv > build/noise_sizing/window_table.csv
python3 benches/run_table.py build/noise_sizing/node_caps node_caps \
    c_self_ff c_couple_ff c_self_qb_ff c_couple_qb_ff > build/noise_sizing/node_caps.csv
mv build/noise_sizing/window_table.csv build/noise_sizing/node_caps.csv benches/
tclsh benches/noise_models.tcl
