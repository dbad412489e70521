#!/usr/bin/env bash
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"

: "${FLOW_HOME:?is not set, it must name the flow folder of OpenROAD-flow-scripts}"

work="${1:-${SIGNOFF_DIR:-}}"
[ -n "$work" ] || { echo "usage: flow/run.sh WORK_DIR (or set SIGNOFF_DIR)" >&2; exit 2; }
work="$(realpath -m "$work")"
case "$work/" in
    "$(realpath -m "$FLOW_HOME")"/*) echo "error: the work folder must lie outside $FLOW_HOME" >&2; exit 2;;
esac
mkdir -p "$work"

for tool in make yosys openroad klayout python3; do
    command -v "$tool" >/dev/null || { echo "error: $tool is not installed" >&2; exit 1; }
done

# the flow's tools from the PATH, not from an ORFS build tree
export YOSYS_EXE="$(command -v yosys)"
export OPENROAD_EXE="$(command -v openroad)"
export KLAYOUT_CMD="$(command -v klayout)"

# each run starts from an empty flow folder
rm -rf "$work/orfs"
mkdir -p "$work/orfs"

cd "$work/orfs"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work/orfs" finish \
    > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log" >&2; echo "error: flow failed, see $work/flow.log" >&2; exit 1; }

cd "$root"
python3 -m alec.flow_report "$work/orfs"
