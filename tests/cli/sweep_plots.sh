#!/usr/bin/env bash
# Sweep plots from the committed CSVs, and refusals of broken ones
# usage: sweep_plots.sh KIT SOURCE_DIR
set -uo pipefail
kit=$1
source_dir=$2
plots=$source_dir/scripts/sweep-plots.sh
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failed=0

# Copy the committed CSVs into a folder of one case
case_folder() {
    local folder=$work/$1
    mkdir -p "$folder"
    cp "$source_dir/reports/sweep/$kit-pairs.csv" "$source_dir/reports/sweep/$kit-histograms.csv" "$folder/"
    echo "$folder"
}

expect() {
    local want=$1 name=$2 folder=$3
    if bash "$plots" "$kit" "$folder" >"$folder.log" 2>&1; then got=pass; else got=fail; fi
    if [ "$got" = "$want" ]; then
        echo "sweep-plots $kit, $name: ${got}ed as it must"
    else
        echo "sweep-plots $kit, $name: ${got}ed, but it must $want"
        cat "$folder.log"
        failed=1
    fi
}

# Draw the committed data
folder=$(case_folder committed)
expect pass "the committed CSVs" "$folder"
for png in condition histograms; do
    [ -s "$folder/$kit-$png.png" ] || { echo "sweep-plots $kit: no $png plot"; failed=1; }
done

# Refuse a missing file, a garbled header, an unknown pair and a lost draw
folder=$(case_folder missing)
rm "$folder/$kit-histograms.csv"
expect fail "a missing histogram file" "$folder"

folder=$(case_folder header)
sed -i 's/^pair,first,second/pair,second,first/' "$folder/$kit-pairs.csv"
expect fail "a garbled pairs header" "$folder"

folder=$(case_folder unknown)
echo "nokit_a+nokit_b,0,1,5" >>"$folder/$kit-histograms.csv"
expect fail "a histogram of a pair not in the pairs file" "$folder"

folder=$(case_folder lost)
awk -F, 'BEGIN { OFS = "," } !done && /^[^#p]/ && $4 > 0 { $4 = $4 - 1; done = 1 } { print }' \
    "$source_dir/reports/sweep/$kit-histograms.csv" >"$folder/$kit-histograms.csv"
expect fail "bins one draw short of the pair's draws" "$folder"

exit "$failed"
