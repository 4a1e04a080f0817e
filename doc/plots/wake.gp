# EN and RST from EN rising, 50 nA, low range, at typical and slow_cold
data = ARG1
load "doc/plots/style.gp"
figures = "wake_period_end_us_typical wake_period_end_us_slow_cold"
@need_figures
set output ARG2

set xrange [-0.5:12]
set yrange [-0.15:1.7]
set ytics 0, 0.4, 1.2
set format y "%.1f"
set ylabel "Voltage (V)"
set key top right box opaque horizontal
set lmargin at screen 0.10
set rmargin at screen 0.97
set arrow 1 from 5, graph 0 to 5, graph 1 nohead ls 9 lc rgb "#b2182b"
set label 1 "limit 5 µs" at 5, graph 0.9 left offset 0.5, 0 tc rgb "#b2182b"

set multiplot title "Wake-up at 50 nA, low range"

set tmargin at screen 0.91
set bmargin at screen 0.54
unset xlabel
set format x ""
set label 3 "typical" at graph 0.015, graph 0.9
set label 2 sprintf("first period\nends %.2f µs", wake_period_end_us_typical) \
    at wake_period_end_us_typical - 0.3, 0.55 right
set arrow 2 from wake_period_end_us_typical - 0.25, 0.55 to wake_period_end_us_typical, 0.55 head size 0.1, 25
plot data."/wake_typical.dat" using "time_us":"en_v" with lines lc rgb "#a0a0a0" lw 3.5 title "EN", \
     "" using "time_us":"rst_v" with lines ls 1 lw 1.2 title "RST"

set tmargin at screen 0.49
set bmargin at screen 0.12
set xlabel "Time from EN rising (µs)"
set format x "%g"
set label 3 "slow\\_cold"
set label 2 sprintf("first period\nends %.2f µs", wake_period_end_us_slow_cold) \
    at wake_period_end_us_slow_cold - 0.3, 0.55 right
set arrow 2 from wake_period_end_us_slow_cold - 0.25, 0.55 to wake_period_end_us_slow_cold, 0.55 head size 0.1, 25
plot data."/wake_slow_cold.dat" using "time_us":"en_v" with lines lc rgb "#a0a0a0" lw 3.5 title "EN", \
     "" using "time_us":"rst_v" with lines ls 2 lw 1.2 dt 1 title "RST"

unset multiplot
