#!/usr/bin/env bash
# Build, run the unit tests and the accuracy gates, sign off both kits and print the open items
set -uo pipefail
cd "$(dirname "$0")/.."

export CCACHE_DIR=$PWD/build/ccache
passed=0
failed=0
step() {
    local name=$1
    shift
    echo "== $name"
    if "$@"; then
        passed=$((passed + 1))
        echo "== $name: passed"
    else
        failed=$((failed + 1))
        echo "== $name: FAILED"
    fi
}

bash scripts/build.sh || { echo "build failed"; echo "0 passed, 1 failed"; exit 1; }

step "unit tests" ctest --test-dir build --output-on-failure -j "$(nproc)"
for kit in sky130 sg13g2; do
    step "decks of the committed $kit tables" build/shift-lens tables --kit "$kit"
    step "recovery gate on $kit with a fresh sample" build/shift-lens recovery --kit "$kit" --sample --gate
done
for kit in sky130 sg13g2; do
    step "signoff on $kit" signoff run "signoff/$kit.toml"
done

echo "== open items (signoff/pending)"
cat signoff/pending

echo "steps: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
