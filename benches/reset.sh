#!/usr/bin/env bash
set -uo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/cpu.sh"
cd "$(dirname "$0")/.."

work=${SIGNOFF_DIR:-build/reset}
mkdir -p "$work"
if ! iverilog -g2012 -o "$work/reset.vvp" -s reset_tb tb/reset_tb.sv rtl/*.sv; then
    echo "reset: Icarus could not compile the logic" >&2
    exit 1
fi
vvp -n "$work/reset.vvp" > "$work/reset.log"
status=$?
grep -v '\$finish called' "$work/reset.log"

# A simulation that stops early can still exit 0, so the closing line is required.
if [ "$status" -ne 0 ] || ! grep -qx 'reset test complete' "$work/reset.log"; then
    echo "reset: the simulation did not reach its end (status $status)" >&2
    exit 1
fi
