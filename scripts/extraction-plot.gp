# Stage delay against wire length, extracted and reduced, per layer
# usage: gnuplot -c scripts/extraction-plot.gp WORK KIT PNG (run by scripts/extraction-plot.sh)
work = ARG1
load work."/params.gp"
points = work."/points.dat"

set terminal png size 900,560 font "DejaVu Sans,10" noenhanced
set output ARG3
set title sprintf("%s: inv_1 stage delay to the receiver's input, Magic's extraction against the fitted ladder\n%s", ARG2, run) font ",11"
set logscale xy
set xrange [180:2800]
set yrange [80:2500]
set ytics ("100" 100, "200" 200, "500" 500, "1000" 1000, "2000" 2000)
set xtics ("250" 250, "500" 500, "1000" 1000, "2000" 2000)
set grid xtics ytics lc rgb "#e0e0e0"
set xlabel "wire length (um); filled: extracted, open: reduced; circles: receiver input falls, squares: rises"
set ylabel "50 % delay (ps)"
set key outside right top

plot for [k=1:layer_count] points index (k - 1) using 1:2 with points pt 7 ps 1.4 lc k title layer_name[k], \
     for [k=1:layer_count] points index (k - 1) using 1:3 with points pt 6 ps 1.8 lc k notitle, \
     for [k=1:layer_count] points index (k - 1) using 1:4 with points pt 5 ps 1.4 lc k notitle, \
     for [k=1:layer_count] points index (k - 1) using 1:5 with points pt 4 ps 1.8 lc k notitle
