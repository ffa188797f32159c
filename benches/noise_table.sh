#!/bin/sh
# From the top of the tree, after make all: sh benches/noise_table.sh
# Runs benches/noise_density.sp on the extracted bitcell_probe at tt, ss and
# ff, -40, 27 and 125 C, and supplies of 0.3 to 1.8 V in steps of 0.1 V, and
# writes benches/noise_table.csv from the run folders.
set -e
export OMP_NUM_THREADS=1
supplies=0.3,0.4,0.5,0.6,0.7,0.8,0.9,1.0,1.1,1.2,1.3,1.4,1.5,1.6,1.7,1.8
mkdir -p build/noise_table
for corner in tt ss ff; do
    signoff sim signoff/bensup.toml noise_density --corner "$corner" --at vdd="$supplies" \
        --at temp=-40,27,125 -j "${JOBS:-6}" --out "build/noise_table/$corner" > "build/noise_table/$corner.log" 2>&1 \
        || { tail -5 "build/noise_table/$corner.log"; exit 1; }
done
python3 benches/noise_table.py build/noise_table > benches/noise_table.csv
