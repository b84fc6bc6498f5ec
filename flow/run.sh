#!/usr/bin/env bash
# Stock OpenROAD flow on the sequencer, then its slack at the slow and fast corners and the routing violations.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
export BONHOLD_ROOT=$root
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-4}

# with --report, the block that make built and the macro holds is judged as it is
if [ "${1:-}" != "--report" ]; then
    # a parallel make above would hand the stock flow its jobserver, and the flow's stages must run in order
    unset MAKEFLAGS MFLAGS MAKELEVEL
    rm -rf "$work"
    mkdir -p "$work"
    make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" FLOW_HOME="$FLOW_HOME" > "$work/flow.log" 2>&1 || {
        tail -n 30 "$work/flow.log" >&2
        echo "flow: the stock flow failed, see $work/flow.log" >&2
        exit 1
    }
fi

results=$work/results/ihp-sg13g2/seq/base
logs=$work/logs/ihp-sg13g2/seq/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.sdc"; do
    [ -s "$file" ] || { echo "flow: $file is missing" >&2; exit 1; }
done

# violations left by the detailed router, and antenna faults
route_log=$logs/5_2_route.log
[ -s "$route_log" ] || { echo "flow: $route_log is missing" >&2; exit 1; }
drc=$(grep -Eo 'Number of violations = [0-9]+' "$route_log" | tail -n 1 | grep -Eo '[0-9]+$' || true)
[ -n "$drc" ] || { echo "flow: no violation count in $route_log" >&2; exit 1; }
antenna=$(grep -hEo 'Found [0-9]+ net violations' "$route_log" | tail -n 1 | grep -Eo '[0-9]+' | head -n 1 || true)
[ -n "$antenna" ] || { echo "flow: no antenna check in $route_log" >&2; exit 1; }
echo "route_drc = $drc"
echo "antenna_nets = $antenna"
echo "violations = $((drc + antenna))"

lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
for corner in slow fast; do
    case $corner in
        slow) file=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) file=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    out=$(STA_LIB=$file STA_ODB=$results/6_final.odb STA_SPEF=$results/6_final.spef STA_SDC=$root/flow/seq.sdc \
        openroad -no_init -exit "$root/flow/sta.tcl" 2>&1) || { echo "$out" >&2; exit 1; }
    setup=$(echo "$out" | sed -n 's/^setup_ns = //p')
    hold=$(echo "$out" | sed -n 's/^hold_ns = //p')
    [ -n "$setup" ] && [ -n "$hold" ] || { echo "$out" >&2; echo "flow: no slack at the $corner corner" >&2; exit 1; }
    echo "setup_${corner}_ns = $setup"
    echo "hold_${corner}_ns = $hold"
    awk -v a="$setup" -v b="$hold" -v c="$corner" 'BEGIN { printf "slack_%s_ns = %s\n", c, (a < b ? a : b) }'
done
