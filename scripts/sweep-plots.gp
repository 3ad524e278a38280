# Sweep plots of one kit
# usage: gnuplot -c scripts/sweep-plots.gp WORK CONDITION_PNG HISTOGRAMS_PNG (run by scripts/sweep-plots.sh)
work = ARG1
load work."/params.gp"
load work."/tops.gp"
points = work."/points.dat"
histograms = work."/histograms.dat"
blue = "#1f4e99"
orange = "#d0600a"
red = "#c00000"
light_blue = "#7394c8"
pale_orange = "#f0c8a0"

# Draw the worst case against the condition number
set terminal png size canvas_width,canvas_height font "DejaVu Sans,10"
set output ARG2
set lmargin at screen margin_left
set rmargin at screen margin_right
set bmargin at screen margin_bottom
set tmargin at screen margin_top
set title sprintf("%s: worst-case estimation error against condition number, tester error +/-31.25 ps at equal change", kit) font ",12"
set logscale xy
set xrange [x_min:x_max]
set yrange [y_min:y_max]
eval "set xtics ".x_tics
eval "set ytics ".y_tics
set grid xtics ytics lc rgb "#e0e0e0" lw 1
set border lc rgb "#404040"
set xlabel "condition number of the scaled S"
set ylabel "worst case at equal change over the 25 grid points (mV)"
set key at screen 0.5, 0.065 center center horizontal maxrows 1 samplen 2.5 width 1
set label 1 "scripts/sweep-plots.sh from ".pairs_name at screen 0.99, 0.02 right font ",8" tc rgb "#707070"
set label 2 "no convergence" at graph 0.008, first no_estimate_mv left offset 0, 0.75 font ",9" tc rgb red
plot points using ($8 == 1 ? $9 : NaN):10:($1 - $9):($2 - $10) with vectors nohead lc rgb "#a0a0a0" lw 1 notitle, \
     bound_mv with lines lw 1.5 lc rgb red title "10 mV bound", \
     no_estimate_mv with lines lw 1 lc rgb pale_orange notitle, \
     points using 1:($3 == 0 ? $2 : NaN) with points pt 7 ps 1.1 lc rgb blue title "every estimate within the fitted range", \
     points using 1:($3 == 1 ? $2 : NaN) with points pt 11 ps 1.6 lc rgb orange title "some outside it, counted here", \
     points using 1:($3 == 2 ? $2 : NaN) with points pt 9 ps 1.6 lc rgb red title "no convergence at some point", \
     points using 5:($7 == 0 ? $6 : NaN):4 with labels left font ",9" notitle, \
     points using 5:($7 == 1 ? $6 : NaN):4 with labels right font ",9" notitle, \
     points using 5:($7 == 2 ? $6 : NaN):4 with labels center font ",9" notitle
unset output

# Draw one histogram of the random draws a pair
reset
columns = 3
rows = int((pair_count + columns - 1) / columns)
set terminal png size 1140, 170 * rows + 120 font "DejaVu Sans,9"
set output ARG3
set style fill solid 1.0 noborder
set grid ytics lc rgb "#e0e0e0"
set border 3 lc rgb "#404040"
set xtics nomirror out scale 0.5
set ytics nomirror out scale 0.5
set label 1 "scripts/sweep-plots.sh from ".pairs_name." and ".histograms_name at screen 0.99, 0.008 right font ",8" tc rgb "#707070"
set label 2 "error (mV)" at screen 0.5, 0.012 center
set label 3 "draws" at screen 0.012, 0.5 center rotate by 90
set multiplot layout rows, columns rowsfirst \
    title sprintf("%s: estimation error of 200 random draws at each of the 25 grid points, tester error uniform in +/-31.25 ps, red line at %g mV", kit, bound_mv) font ",11" \
    margins 0.055, 0.99, 0.045, 1 - 60.0 / (170 * rows + 120) spacing 0.045, 0.05
do for [i = 1:pair_count] {
    set title panel_title[i] offset 0, -0.8
    set xrange [0:panel_top[i]]
    if (panel_peak[i] > 0) {
        set yrange [0:*]
    } else {
        set yrange [0:1]
    }
    set ytics panel_step[i]
    if (panel_top[i] > bound_mv) {
        set arrow 1 from bound_mv, graph 0 to bound_mv, graph 1 nohead lw 1 lc rgb red front
    } else {
        unset arrow 1
    }
    plot histograms index (i - 1) using (($1 + $2) / 2):3:($2 - $1) with boxes lc rgb light_blue notitle
    unset label
}
unset multiplot
unset output
