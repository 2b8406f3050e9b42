#!/bin/sh
# ==============================================================================
# run.sh   Build and run the trim logic testbench
# ==============================================================================

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# Build
if ! iverilog -g2012 -Wall -o "$work/tb.vvp" \
        "$root/rtl/aveloq_trim.sv" "$here/tb_aveloq_trim.sv"; then
    echo "0 passed, 1 failed"
    exit 1
fi

# Run
vvp -n "$work/tb.vvp" > "$work/run.log" 2>&1
status=$?
grep -v '\$finish called' "$work/run.log"

# Verdict
# A crash or a missing summary counts as one failure.
summary=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$work/run.log" | tail -n 1)
if [ -z "$summary" ]; then
    echo "0 passed, 1 failed"
    exit 1
fi
failed=$(echo "$summary" | sed 's/.* \([0-9]*\) failed$/\1/')
if [ "$status" -ne 0 ] || [ "$failed" -ne 0 ]; then
    exit 1
fi
exit 0
