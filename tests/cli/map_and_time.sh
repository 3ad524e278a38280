#!/usr/bin/env bash
# Map, prove and time the adder on a monitor library
set -uo pipefail

source_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
design=$source_dir/tests/designs/adder4.v
timing_script=$source_dir/sta/read_library.tcl
top=adder4
yosys=${YOSYS:-yosys}
sta=${STA:-sta}

usage() {
    echo "usage: $0 KIT LIBERTY"
    echo "       $0 --check-cells KIT LIBERTY NETLIST"
    echo "       $0 --prove KIT LIBERTY NETLIST"
    echo "       $0 --time KIT LIBERTY NETLIST"
    exit 2
}

fail() {
    local step=$1
    shift
    echo "FAIL: step $step: $*"
    exit 1
}

show_log() {
    echo "--- last lines of $(basename "$1")"
    tail -n 20 "$1"
    echo "---"
}

# Read the arguments
mode=all
case "${1:-}" in
    --check-cells) mode=cells; shift ;;
    --prove) mode=prove; shift ;;
    --time) mode=time; shift ;;
    -*) usage ;;
esac
if [ "$mode" = all ]; then
    [ $# -eq 2 ] || usage
else
    [ $# -eq 3 ] || usage
fi
kit=$1
liberty=$2
netlist=${3:-}

# Check the tools
echo "step tools: looking for yosys and sta"
command -v "$yosys" >/dev/null || fail tools "yosys not found ($yosys)"
if [ "$mode" = all ] || [ "$mode" = time ]; then
    command -v "$sta" >/dev/null || fail tools "sta not found ($sta)"
fi
if [ -n "$netlist" ] && [ ! -r "$netlist" ]; then
    fail netlist "cannot read $netlist"
fi

scratch=$(mktemp -d "${TMPDIR:-/tmp}/map_and_time.XXXXXX") || fail tools "cannot make a scratch folder"
trap 'rm -rf "$scratch"' EXIT
# Yosys keeps its merged-library cache (yosys-liberty-scl-cache) in the temporary folder; keep it here
export TMPDIR=$scratch

# Read the library in Yosys as the proof does
echo "step library: reading $liberty for kit $kit"
[ -r "$liberty" ] || fail library "cannot read $liberty"
"$yosys" -p "read_liberty \"$liberty\"" >"$scratch/library.log" 2>&1 \
    || { show_log "$scratch/library.log"; fail library "yosys cannot read $liberty"; }

# Check the library name against the kit
library_name=$(sed -nE 's/^[[:space:]]*library[[:space:]]*\([[:space:]]*"?([^")[:space:]]+)"?[[:space:]]*\).*/\1/p' "$liberty" | head -n 1)
case "$library_name" in
    shift_lens_"$kit"_*) ;;
    "") fail library "no library group in $liberty" ;;
    *) fail library "library $library_name in $liberty is not a library of kit $kit" ;;
esac

# List the cells, and compare the count with the one that Yosys imported
mapfile -t library_cells < <(sed -nE 's/^[[:space:]]*cell[[:space:]]*\([[:space:]]*"?([^")[:space:]]+)"?[[:space:]]*\).*/\1/p' "$liberty")
[ "${#library_cells[@]}" -gt 0 ] || fail library "no cell groups in $liberty"
imported=$(sed -nE 's/^Imported ([0-9]+) cell types from liberty file\./\1/p' "$scratch/library.log")
if [ "$imported" != "${#library_cells[@]}" ]; then
    fail library "yosys imported ${imported:-no} cells from $liberty, but it holds ${#library_cells[@]} cell groups"
fi
echo "library $library_name holds ${#library_cells[@]} cells: ${library_cells[*]}"

# Map the adder onto the library alone
map() {
    echo "step map: mapping $(basename "$design") onto $library_name"
    netlist=$scratch/$top.v
    # The library has no buffer, and ABC's default &nf mapper crashes without one (ABC failed
    # with status B), so this script ends in the classic mapper instead. The library is read
    # as blackboxes only after mapping, so that check knows which cell pins drive.
    local abc_script='+strash;&get,-n;&fraig,-x;&put;scorr;dc2;dretime;strash;dch,-f;map'
    cat >"$scratch/map.ys" <<EOF
read_verilog "$design"
synth -flatten -top $top
abc -liberty "$liberty" -script $abc_script
opt_clean
read_liberty -lib "$liberty"
check -assert
write_verilog -noattr "$netlist"
EOF
    "$yosys" -s "$scratch/map.ys" >"$scratch/map.log" 2>&1 \
        || { show_log "$scratch/map.log"; fail map "yosys could not map $design"; }
    [ -s "$netlist" ] || fail map "yosys wrote no netlist"
    echo "mapped netlist written to $netlist"
}

# Check that every cell is a library cell
check_cells() {
    echo "step cells: checking the cells of $netlist"
    # Read cell types that begin with $ as Yosys gates, as a netlist written with -noexpr holds them
    "$yosys" -p "read_verilog -icells \"$netlist\"; write_json \"$scratch/cells.json\"" >"$scratch/cells.log" 2>&1 \
        || { show_log "$scratch/cells.log"; fail cells "yosys cannot read $netlist"; }
    local types
    types=$(grep -oE '"type": "[^"]*"' "$scratch/cells.json" | sed -E 's/"type": "(.*)"/\1/')
    [ -n "$types" ] || fail cells "no cells in $netlist"

    # Sort the cell types into library cells, Yosys gates and others
    local -A known=()
    local cell
    for cell in "${library_cells[@]}"; do
        known[$cell]=1
    done
    local foreign=() internal=() count type
    while read -r count type; do
        printf '%6d %s\n' "$count" "$type"
        if [[ $type == \$* ]]; then
            internal+=("$type")
        elif [ -z "${known[$type]:-}" ]; then
            foreign+=("$type")
        fi
    done < <(sort <<<"$types" | uniq -c)
    [ "${#internal[@]}" -eq 0 ] || fail cells "unmapped Yosys gates: ${internal[*]}"
    [ "${#foreign[@]}" -eq 0 ] || fail cells "cells not in $library_name: ${foreign[*]}"
    echo "$(wc -l <<<"$types") cells, all in $library_name"
}

# Prove the netlist equal to the RTL
prove() {
    echo "step proof: proving $netlist equal to $(basename "$design")"
    # Read the library without -lib so that its cells carry their functions into the miter
    cat >"$scratch/proof.ys" <<EOF
read_verilog "$design"
hierarchy -check -top $top
proc
rename $top gold
design -stash gold
read_liberty "$liberty"
read_verilog "$netlist"
hierarchy -check -top $top
flatten
rename $top gate
design -stash gate
design -copy-from gold -as gold gold
design -copy-from gate -as gate gate
miter -equiv -make_assert -flatten gold gate miter
hierarchy -check -top miter
sat -verify -prove-asserts -show-ports miter
EOF
    "$yosys" -s "$scratch/proof.ys" >"$scratch/proof.log" 2>&1
    local status=$?
    if grep -q 'SAT proof finished - model found: FAIL!' "$scratch/proof.log"; then
        sed -n '/Signal Name/,/^$/p' "$scratch/proof.log"
        fail proof "counterexample found, $netlist differs from the RTL"
    fi
    if [ "$status" -ne 0 ] || ! grep -q 'SAT proof finished - no model found: SUCCESS!' "$scratch/proof.log"; then
        show_log "$scratch/proof.log"
        fail proof "no proof completed for $netlist (yosys exit $status)"
    fi
    echo "netlist equal to the RTL"
}

# Time the netlist in OpenSTA
time_paths() {
    echo "step timing: reading $library_name and $netlist in OpenSTA"
    LIBERTY=$liberty NETLIST=$netlist TOP=$top \
        "$sta" -no_init -no_splash -exit "$timing_script" >"$scratch/timing.log" 2>&1
    local status=$?
    cat "$scratch/timing.log"
    if grep -qiE 'warning|error' "$scratch/timing.log"; then
        fail timing "sta reported: $(grep -iE 'warning|error' "$scratch/timing.log" | head -n 1)"
    fi
    [ "$status" -eq 0 ] || fail timing "sta exited with status $status"
    local longest
    longest=$(grep -E '^longest path: ' "$scratch/timing.log" | tail -n 1)
    if [ -z "$longest" ] || ! grep -q 'data arrival time' "$scratch/timing.log"; then
        fail timing "sta reported no path"
    fi
    echo "$kit $longest"
}

# Run the steps of the mode
case "$mode" in
    all) map; check_cells; prove; time_paths ;;
    cells) check_cells ;;
    prove) prove ;;
    time) time_paths ;;
esac

echo "PASS: $mode on $kit"
