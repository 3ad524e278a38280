#!/usr/bin/env bash
# Moment-matched delay error against length, per layer, from a wire gate's segment table
# usage: bash scripts/wire-plot.sh KIT CSV PNG
set -euo pipefail

script_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
PLOT_NAME=wire-plot
source "$script_dir/plot-common.sh"

[ $# -eq 3 ] || { echo "usage: bash scripts/wire-plot.sh KIT CSV PNG" >&2; exit 2; }
kit=$1
csv=$2
png=$3

# Check the tools and the input
check_plot_inputs "$script_dir/wire-plot.gp" "$csv"
work=$(mktemp -d "${TMPDIR:-/tmp}/wire-plot.XXXXXX")
trap 'rm -rf "$work"' EXIT

# Split the rows by layer, one block a layer, and name the run
echo "wire-plot: reading $csv"
awk -F, -v out="$work" -f - "$csv" <<'AWK' || fail "$csv was not plotted"
function bad(message) {
    printf "wire-plot: %s line %d: %s\n", FILENAME, FNR, message > "/dev/stderr"
    failed = 1
    exit 1
}
function is_number(text) {
    return text ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/
}
{ sub(/\r$/, "") }
/^# run: / { run = substr($0, 8); next }
/^#/ { next }
!seen_header {
    if ($1 != "segment" || $2 != "layer" || $4 != "length_um" || $17 != "delay_error_pct" || $7 != "driver_ohm")
        bad("expected the wire gate's header")
    seen_header = 1
    next
}
{
    if (NF != 25)
        bad("expected 25 fields, found " NF)
    if (!is_number($4) || $4 + 0 <= 0)
        bad("length " $4 " is not a positive number")
    if (!is_number($17))
        bad("segment " $1 " has no delay error")
    if (!($2 in index_of)) {
        layers++
        index_of[$2] = layers
        name[layers] = $2
    }
    if ($7 + 0 < 1000)
        strong[index_of[$2]] = strong[index_of[$2]] sprintf("%s %s\n", $4, $17)
    else
        weak[index_of[$2]] = weak[index_of[$2]] sprintf("%s %s\n", $4, $17)
    n++
}
END {
    if (failed)
        exit 1
    if (!seen_header)
        bad("no header line")
    if (n == 0)
        bad("no segment rows")
    if (run == "")
        bad("no '# run:' line")
    # Write two blocks a layer, drivers under 1 kohm first; a missing row is an undefined point
    for (k = 1; k <= layers; k++)
        printf "%s\n\n%s\n\n", strong[k] == "" ? "50 NaN\n" : strong[k], weak[k] == "" ? "50 NaN\n" : weak[k] > (out "/points.dat")
    printf "run = \"%s\"\nlayer_count = %d\narray layer_name[%d]\n", run, layers, layers > (out "/params.gp")
    for (k = 1; k <= layers; k++)
        printf "layer_name[%d] = \"%s\"\n", k, name[k] > (out "/params.gp")
}
AWK

# Draw
gnuplot -c "$script_dir/wire-plot.gp" "$work" "$kit" "$png" || fail "gnuplot failed on $png"
finish_plot "$png"
