#!/usr/bin/env bash
# Run a command that must fail and name a text in its messages
set -uo pipefail
expected=$1
shift
echo "running: $*"
output=$("$@" 2>&1)
status=$?
echo "$output" | tail -5
if [ "$status" -eq 0 ]; then
    echo "FAIL: exit status 0, expected a failure"
    exit 1
fi
if ! grep -qF -- "$expected" <<<"$output"; then
    echo "FAIL: exit status $status, but the output does not name $expected"
    exit 1
fi
echo "failed as expected (exit $status), naming $expected"
