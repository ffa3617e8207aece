#!/usr/bin/env bash
# Runs each test target named on the command line and sums their "N passed, N failed" lines.
set -uo pipefail
mkdir -p build/test-logs
passed=0
failed=0
for target in "$@"; do
    log=build/test-logs/$target.log
    make --no-print-directory "$target" 2>&1 | tee "$log"
    status=${PIPESTATUS[0]}
    summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log" | tail -n 1)
    if [ -z "$summary" ]; then
        echo "test: $target printed no summary (exit $status), counted as one failure" >&2
        failed=$((failed + 1))
        continue
    fi
    read -r p _ f _ <<< "$summary"
    passed=$((passed + p))
    failed=$((failed + f))
    if [ "$status" -ne 0 ] && [ "$f" -eq 0 ]; then
        echo "test: $target exited $status with no failed test, counted as one failure" >&2
        failed=$((failed + 1))
    fi
done
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
