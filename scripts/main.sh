#!/usr/bin/env bash
# Main job: characterise nand4_1 and nor3_1 on both kits, simulate a die on each and estimate its shifts
set -euo pipefail
cd "$(dirname "$0")/.."

dvtn=${DVTN:-17}
dvtp=${DVTP:--23}
out=build/main

bash scripts/install-deps.sh
bash scripts/build.sh
mkdir -p "$out"

for kit in sky130 sg13g2; do
    echo "== characterising nand4_1 and nor3_1 on $kit"
    build/shift-lens characterise --kit "$kit" --results "$out/results" --run "main job"
    echo "== simulating a $kit die at dVtn $dvtn mV, dVtp $dvtp mV"
    build/shift-lens chip --kit "$kit" --dvtn "$dvtn" --dvtp "$dvtp" --die "$kit-die" -o "$out/$kit-die.csv"
    echo "== estimating its shifts"
    build/shift-lens estimate --kit "$kit" --results "$out/results" "$out/$kit-die.csv" -o "$out/$kit-estimate.csv"
    cat "$out/$kit-estimate.csv"
done
echo "main job done: tables in $out/results, estimates in $out"
