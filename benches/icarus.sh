#!/usr/bin/env bash
set -euo pipefail

if [ $# -lt 3 ]; then
    echo "usage: $0 BENCH.sv RTL.sv FIGURE..." >&2
    exit 2
fi
bench=$(realpath "$1")
rtl=$(realpath "$2")
shift 2
: "${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"

name=$(basename "$bench" .sv)
cd "$SIGNOFF_DIR"
iverilog -g2012 -o "$name.vvp" "$bench" "$rtl"

status=0
vvp -N "$name.vvp" > "$name.log" || status=$?
cat "$name.log"
if [ "$status" -ne 0 ]; then
    echo "error: vvp exited with $status" >&2
    exit 1
fi

# each figure once, as a whole line with an integer
for figure in "$@"; do
    count=$(grep -cE "^$figure = [0-9]+$" "$name.log" || true)
    if [ "$count" -ne 1 ]; then
        echo "error: $figure printed $count times as an integer in $name.log" >&2
        status=1
    fi
done
exit $status
