#!/usr/bin/env bash
# Main job: characterise the reference's seven cells on both kits, rank and sweep their pairs, write the monitor libraries and the wire models, extract wired stages with Magic, simulate a die on each as chains and as rings, and estimate its shifts
set -euo pipefail
cd "$(dirname "$0")/.."

dvtn=${DVTN:-17}
dvtp=${DVTP:--23}
out=build/main

bash scripts/install-deps.sh
bash scripts/build.sh
mkdir -p "$out"

for kit in sky130 sg13g2; do
    echo "== characterising inv_1, nand2_1, nand4_1, nor2_1, nor3_1, nnmos and ppmos on $kit"
    build/shift-lens characterise --kit "$kit" --cells inv_1,nand2_1,nand4_1,nor2_1,nor3_1,nnmos,ppmos \
        --results "$out/results" --run "main job"
    echo "== ranking every pair of the seven cells on $kit on scaled paths, with the sweep with tester error"
    build/shift-lens rank --kit "$kit" --results "$out/results" --report "$out/rank-$kit.md" --sweep "$out" |
        grep -E '^(best_|sweep_correlation|sweep_extended)'
    echo "== writing the $kit monitor library at tt as Liberty"
    build/shift-lens liberty --kit "$kit" --run "main job" -o "$out/lib" --work "$out/liberty-runs/$kit"
    echo "== sizing and reducing the $kit wire segments, and writing their report and SPEF"
    build/shift-lens wires --kit "$kit" --run "main job" -o "$out/wires" --work "$out/wire-runs/$kit"
    echo "== drawing and extracting the $kit wired stages with Magic, fitting their per-unit R and C, and comparing the stages at unseen lengths"
    build/shift-lens extracted --kit "$kit" --run "main job" -o "$out/extracted" --work "$out/extract-runs/$kit"
    bash scripts/extraction-plot.sh "$kit" "$out/extracted/$kit/extraction-$kit.csv" "$out/extracted/$kit/extraction-$kit.png"
    echo "== simulating the zero-shift rings of length 21 of both gated pairs on $kit"
    build/shift-lens rings --kit "$kit" --cells nand4_1,nor3_1,nnmos,ppmos --lengths 21 --results "$out/results" \
        -o "$out/results/$kit/tt/rings.csv" --report "$out/rings-$kit.md" --run "main job" >/dev/null
    cat "$out/rings-$kit.md"
    echo "== estimating the 21-stage rings of nand4_1 and nor3_1 on $kit at (30, -20) mV, which estimate reads to accept that length"
    build/shift-lens ring-estimates --kit "$kit" --cells nand4_1,nor3_1 --lengths 21 --results "$out/results" \
        -o "$out/results/$kit/tt/ring-estimates.csv" --report "$out/ring-estimates-$kit.md" --run "main job" >/dev/null
    cat "$out/ring-estimates-$kit.md"

    echo "== simulating a $kit die at dVtn $dvtn mV, dVtp $dvtp mV as 160-stage chains, and estimating its shifts"
    build/shift-lens chip --kit "$kit" --dvtn "$dvtn" --dvtp "$dvtp" --die "$kit-die" --results "$out/results" \
        -o "$out/$kit-die.csv"
    build/shift-lens estimate --kit "$kit" --results "$out/results" "$out/$kit-die.csv" -o "$out/$kit-estimate.csv"
    cat "$out/$kit-estimate.csv"

    echo "== the same die as 160-stage chains of nnmos and ppmos"
    build/shift-lens chip --kit "$kit" --cells nnmos,ppmos --dvtn "$dvtn" --dvtp "$dvtp" --die "$kit-die" \
        --results "$out/results" -o "$out/$kit-own-die.csv"
    build/shift-lens estimate --kit "$kit" --results "$out/results" "$out/$kit-own-die.csv" -o "$out/$kit-own-estimate.csv"
    cat "$out/$kit-own-estimate.csv"

    echo "== the first die as rings of length 21, entered as frequencies"
    build/shift-lens chip --kit "$kit" --dvtn "$dvtn" --dvtp "$dvtp" --die "$kit-die" --results "$out/results" \
        --form ring --frequencies -o "$out/$kit-ring-die.csv"
    build/shift-lens estimate --kit "$kit" --results "$out/results" "$out/$kit-ring-die.csv" \
        -o "$out/$kit-ring-estimate.csv"
    cat "$out/$kit-ring-estimate.csv"
done
echo "main job done: tables in $out/results, libraries in $out/lib, wire models in $out/wires, extracted stages in $out/extracted, estimates in $out"
