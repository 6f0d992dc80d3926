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

cd "$work"
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-3}" "$@"
