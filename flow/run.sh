#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# abc hangs with a long TMPDIR or a dumb terminal
export TMPDIR=/tmp
export TERM=${TERM:-xterm}
[ "$TERM" = dumb ] && export TERM=xterm

make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    GEMLINE_ROOT="$root" \
    WORK_HOME="$work" \
    NUM_CORES="${FLOW_CORES:-2}" \
    "${@:-finish}"
