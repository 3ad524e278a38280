#!/usr/bin/env bash
# Stage delay against wire length, extracted and reduced, per layer, from an extraction table
# usage: bash scripts/extraction-plot.sh KIT CSV PNG
set -euo pipefail

script_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
PLOT_NAME=extraction-plot
source "$script_dir/plot-common.sh"

[ $# -eq 3 ] || { echo "usage: bash scripts/extraction-plot.sh KIT CSV PNG" >&2; exit 2; }
kit=$1
csv=$2
png=$3

# Check the tools and the input
check_plot_inputs "$script_dir/extraction-plot.gp" "$csv"
work=$(mktemp -d "${TMPDIR:-/tmp}/extraction-plot.XXXXXX")
trap 'rm -rf "$work"' EXIT

# Split the compared stages by layer, one block a layer, and name the run
echo "extraction-plot: reading $csv"
awk -F, -v out="$work" -f - "$csv" <<'AWK' || fail "$csv was not plotted"
function bad(message) {
    printf "extraction-plot: %s line %d: %s\n", FILENAME, FNR, message > "/dev/stderr"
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
    if ($1 != "stage" || $2 != "layer" || $4 != "length_um" || $5 != "use" || $11 != "fall_delay_extracted_ps" ||
        $14 != "rise_delay_reduced_ps")
        bad("expected the extraction table's header")
    seen_header = 1
    next
}
{
    if (NF != 18)
        bad("expected 18 fields, found " NF)
    if ($5 == "fit")
        next
    if (!is_number($4) || $4 + 0 <= 0)
        bad("length " $4 " is not a positive number")
    for (k = 11; k <= 14; k++)
        if (!is_number($k))
            bad("stage " $1 " has no delays")
    if (!($2 in index_of)) {
        layers++
        index_of[$2] = layers
        name[layers] = $2
    }
    rows[index_of[$2]] = rows[index_of[$2]] sprintf("%s %s %s %s %s\n", $4, $11, $12, $13, $14)
    n++
}
END {
    if (failed)
        exit 1
    if (!seen_header)
        bad("no header line")
    if (n == 0)
        bad("no compared stages")
    if (run == "")
        bad("no '# run:' line")
    for (k = 1; k <= layers; k++)
        printf "%s\n\n", rows[k] > (out "/points.dat")
    printf "run = \"%s\"\nlayer_count = %d\narray layer_name[%d]\n", run, layers, layers > (out "/params.gp")
    for (k = 1; k <= layers; k++)
        printf "layer_name[%d] = \"%s\"\n", k, name[k] > (out "/params.gp")
}
AWK

# Draw
gnuplot -c "$script_dir/extraction-plot.gp" "$work" "$kit" "$png" || fail "gnuplot failed on $png"
finish_plot "$png"
