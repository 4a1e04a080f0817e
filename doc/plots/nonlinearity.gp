# Distance of the transistor points from their best-fit line, both ranges
data = ARG1
load "doc/plots/style.gp"
figures = "nonlinearity_low_typical nonlinearity_low_slow_cold nonlinearity_low_fast_hot " . \
    "nonlinearity_high_typical nonlinearity_high_slow_cold nonlinearity_high_fast_hot"
@need_figures
set output ARG2

set logscale x
set xtics @current_tics
set ylabel "Distance from the best-fit line (% of top frequency)"
set yrange [-4:4]
set ytics 1
set key at graph 0.97, first -1.15 right top box opaque width -1
set arrow 1 from graph 0, first 3 to graph 1, first 3 nohead ls 9
set arrow 2 from graph 0, first -3 to graph 1, first -3 nohead ls 9
set label 1 "limit 3%" at graph 0.03, first 3 offset 0, 0.6
set label 2 "limit −3%" at graph 0.03, first -3 offset 0, -0.6

set multiplot layout 1, 2 title "Pair-averaged frequency against its best-fit line, five currents a range"

set title "Low range"
set xrange [0.6e-9:80e-9]
set xlabel "Photocurrent"
plot for [i=1:3] data."/nonlinearity_low_".word(corners, i).".dat" using "current_a":"deviation_pct" with linespoints ls i \
       title sprintf("%s, largest %.2f%%", corner_name(i), value("nonlinearity_low_".word(corners, i)))

set title "High range"
set xrange [12e-9:1.6e-6]
unset ylabel
set format y ""
plot for [i=1:3] data."/nonlinearity_high_".word(corners, i).".dat" using "current_a":"deviation_pct" with linespoints ls i \
       title sprintf("%s, largest %.2f%%", corner_name(i), value("nonlinearity_high_".word(corners, i)))

unset multiplot
