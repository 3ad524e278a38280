#!/usr/bin/env bash
# Shared steps of the plot scripts, sourced with PLOT_NAME set to the script's name
max_bytes=102400

fail() {
    echo "$PLOT_NAME: $*" >&2
    exit 1
}

# Check gnuplot, the script's gnuplot file and the input table
check_plot_inputs() {
    local gp=$1 csv=$2
    command -v gnuplot >/dev/null || fail "gnuplot is not on PATH (bash scripts/install-deps.sh installs gnuplot-nox)"
    [ -f "$gp" ] || fail "missing $gp"
    [ -f "$csv" ] || fail "missing $csv"
}

# Check the written picture, and remove it when it is empty or too large to commit
finish_plot() {
    local png=$1
    [ -s "$png" ] || fail "gnuplot wrote no $png"
    local bytes
    bytes=$(stat -c %s "$png")
    if [ "$bytes" -gt $max_bytes ]; then
        rm -f "$png"
        fail "$png was $bytes bytes, above the limit of $max_bytes, and is removed"
    fi
    echo "$PLOT_NAME: wrote $png ($bytes bytes)"
}
