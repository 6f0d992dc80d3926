#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh  stock OpenROAD flow on the Boxtick logic
# ----------------------------------------------------------------------------
set -euo pipefail

here="$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)"
work="$(mkdir -p "${1:-$here/../build/flow}" && cd "${1:-$here/../build/flow}" && pwd)"
shift || true

# Yosys's abc hangs under a long TMPDIR or a dumb terminal.
export TMPDIR=/tmp
export TERM="${TERM:-xterm}"
[ "$TERM" = dumb ] && export TERM=xterm

# A make above this one (make test runs with -j2) hands its job server down, and the flow's steps
# then race ("No rule to make target 2_1_floorplan.sdc"); NUM_CORES sets the flow's own parallelism.
unset MAKEFLAGS MFLAGS MAKELEVEL

cd "$work"
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-3}" "$@"
