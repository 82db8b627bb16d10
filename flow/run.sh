#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

root=$PWD
work=$root/build/flow
results=$work/results/sky130hd/align/base

orfs() {
    make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@"
}

# a fresh run, so that no figure comes from an earlier layout
rm -rf "$work"
mkdir -p "$work"

if ! orfs finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow: the stock flow failed, see $work/flow.log" >&2
    exit 1
fi
for file in 6_final.odb 6_final.gds 6_final.spef; do
    if [ ! -s "$results/$file" ]; then
        echo "flow: no $file in $results" >&2
        exit 1
    fi
done

# the corners that the flow repaired, one openroad session each
for corner in slow fast; do
    key=${corner^^}_LIB_FILES
    liberty=$(orfs -s "print-$key" | sed -n "s/^$key: //p")
    if [ ! -f "$liberty" ]; then
        echo "flow: $key is '$liberty', not one Liberty file" >&2
        exit 1
    fi
    if ! FLOW_CORNER=$corner FLOW_LIBERTY=$liberty FLOW_RESULTS=$results FLOW_SDC=$root/flow/align.sdc \
        FLOW_REPORT=$work/timing_$corner.rpt openroad -no_init -threads 2 -exit flow/signoff.tcl \
        > "$work/timing_$corner.log" 2>&1; then
        tail -n 20 "$work/timing_$corner.log" >&2
        echo "flow: timing at the $corner corner failed" >&2
        exit 1
    fi
done

python3 -m astpipe.flow_report "$work"
