#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build}/flow")
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

fail() {
    tail -n 30 "$1" >&2
    echo "flow: $2, see $1" >&2
    exit 1
}

rm -rf "$work"
mkdir -p "$work/home"
cd "$work"

# KLayout keeps its settings under HOME, so HOME moves into the work folder
export HOME="$work/home"
export PYTHONDONTWRITEBYTECODE=1

# STOCK FLOW
start=$SECONDS
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" finish \
    > flow.log 2>&1 || fail "$work/flow.log" "the stock flow failed"
elapsed=$((SECONDS - start))

# ONE CORNER A SESSION
results="$work/results/sky130hd/olosh_sequencer/base"
liberty="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd"
rules="$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A"

corner() {  # name, Liberty corner, extraction rules
    local reports="$work/corners/$1"
    mkdir -p "$reports"
    (cd "$reports" && CORNER_REPORTS="$reports" CORNER_ODB="$results/6_final.odb" \
        CORNER_LIBERTY="${liberty}__$2.lib" CORNER_RULES="$rules.$3.calibre" \
        CORNER_SDC="$root/flow/olosh_sequencer.sdc" \
        openroad -no_init -exit -threads 2 "$root/flow/corner.tcl" > corner.log 2>&1) \
        || fail "$reports/corner.log" "the $1 corner's reports failed"
}

# ACTIVITY
# The routed netlist runs two refreshes at interval 6 on the kit's functional
# cell models, and the typical corner reads its VCD beside the vectorless figure.
activity="$work/activity"
models="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
mkdir -p "$activity"
(cd "$activity" && iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s olosh_sequencer_activity -o activity.vvp \
    "$models/primitives.v" "$models/sky130_fd_sc_hd.v" "$results/6_final.v" "$root/tb/olosh_sequencer_activity.sv" \
    && vvp -n activity.vvp) > "$activity/activity.log" 2>&1 \
    || fail "$activity/activity.log" "the routed netlist's activity run failed"
test -s "$activity/activity.vcd" || fail "$activity/activity.log" "no VCD written"

corner slow ss_100C_1v60 max
corner fast ff_n40C_1v95 min
CORNER_VCD="$activity/activity.vcd" CORNER_VCD_SCOPE=olosh_sequencer_activity/sequencer \
    corner typical tt_025C_1v80 nom

# FIGURES
cd "$root"
python3 -m olosh.flow "$work"
echo "flow_time_s = $elapsed"
