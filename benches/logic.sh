#!/usr/bin/env bash
set -uo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/cpu.sh"
cd "$(dirname "$0")/.."

bench=build/bin/logic-bench
if [ ! -x "$bench" ]; then
    echo "logic: $bench is missing, run make logic first" >&2
    exit 1
fi

work=${SIGNOFF_DIR:-build/logic-bench}
mkdir -p "$work"
"$bench" > "$work/logic-bench.log"
status=$?
cat "$work/logic-bench.log"
if [ "$status" -ne 0 ]; then
    echo "logic: $bench exited with status $status" >&2
    exit 1
fi
if ! grep -qE '^failures = [0-9]+$' "$work/logic-bench.log"; then
    echo "logic: $bench printed no failure count" >&2
    exit 1
fi
