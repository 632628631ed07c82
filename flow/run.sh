#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

out=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
flow_home=${FLOW_HOME:-/opt/orfs/flow}
platform=$flow_home/platforms/ihp-sg13g2
results=$out/results/ihp-sg13g2/sequencer/base
logs=$out/logs/ihp-sg13g2/sequencer/base

# Yosys's abc hangs with a long TMPDIR where TERM is unset or dumb.
export TMPDIR=/tmp

rm -rf "$out/results" "$out/logs" "$out/reports" "$out/objects"
mkdir -p "$out"

# FLOW
make -f "$flow_home/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$out" NUM_CORES=2 \
    "$logs/6_report.log" > "$out/flow.log" 2>&1 || {
    tail -n 40 "$out/flow.log" >&2
    echo "flow/run.sh: the flow failed, see $out/flow.log" >&2
    exit 1
}

# TIMING
PLATFORM_DIR=$platform RESULTS=$results SDC=flow/constraint.sdc \
    openroad -exit -no_init -threads 1 flow/timing.tcl > "$out/timing.log" 2>&1 || {
    tail -n 20 "$out/timing.log" >&2
    echo "flow/run.sh: timing failed, see $out/timing.log" >&2
    exit 1
}

python3 flow/figures.py "$out/timing.log" "$logs/5_2_route.log"
