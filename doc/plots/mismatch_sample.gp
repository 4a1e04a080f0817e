# Successive periods of one mismatch sample at typical, 10 nA, low range
data = ARG1
load "doc/plots/style.gp"
figures = "mismatch_pair_us mismatch_split_pct"
@need_figures
set output ARG2

set xlabel "Period after the wake hold"
set ylabel "Period (µs)"
set xtics 1
set xrange [0.5:6.5]
set format y "%.2f"
set offsets 0, 0, 0.03, 0.03
set key top right box opaque

set title "Mismatch sample 1 at typical, 10 nA, low range"

plot data."/mismatch_typical_sample_1.dat" using "period_index":"period_us" with linespoints ls 1 lw 1 pt 7 ps 1.2 \
       title sprintf("successive periods, split %.2f%%", mismatch_split_pct), \
     mismatch_pair_us with lines ls 9 title sprintf("pair average, %.3f µs", mismatch_pair_us)
