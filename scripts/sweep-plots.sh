#!/usr/bin/env bash
# Sweep plots of one kit
# usage: bash scripts/sweep-plots.sh KIT [FOLDER]
#        SWEEP_PLOTS_WORK=DIR keeps the gnuplot inputs in DIR
set -euo pipefail

script_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
max_bytes=102400

fail() {
    echo "sweep-plots: $*" >&2
    exit 1
}

[ $# -ge 1 ] && [ $# -le 2 ] || { echo "usage: bash scripts/sweep-plots.sh KIT [FOLDER]" >&2; exit 2; }
kit=$1
folder=${2:-$script_dir/../reports/sweep}
pairs_csv=$folder/$kit-pairs.csv
histograms_csv=$folder/$kit-histograms.csv
condition_png=$folder/$kit-condition.png
histograms_png=$folder/$kit-histograms.png

# Check the tools and inputs
command -v gnuplot >/dev/null || fail "gnuplot is not on PATH (bash scripts/install-deps.sh installs gnuplot-nox)"
terminals=$(gnuplot -e 'set terminal' 2>&1) || fail "gnuplot does not start"
grep -Eq '^ *png +PNG' <<<"$terminals" || fail "this gnuplot has no png terminal"
[ -f "$script_dir/sweep-plots.gp" ] || fail "missing $script_dir/sweep-plots.gp"
for file in "$pairs_csv" "$histograms_csv"; do
    [ -f "$file" ] || fail "missing $file"
done

# Keep gnuplot's inputs only when SWEEP_PLOTS_WORK names a folder for them
if [ -n "${SWEEP_PLOTS_WORK:-}" ]; then
    work=$SWEEP_PLOTS_WORK
    mkdir -p "$work"
else
    work=$(mktemp -d "${TMPDIR:-/tmp}/sweep-plots.XXXXXX")
    trap 'rm -rf "$work"' EXIT
fi

# Write the functions that both readers share
cat >"$work/common.awk" <<'AWK'
function bad(message) {
    printf "sweep-plots: %s line %d: %s\n", FILENAME, FNR, message > "/dev/stderr"
    failed = 1
    exit 1
}
function is_number(text) {
    return text ~ /^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$/
}
AWK

# Read the pairs and place their labels
echo "sweep-plots: reading $pairs_csv"
awk -F, -v out="$work" -v kit="$kit" -v pairs_name="$(basename "$pairs_csv")" \
    -v histograms_name="$(basename "$histograms_csv")" \
    -f "$work/common.awk" -f - "$pairs_csv" <<'AWK' || fail "$pairs_csv was not plotted"
function is_count(text) {
    return text ~ /^[0-9]+$/
}
function short_cell(cell,    name) {
    name = cell
    sub(/_1$/, "", name)
    sub(/_boost$/, "", name)
    return name
}
function log10(value) {
    return log(value) / log(10)
}
function to_px(value) {
    return plot_left + (log10(value) - log10(x_min)) / (log10(x_max) - log10(x_min)) * (plot_right - plot_left)
}
function to_py(value) {
    return plot_bottom + (log10(value) - log10(y_min)) / (log10(y_max) - log10(y_min)) * (plot_top - plot_bottom)
}
function from_px(px) {
    return 10 ^ (log10(x_min) + (px - plot_left) / (plot_right - plot_left) * (log10(x_max) - log10(x_min)))
}
function from_py(py) {
    return 10 ^ (log10(y_min) + (py - plot_bottom) / (plot_top - plot_bottom) * (log10(y_max) - log10(y_min)))
}
function add_box(left, bottom, right, top) {
    boxes++
    box_left[boxes] = left; box_bottom[boxes] = bottom; box_right[boxes] = right; box_top[boxes] = top
}
function is_free(left, bottom, right, top,    k) {
    if (left < plot_left + 2 || right > plot_right - 2 || bottom < plot_bottom + 2 || top > plot_top - 2)
        return 0
    for (k = 1; k <= boxes; k++)
        if (left < box_right[k] && right > box_left[k] && bottom < box_top[k] && top > box_bottom[k])
            return 0
    return 1
}
function tics(low, high, mantissas,    decade, k, count, value, spec, steps) {
    spec = ""
    count = split(mantissas, steps, " ")
    for (decade = 10 ^ int(log10(low) - 1); decade <= high; decade *= 10)
        for (k = 1; k <= count; k++) {
            value = decade * steps[k]
            if (value >= low && value <= high)
                spec = spec (spec == "" ? "" : ", ") sprintf("\"%g\" %.10g", value, value)
        }
    return "(" spec ")"
}
function axis_tics(low, high) {
    return log10(high / low) < 1 ? tics(low, high, "1 2 3 4 5 6 7 8 9") : tics(low, high, "1 2 5")
}

BEGIN {
    header = "pair,first,second,first_length,second_length,condition,rank,worst_estimated_mv,worst_no_estimate," \
             "worst_misses,draw_mean_mv,draw_p95_mv,draw_misses,draw_no_estimate,draws,equal_no_estimate," \
             "equal_extended_mv"
    bound_mv = 10

    # Canvas of the condition plot, shared with sweep-plots.gp
    width = 960; height = 640
    margin_left = 0.085; margin_right = 0.975; margin_bottom = 0.17; margin_top = 0.90
    plot_left = margin_left * width; plot_right = margin_right * width
    plot_bottom = margin_bottom * height; plot_top = margin_top * height
    char_width = 7.2; char_height = 14
}

{ sub(/\r$/, "") }
/^#/ { next }
!seen_header {
    if ($0 != header)
        bad("expected the header " header)
    seen_header = 1
    next
}
{
    if (NF != 17)
        bad("expected 17 fields, found " NF)
    n++
    if ($1 != $2 "+" $3)
        bad("pair " $1 " is not first+second (" $2 "+" $3 ")")
    if (!is_count($4) || !is_count($5))
        bad("lengths are not counts")
    if (!is_number($6) || $6 + 0 <= 0)
        bad("condition " $6 " is not a positive number")
    if ($7 != n)
        bad("rank " $7 " where rank " n " was expected (rows are ordered by rank)")
    if ($8 != "" && (!is_number($8) || $8 + 0 <= 0))
        bad("worst_estimated_mv " $8 " is not a positive number")
    if (!is_count($9) || $9 + 0 > 25)
        bad("worst_no_estimate " $9 " is not a count of the 25 points")
    if ($9 == 0 && $8 == "")
        bad("worst_estimated_mv is empty although every point had an estimate")
    if (!is_count($16) || $16 + 0 > 25)
        bad("equal_no_estimate " $16 " is not a count of the 25 points")
    if ($17 != "" && (!is_number($17) || $17 + 0 <= 0))
        bad("equal_extended_mv " $17 " is not a positive number, so it cannot go on a logarithmic axis")
    if ($16 == 0 && $17 == "")
        bad("equal_extended_mv is empty although every point had an estimate")
    if (!is_count($10) || !is_count($13) || !is_count($14) || !is_count($15) || $15 + 0 == 0)
        bad("a count field is not a count")
    if ($11 != "" && !is_number($11) || $12 != "" && !is_number($12))
        bad("a draw field is not a number")
    if ($14 + 0 > $15 + 0)
        bad("draw_no_estimate exceeds draws")
    if ($1 in rank_of)
        bad("pair " $1 " is listed twice")

    rank_of[$1] = n
    pair[n] = $1; first[n] = $2; second[n] = $3
    # Plot the equal-change worst case counting estimates outside the fitted range; kind 0 is within
    # it, 1 outside, 2 without convergence at some point
    condition[n] = $6 + 0; worst[n] = $17; worst_no_estimate[n] = $16 + 0
    kind[n] = $16 == 0 ? 0 : ($17 == "" ? 2 : 1)
    draw_no_estimate[n] = $14 + 0; draws[n] = $15 + 0
    cells[$2] = 1; cells[$3] = 1
}

END {
    if (failed)
        exit 1
    if (!seen_header)
        bad("no header line")
    if (n == 0)
        bad("no pair rows")

    # Shorten cell names where that stays unambiguous
    for (cell in cells)
        short_count[short_cell(cell)]++
    for (cell in cells)
        short_name[cell] = short_count[short_cell(cell)] == 1 ? short_cell(cell) : cell

    # Find the ranges and the row of pairs without an estimate
    largest = 0; smallest = 0; x_low = 0; x_high = 0
    for (i = 1; i <= n; i++) {
        if (x_low == 0 || condition[i] < x_low) x_low = condition[i]
        if (condition[i] > x_high) x_high = condition[i]
        if (kind[i] < 2) {
            if (worst[i] + 0 > largest) largest = worst[i] + 0
            if (smallest == 0 || worst[i] + 0 < smallest) smallest = worst[i] + 0
        }
    }
    no_estimate_mv = 1.5 * (largest > bound_mv ? largest : bound_mv)
    if (smallest == 0 || smallest > bound_mv) smallest = bound_mv
    x_min = x_low / 1.35; x_max = x_high * 1.5
    y_min = smallest / 1.6; y_max = no_estimate_mv * 1.45

    # Keep both lines, the row's name and every marker clear of labels
    bound_py = to_py(bound_mv)
    add_box(plot_left, bound_py - 2, plot_right, bound_py + 2)
    row_py = to_py(no_estimate_mv)
    add_box(plot_left, row_py - 2, plot_right, row_py + 2)
    add_box(plot_left, row_py + 2, plot_left + 6 + 12 * char_width, row_py + 4 + char_height)
    for (i = 1; i <= n; i++) {
        point_y[i] = kind[i] == 2 ? no_estimate_mv : worst[i] + 0
        px[i] = to_px(condition[i]); py[i] = to_py(point_y[i])
        reach = kind[i] ? 9 : 6
        add_box(px[i] - reach, py[i] - reach, px[i] + reach, py[i] + reach)
    }

    # Place each label at the first free spot around its marker
    points = out "/points.dat"
    for (i = 1; i <= n; i++) {
        label = short_name[first[i]] "," short_name[second[i]]
        label_width = length(label) * char_width + 4
        placed = 0
        for (ring = 0; ring <= 8 && !placed; ring++) {
            for (side = 1; side <= 6 && !placed; side++) {
                lift = (ring % 2 ? 1 : -1) * int((ring + 1) / 2) * (char_height + 1)
                if (side == 1) { left = px[i] + 8; align = 0 }
                else if (side == 2) { left = px[i] - 8 - label_width; align = 1 }
                else if (side == 3) { left = px[i] - label_width / 2; align = 2; lift = 9 + char_height / 2 + ring * (char_height + 1) }
                else if (side == 4) { left = px[i] - label_width / 2; align = 2; lift = -(9 + char_height / 2 + ring * (char_height + 1)) }
                else if (side == 5) { left = px[i] + 14 + ring * 6; align = 0 }
                else { left = px[i] - 14 - ring * 6 - label_width; align = 1 }
                centre = py[i] + lift
                if (is_free(left, centre - char_height / 2, left + label_width, centre + char_height / 2)) {
                    placed = 1
                    apart = ring > 0 || side > 4
                }
            }
        }
        if (!placed) {
            left = px[i] + 8; align = 0; centre = py[i]
            crowded++
        }
        add_box(left, centre - char_height / 2, left + label_width, centre + char_height / 2)

        # Anchor the text at its aligned edge and lead to it from a marker it does not touch
        anchor = align == 0 ? left + 2 : (align == 1 ? left + label_width - 2 : left + label_width / 2)
        edge_x = align == 0 ? left : (align == 1 ? left + label_width : px[i])
        edge_y = align == 2 ? (centre > py[i] ? centre - char_height / 2 : centre + char_height / 2) : centre
        leader = placed && apart
        printf "%.6g %.6g %d \"%s\" %.6g %.6g %d %d %.6g %.6g\n", condition[i], point_y[i],
               kind[i], label, from_px(anchor), from_py(centre), align, leader,
               from_px(edge_x), from_py(edge_y) > points
    }
    close(points)
    if (crowded)
        printf "sweep-plots: %d of %d labels overlap others for want of room\n", crowded, n > "/dev/stderr"

    # Hand the figures and panel titles to gnuplot
    params = out "/params.gp"
    printf "kit = \"%s\"\npairs_name = \"%s\"\nhistograms_name = \"%s\"\npair_count = %d\n",
           kit, pairs_name, histograms_name, n > params
    printf "canvas_width = %d\ncanvas_height = %d\n", width, height > params
    printf "margin_left = %g\nmargin_right = %g\nmargin_bottom = %g\nmargin_top = %g\n",
           margin_left, margin_right, margin_bottom, margin_top > params
    printf "x_min = %.6g\nx_max = %.6g\ny_min = %.6g\ny_max = %.6g\n", x_min, x_max, y_min, y_max > params
    printf "bound_mv = %g\nno_estimate_mv = %.6g\n", bound_mv, no_estimate_mv > params
    printf "x_tics = '%s'\ny_tics = '%s'\n", axis_tics(x_min, x_max), axis_tics(y_min, y_max) > params
    printf "array panel_title[%d]\n", n > params
    for (i = 1; i <= n; i++) {
        title = short_name[first[i]] "," short_name[second[i]] "  rank " i
        if (draw_no_estimate[i] > 0)
            title = title ", " draw_no_estimate[i] " without estimate"
        printf "panel_title[%d] = \"%s\"\n", i, title > params
    }
    close(params)

    # List the pairs for the histogram reader
    for (i = 1; i <= n; i++)
        printf "%s %d %d %d\n", pair[i], i, draw_no_estimate[i], draws[i] > (out "/pairs.txt")
}
AWK

# Read the histograms in rank order
echo "sweep-plots: reading $histograms_csv"
awk -F, -v out="$work" -f "$work/common.awk" -f - "$work/pairs.txt" "$histograms_csv" <<'AWK' || fail "$histograms_csv was not plotted"
function count_step(largest,    step) {
    for (step = 1; step * 4 < largest; step *= 10)
        if (step * 2 * 4 >= largest) return step * 2
        else if (step * 5 * 4 >= largest) return step * 5
    return step
}

FNR == NR {
    split($0, field, " ")
    rank_of[field[1]] = field[2]; no_estimate[field[1]] = field[3]; draws[field[1]] = field[4]
    name[field[2]] = field[1]
    n++
    next
}
{ sub(/\r$/, "") }
/^#/ { next }
!seen_header {
    if ($0 != "pair,bin_low_mv,bin_high_mv,count")
        bad("expected the header pair,bin_low_mv,bin_high_mv,count")
    seen_header = 1
    next
}
{
    if (NF != 4)
        bad("expected 4 fields, found " NF)
    if (!($1 in rank_of))
        bad("pair " $1 " is not in the pairs file")
    if (!is_number($2) || !is_number($3) || $3 + 0 <= $2 + 0)
        bad("bin " $2 " to " $3 " is not a bin")
    if ($4 !~ /^[0-9]+$/)
        bad("count " $4 " is not a count")
    if ($2 + 0 != (($1 in top) ? top[$1] : 0))
        bad("bin of " $1 " starts at " $2 " mV, not at " (($1 in top) ? top[$1] : 0) " mV")

    rank = rank_of[$1]
    bins[rank]++
    low[rank, bins[rank]] = $2; high[rank, bins[rank]] = $3; count[rank, bins[rank]] = $4
    if ($4 + 0 > largest[rank]) largest[rank] = $4 + 0
    top[$1] = $3 + 0
    total[$1] += $4
}

END {
    if (failed)
        exit 1
    if (!seen_header)
        bad("no header line")

    # Every draw with an estimate must fall in a bin
    for (i = 1; i <= n; i++) {
        if (!bins[i])
            bad("pair " name[i] " has no bins")
        if (total[name[i]] + no_estimate[name[i]] != draws[name[i]])
            bad(sprintf("pair %s has %d draws in its bins and %d without estimate, but %d draws",
                        name[i], total[name[i]], no_estimate[name[i]], draws[name[i]]))
    }

    # Write one block a pair, in rank order
    for (i = 1; i <= n; i++) {
        for (b = 1; b <= bins[i]; b++)
            printf "%s %s %s\n", low[i, b], high[i, b], count[i, b] > (out "/histograms.dat")
        printf "\n\n" > (out "/histograms.dat")
    }
    printf "array panel_top[%d]\narray panel_peak[%d]\narray panel_step[%d]\n", n, n, n > (out "/tops.gp")
    for (i = 1; i <= n; i++) {
        printf "panel_top[%d] = %s\n", i, top[name[i]] > (out "/tops.gp")
        printf "panel_peak[%d] = %d\n", i, largest[i] > (out "/tops.gp")
        printf "panel_step[%d] = %s\n", i, count_step(largest[i]) > (out "/tops.gp")
    }
}
AWK

# Draw both figures
gnuplot -c "$script_dir/sweep-plots.gp" "$work" "$condition_png" "$histograms_png" ||
    fail "gnuplot failed on $condition_png or $histograms_png"

# Check the sizes
for file in "$condition_png" "$histograms_png"; do
    [ -s "$file" ] || fail "gnuplot wrote no $file"
    bytes=$(stat -c %s "$file")
    if [ "$bytes" -gt $max_bytes ]; then
        rm -f "$file"
        fail "$file was $bytes bytes, above the limit of $max_bytes, and is removed"
    fi
    echo "sweep-plots: wrote $file ($bytes bytes)"
done
