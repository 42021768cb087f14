#!/bin/sh
set -e
cd "$(dirname "$0")/.."
FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
export FLOW_HOME
python3 -c 'from mobdram import logic; logic.check_timing()'
rm -rf build/flow
mkdir -p build/flow
cd build/flow
flow="make -f $FLOW_HOME/Makefile DESIGN_CONFIG=../../flow/config.mk"
if ! $flow finish >flow.log 2>&1; then
    tail -n 40 flow.log
    echo "flow: the OpenROAD flow failed, see build/flow/flow.log" >&2
    exit 1
fi
if ! $flow run RUN_SCRIPT=../../flow/corners.tcl >corners.log 2>&1; then
    tail -n 40 corners.log
    echo "flow: the per-corner reports failed, see build/flow/corners.log" >&2
    exit 1
fi
cd ../..
python3 -m mobdram.flow build/flow
