#!/usr/bin/env bash
# ctrl through the stock OpenROAD flow on sky130hd, into build/flow
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the folder of the process kits}"

work="$PWD/build/flow"
mkdir -p "$work"

# abc hangs where TMPDIR is long or TERM is unset or dumb
unset TMPDIR
if [ -z "${TERM:-}" ] || [ "$TERM" = dumb ]; then export TERM=xterm; fi

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" "${@:-finish}"
