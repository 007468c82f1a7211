#!/bin/sh
# usage: flow/run.sh [work folder], default build/flow/run
set -eu

flow_dir=$(cd "$(dirname "$0")" && pwd)
work=${1:-$flow_dir/../build/flow/run}
: "${FLOW_HOME:?FLOW_HOME is not set}"

# start from nothing, so that make redoes every step
mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

exec make -C "$FLOW_HOME" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" \
  NUM_CORES=2 finish
