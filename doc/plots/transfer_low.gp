# Transfer in the low range: model lines and transistor points at three corners
data = ARG1
load "doc/plots/style.gp"
set output ARG2

set logscale xy
set xtics @current_tics
set ytics @frequency_tics
set mxtics 10
set mytics 10
set xlabel "Photocurrent"
set ylabel "Pulse frequency"
set xrange [1e-10:3e-6]
set yrange [5e2:2e7]
set key top left box opaque

set arrow from 50e-9, graph 0 to 50e-9, graph 1 nohead ls 9
set label "top of the low range, 50 nA" at 50e-9, graph 0.06 left offset 0.5, 0

plot for [i=1:3] data."/model_low_".word(corners, i).".dat" using "current_a":"frequency_hz" with lines ls i \
       title "model, ".corner_name(i), \
     for [i=1:3] data."/transfer_low_".word(corners, i).".dat" using "current_a":"frequency_hz" with points ls i \
       title "transistors, ".corner_name(i)
