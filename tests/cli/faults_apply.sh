#!/usr/bin/env bash
# Planted faults that still apply
# usage: faults_apply.sh SOURCE_DIR
set -uo pipefail
cd "$1" || exit 2

# Try every patch on the tree as it is, without changing it
status=0
count=0
for patch in tests/faults/*.patch; do
    [ -e "$patch" ] || { echo "faults_apply: no patch in tests/faults"; exit 1; }
    count=$((count + 1))
    if head -1 "$patch" | grep -q "^Deliberate test bug" && patch -p1 --dry-run --batch -s < "$patch" > /dev/null; then
        echo "faults_apply: $patch applies"
    else
        echo "faults_apply: $patch does not apply, or its first line does not say it is a deliberate test bug"
        status=1
    fi
done
echo "faults_apply: $count patches"
exit "$status"
