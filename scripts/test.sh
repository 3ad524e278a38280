#!/usr/bin/env bash
# Install, build, run the unit tests and the accuracy gates, sign off both kits and print the open items
set -uo pipefail
cd "$(dirname "$0")/.."

export CCACHE_DIR=$PWD/build/ccache
passed=0
failed=0

# Set cpu to the CPU seconds of every finished child of this shell, user and system. The builtin
# must run in this shell, not in a pipe or a command substitution, which would report a subshell's.
times_file=$(mktemp)
trap 'rm -f "$times_file"' EXIT
cpu=0
cpu_seconds() {
    times > "$times_file"
    cpu=$(awk 'NR == 2 { split($1, user, /[ms]/); split($2, kernel, /[ms]/)
                         printf "%d", user[1] * 60 + user[2] + kernel[1] * 60 + kernel[2] }' "$times_file")
}

# Run a step and print its wall and CPU time
step() {
    local name=$1
    shift
    echo "== $name"
    local start=$SECONDS
    cpu_seconds
    local cpu_start=$cpu
    if "$@"; then
        passed=$((passed + 1))
        cpu_seconds
        echo "== $name: passed ($((SECONDS - start)) s, CPU $((cpu - cpu_start)) s)"
    else
        failed=$((failed + 1))
        cpu_seconds
        echo "== $name: FAILED ($((SECONDS - start)) s, CPU $((cpu - cpu_start)) s)"
    fi
}

# Run a function once a kit, both at once, each into its own log, and print the logs in kit order.
# One kit alone leaves cores idle in its serial tails, such as the slowest faulted copy.
side_by_side() {
    local name=$1 logs=build/side-by-side
    mkdir -p "$logs"
    local pids=() status=0 kit k=0
    for kit in sky130 sg13g2; do
        "$name" "$kit" >"$logs/$name-$kit.log" 2>&1 &
        pids+=($!)
    done
    for kit in sky130 sg13g2; do
        echo "-- $name $kit"
        wait "${pids[k]}" || { echo "-- $name $kit: FAILED"; status=1; }
        cat "$logs/$name-$kit.log"
        k=$((k + 1))
    done
    return "$status"
}

stop_unless_passed() {
    [ "$failed" -eq 0 ] || { echo "steps: $passed passed, $failed failed"; exit 1; }
}
step "installing the packages" bash scripts/install-deps.sh
stop_unless_passed
step "build" bash scripts/build.sh
stop_unless_passed

# Every result of this run is simulated in it. The cache starts empty, the gates fill it, and the
# signoff benches and fault copies read it, so each deck runs once.
export SHIFTLENS_CACHE=$PWD/build/test-cache
rm -rf "$SHIFTLENS_CACHE"
mkdir -p "$SHIFTLENS_CACHE"
echo "test-cache: $SHIFTLENS_CACHE, emptied"

step "unit tests, each removing its own folders" \
    bash tests/cli/left_folders.sh build/test-tmp ctest --test-dir build --output-on-failure -j "$(nproc)"

# Build the unit tests with ASan and UBSan in build/sanitize and run them all. The libstdc++
# assertions are on because ASan cannot see a read of a string's terminating zero. Reports go
# to files, so that one from a test that must fail anyway still fails the step.
sanitized_unit_tests() {
    local folder=build/sanitize
    local reports=$PWD/$folder/reports
    local sanitizers="-fsanitize=address,undefined -fno-sanitize-recover=all"
    cmake -S . -B "$folder" -DCMAKE_BUILD_TYPE=Debug \
        -DCMAKE_CXX_FLAGS="-O1 $sanitizers -fno-omit-frame-pointer -g -D_GLIBCXX_ASSERTIONS" \
        -DCMAKE_EXE_LINKER_FLAGS="$sanitizers" >/dev/null || return 1
    cmake --build "$folder" -j "$(nproc)" || return 1

    # Run with an empty report folder
    rm -rf "$reports"
    mkdir -p "$reports"
    ASAN_OPTIONS="detect_leaks=1:log_path=$reports/asan" \
        UBSAN_OPTIONS="halt_on_error=1:print_stacktrace=1:log_path=$reports/ubsan" \
        bash tests/cli/left_folders.sh "$folder/test-tmp" ctest --test-dir "$folder" --output-on-failure -j "$(nproc)"
    local status=$?

    # Fail on any report
    local found=("$reports"/*)
    if [ -e "${found[0]}" ]; then
        cat "${found[@]}"
        echo "sanitizer reports in $reports: ${#found[@]}"
        return 1
    fi
    return "$status"
}

# Start the sanitized unit tests beside the gates and sign-off, all bound by CPU, because each alone
# leaves cores idle in its serial stretches. Their log is printed by the step that waits for them.
mkdir -p build/side-by-side
sanitizer_log=build/side-by-side/sanitized-unit-tests.log
(
    start=$SECONDS
    sanitized_unit_tests
    status=$?
    echo "sanitized unit tests: ended with status $status after $((SECONDS - start)) s"
    exit "$status"
) >"$sanitizer_log" 2>&1 &
sanitizer_pid=$!
trap 'kill "$sanitizer_pid" 2>/dev/null; rm -f "$times_file"' EXIT
echo "unit tests under AddressSanitizer and UBSan: started beside the gates and sign-off, log in $sanitizer_log"
wait_for_sanitizer() {
    wait "$sanitizer_pid"
    local status=$?
    cat "$sanitizer_log"
    return "$status"
}

for kit in sky130 sg13g2; do
    step "decks of the committed $kit tables" build/shift-lens tables --kit "$kit"
done
recovery_gate() { build/shift-lens recovery --kit "$1" --sample --gate --work "build/recovery-runs/$1"; }
step "recovery gates of both kits side by side: both gated pairs with a fresh sample, every chain table's zero-shift point and each pair's 21-stage ring gate" \
    side_by_side recovery_gate
# Rank and sweep every pair afresh, compare with the committed reports and data, and hold
# signoff/pending to the pairs that miss the sweep's bound
rank_and_sweep() {
    local kit=$1 out=build/rank-sweep
    mkdir -p "$out"
    build/shift-lens rank --kit "$kit" --report "$out/rank-$kit.md" --sweep "$out" --pending signoff/pending |
        grep -E '^(sweep_|pending)' || return 1
    local status=0
    for file in "rank-$kit.md" "sweep-$kit.md" "sweep/$kit-pairs.csv" "sweep/$kit-histograms.csv"; do
        diff -u "reports/$file" "$out/$file" || status=1
    done
    return "$status"
}
for kit in sky130 sg13g2; do
    step "ranking and sweep with tester error of the $kit pairs, written afresh and compared with reports/, and the sweep's misses in signoff/pending" \
        rank_and_sweep "$kit"
done
for kit in sky130 sg13g2; do
    step "Liberty of the $kit monitor cells at tt, written into build/lib from the committed arc tables, whose sample is simulated afresh" \
        build/shift-lens liberty --kit "$kit" --from-tables --sample --work "build/liberty-runs/$kit"
done
# Run the wire gate afresh, compare its outputs with the committed ones but for the lines that name
# the run, and read both SPEF files in OpenSTA against the segments' own capacitance and Elmore delay
wire_gate() {
    local kit=$1 out=build/wires/$1
    build/shift-lens wires --kit "$kit" --work "build/wire-runs/$kit" -o build/wires || return 1
    local status=0
    local pairs=("reports/wires-$kit.md" "$out/wires-$kit.md"
                 "reports/wires/wires-$kit.csv" "$out/wires-$kit.csv"
                 "lib/$kit/tt/wires_${kit}_ladder.spef" "$out/wires_${kit}_ladder.spef"
                 "lib/$kit/tt/wires_${kit}_pi.spef" "$out/wires_${kit}_pi.spef"
                 "lib/$kit/tt/wires_$kit.v" "$out/wires_$kit.v")
    for ((k = 0; k < ${#pairs[@]}; k += 2)); do
        diff -u -I '^Run: ' -I '^# run: ' -I '^// run: ' "${pairs[k]}" "${pairs[k + 1]}" || status=1
    done
    for form in ladder pi; do
        bash tests/cli/spef_in_sta.sh "lib/$kit/tt/shift_lens_${kit}_tt.lib" "$out/wires_$kit.v" \
            "$out/wires_${kit}_$form.spef" "$form" "$out/wires-$kit.csv" "wires_$kit" || status=1
    done
    return "$status"
}
for kit in sky130 sg13g2; do
    step "wire gate of $kit: ladders sized and run, reduced models against the 1000-section ladder, written afresh and compared with the committed report, table and SPEF, and each SPEF read in OpenSTA for its capacitance and Elmore delay" \
        wire_gate "$kit"
done
# Draw and extract the wired stages with Magic into the run's cache, fit and compare them, and hold
# the report and the table to the committed ones but for the lines that name the run
extraction() {
    local kit=$1 out=build/extracted/$1
    build/shift-lens extracted --kit "$kit" --work "build/extract-runs/$kit" -o build/extracted --pending signoff/pending || return 1
    local status=0
    diff -u -I '^Run: ' "reports/extraction-$kit.md" "$out/extraction-$kit.md" || status=1
    diff -u -I '^# run: ' "reports/wires/extraction-$kit.csv" "$out/extraction-$kit.csv" || status=1
    bash scripts/extraction-plot.sh "$kit" "$out/extraction-$kit.csv" "$out/extraction-$kit.png" || status=1
    return "$status"
}
for kit in sky130 sg13g2; do
    step "Magic extraction of the $kit wired stages: per-unit R and C fitted, the stages at unseen lengths run as extracted and with the fitted ladder, written afresh and compared with the committed report and table" \
        extraction "$kit"
done
signoff_kit() { signoff run "signoff/$1.toml"; }
step "signoff on both kits side by side" side_by_side signoff_kit
step "unit tests under AddressSanitizer and UBSan, with their build, run beside the gates and sign-off" wait_for_sanitizer

echo "== open items (signoff/pending)"
cat signoff/pending

echo "steps: $passed passed, $failed failed"
[ "$failed" -eq 0 ]
