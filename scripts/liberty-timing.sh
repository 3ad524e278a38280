#!/usr/bin/env bash
# Liberty characterisation cost before and after
# usage: bash scripts/liberty-timing.sh [--kits sky130,sg13g2] [--cells a,b] [--jobs N] [--out DIR] [--report FILE]
set -euo pipefail
cd "$(dirname "$0")/.."

kits=sky130,sg13g2
cells=
jobs=$(nproc)
out=build/liberty-timing
report=reports/liberty-timing.md
while [ $# -gt 0 ]; do
    case $1 in
        --kits) kits=$2; shift 2 ;;
        --cells) cells=$2; shift 2 ;;
        --jobs) jobs=$2; shift 2 ;;
        --out) out=$2; shift 2 ;;
        --report) report=$2; shift 2 ;;
        *) echo "liberty-timing: unknown argument $1" >&2; exit 2 ;;
    esac
done
run=${RUN:-"Liberty cost study of $(date -u +%F)"}
before_commit=${BEFORE_COMMIT:-b58160f}

# Build the binary of the commit before, unless BEFORE names one, and this tree's, unless AFTER does
if [ -z "${BEFORE:-}" ]; then
    echo "== building $before_commit in /tmp/build-before"
    rm -rf /tmp/before
    mkdir -p /tmp/before
    git archive "$before_commit" | tar -x -C /tmp/before
    cmake -S /tmp/before -B /tmp/build-before -DCMAKE_BUILD_TYPE=Release >/dev/null
    cmake --build /tmp/build-before -j "$(nproc)" --target shift-lens >/dev/null
    BEFORE=/tmp/build-before/shift-lens
fi
if [ -z "${AFTER:-}" ]; then
    echo "== building this tree"
    bash scripts/build.sh >/dev/null
    AFTER=build/shift-lens
fi
for binary in "$BEFORE" "$AFTER"; do
    [ -x "$binary" ] || { echo "liberty-timing: $binary is not a program" >&2; exit 1; }
done

rm -rf "$out"
mkdir -p "$out"
: >"$out/costs.txt"
: >"$out/same.txt"
failed=0

# Run one way with every deck afresh: the cache is neither read nor written
characterise() {
    local kit=$1 way=$2 binary=$3 list=$4
    shift 4
    echo "== $kit, $way, $jobs jobs, cells $list"
    "$binary" liberty --kit "$kit" --cells "$list" --jobs "$jobs" --no-cache --run "$run" \
        --work "$out/runs-$kit-$way" -o "$out/$way" --report "$out/$kit-$way.md" "$@" >/dev/null
    local line
    line=$(grep '^cost:' "$out/$kit-$way.md") || { echo "liberty-timing: no cost line in $out/$kit-$way.md" >&2; exit 1; }
    echo "$line" | sed "s/^cost:/cost: way=$way cells=$list/" | tee -a "$out/costs.txt"
}

# Print a library without the named cells and their templates
without_cells() {
    local file=$1
    shift
    awk -v names="$*" '
        BEGIN { split(names, list, " "); for (k in list) drop[list[k]] = 1 }
        skipping { if ($0 == "  }") skipping = 0; next }
        /^  (lu_table_template|power_lut_template|cell) \(/ {
            name = $0; sub(/^  [a-z_]+ \((delay_|energy_)?/, "", name); sub(/\).*$/, "", name)
            if (name in drop) { skipping = 1; next }
        }
        { print }' "$file"
}

# Compare a library with the one before, number for number, apart from cells it left out
compare() {
    local kit=$1 way=$2 base=$3
    local old="$out/$base/$kit/tt/shift_lens_${kit}_tt.lib" new="$out/$way/$kit/tt/shift_lens_${kit}_tt.lib"
    local -a old_cells new_cells old_short left=()
    mapfile -t old_cells < <(sed -nE 's/^  cell \(([^)]+)\).*/\1/p' "$old")
    mapfile -t old_short < <(sed -nE 's/^  lu_table_template \(delay_([^)]+)\).*/\1/p' "$old")
    mapfile -t new_cells < <(sed -nE 's/^  cell \(([^)]+)\).*/\1/p' "$new")
    for k in "${!old_cells[@]}"; do
        if ! printf '%s\n' "${new_cells[@]}" | grep -qx "${old_cells[$k]}"; then
            left+=("${old_cells[$k]}" "${old_short[$k]}")
        fi
    done
    if cmp -s <(without_cells "$old" "${left[@]}") "$new"; then
        if [ ${#left[@]} -eq 0 ]; then
            echo "$kit: $way wrote the same library as $base, number for number" | tee -a "$out/same.txt"
        else
            echo "$kit: $way wrote the same library as $base, number for number, without $(printf '%s\n' "${left[@]}" | awk 'NR % 2 == 0' | paste -sd, -), which it left out because its grid still misses" | tee -a "$out/same.txt"
        fi
    else
        echo "$kit: $way wrote a library that differs from $base's" | tee -a "$out/same.txt"
        failed=1
    fi
}

# Run the same cells before and after, and SG13G2's again as one process a point. Without --cells
# every cell of the kit file's library runs, and the library after goes to lib/.
IFS=, read -r -a kit_list <<<"$kits"
for kit in "${kit_list[@]}"; do
    list=$cells
    [ -n "$list" ] || list=$(sed -nE 's/^library = \[(.*)\]/\1/p' "kits/$kit.toml" | tr -d ' "')
    [ -n "$list" ] || { echo "liberty-timing: kits/$kit.toml lists no library" >&2; exit 1; }
    characterise "$kit" before "$BEFORE" "$list"
    characterise "$kit" after "$AFTER" "$list"
    compare "$kit" after before
    if [ "$kit" = sg13g2 ]; then
        characterise "$kit" per-point "$AFTER" "$list" --per-point
        compare "$kit" per-point after
    fi
    if [ -z "$cells" ]; then
        rm -f lib/"$kit"/tt/*.v
        cp "$out/after/$kit/tt/"* "lib/$kit/tt/"
    fi
done

# Write the report
field() { sed -nE "s/.* $1=([^ ]+).*/\1/p"; }
{
    echo "# Liberty characterisation cost"
    echo
    echo "Generated by scripts/liberty-timing.sh from run \"$run\" on $(nproc) cores, with $jobs jobs and every deck"
    echo "run afresh. Before is the binary of commit $before_commit, after is this tree's."
    echo "The overhead is the wall time times the jobs over the sum of the ngspice run times."
    echo
    echo "| kit | way | cells | decks | runs | jobs | most in flight | wall (s) | ngspice (s) | overhead |"
    echo "|---|---|---|---|---|---|---|---|---|---|"
    while read -r line; do
        kit=$(field kit <<<"$line")
        way=$(field way <<<"$line")
        echo "| $kit | $way | $(field cells <<<"$line" | sed 's/,/, /g') | $(field decks <<<"$line") | $(field runs <<<"$line") | $(field jobs <<<"$line") |" \
            "$(field in_flight <<<"$line" | grep . || echo "not counted") |" \
            "$(field wall_s <<<"$line") | $(field ngspice_s <<<"$line") | $(field overhead <<<"$line") |"
    done <"$out/costs.txt"
    echo
    sed 's/$/./' "$out/same.txt"
} >"$report"
cat "$report"
exit "$failed"
