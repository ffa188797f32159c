#!/bin/sh
# From the top of the tree:
#   sh benches/study/probe17_runs.sh CONDITION ... > LOG
# Each condition is 8 dies (seeds 1 to 8) in build/probe17_runs/CONDITION.
# The coupled schematic (cc_*) takes its added coupling in fF from COUPLING,
# for example COUPLING="cq_vdd_ff=0.040 cqb_vss_ff=0.031".
set -e
export OMP_NUM_THREADS=1
magicrc=$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
config=signoff/probe17.toml
dies=${DIES:-8}
jobs=${JOBS:-5}

# LAYOUT AND SCHEMATIC OF THE 17X17 PROBE
mkdir -p build/probe17 build/probe17_runs
magic -dnull -noconsole -rcfile "$magicrc" tools/probe17_layout.tcl > build/probe17/layout.log 2>&1 \
    || { tail -20 build/probe17/layout.log; exit 1; }
tclsh tools/probe17_netlist.tcl build/probe17

for condition in "$@"; do
    case $condition in
        ext_1us_27)        args="probe17 --at temp=27 --at tramp=1e-6 --at tmax=1e-9" ;;
        ext_1us_27_05)     args="probe17 --at temp=27 --at tramp=1e-6 --at tmax=5e-10" ;;
        ext_1us_27_blvdd)  args="probe17 --at temp=27 --at tramp=1e-6 --at tmax=1e-9 --at blvdd=1" ;;
        ext_200ns_m40_1)   args="probe17 --at temp=-40 --at tramp=2e-7 --at tmax=1e-9" ;;
        ext_200ns_m40_02)  args="probe17 --at temp=-40 --at tramp=2e-7 --at tmax=2e-10" ;;
        ext_200ns_m40_01)  args="probe17 --at temp=-40 --at tramp=2e-7 --at tmax=1e-10" ;;
        ext_200ns_m40_005) args="probe17 --at temp=-40 --at tramp=2e-7 --at tmax=5e-11" ;;
        ext_200ns_m40_0025) args="probe17 --at temp=-40 --at tramp=2e-7 --at tmax=2.5e-11" ;;
        sch_1us_27)        args="probe17 --schematic --at temp=27 --at tramp=1e-6 --at tmax=1e-9" ;;
        sch_1us_27_05)     args="probe17 --schematic --at temp=27 --at tramp=1e-6 --at tmax=5e-10" ;;
        cc_1us_27)
            if [ -z "$COUPLING" ]; then
                echo "probe17_runs: cc_1us_27 needs COUPLING" >&2
                exit 2
            fi
            args="probe17_cc --schematic --at temp=27 --at tramp=1e-6 --at tmax=1e-9"
            for one in $COUPLING; do
                args="$args --at $one"
            done
            ;;
        *)
            echo "probe17_runs: no condition $condition" >&2
            exit 2
            ;;
    esac
    out=build/probe17_runs/$condition
    start=$(date +%s)
    echo "signoff sim $config $args --samples $dies --corner tt -j $jobs --out $out"
    signoff sim $config $args --samples "$dies" --corner tt -j "$jobs" --out "$out"
    echo "${condition}_wall_s = $(( $(date +%s) - start ))"
    python3 benches/study/probe17_bits.py "$out"
done
