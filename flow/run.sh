#!/bin/sh
# Self-test place and route

set -e
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
flow="make -C $FLOW_HOME DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work NUM_CORES=${NUM_CORES:-2}"

# Start from an empty work folder
echo "flow: self_test in $work"
$flow clean_all

# Run the stock flow to the routed layout
$flow finish
echo "flow: done"
