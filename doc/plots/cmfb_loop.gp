# Loop gain of the preamplifier's common-mode loop, extracted comparator, three corners
data = ARG1
load "doc/plots/style.gp"
figures = "phase_margin_deg_typical phase_margin_deg_slow_cold phase_margin_deg_fast_hot"
@need_figures
set output ARG2

set logscale x
set xrange [9e3:3e9]
set lmargin at screen 0.11
set rmargin at screen 0.97

set multiplot title "Common-mode loop gain of the extracted comparator (Tian's probe)"

set tmargin at screen 0.91
set bmargin at screen 0.54
set xtics autofreq
set format x ""
set ylabel "Magnitude (dB)"
set yrange [-60:40]
set ytics 20
set key bottom left box opaque
set arrow 1 from graph 0, first 0 to graph 1, first 0 nohead ls 9
plot for [i=1:3] data."/cmfb_".word(corners, i).".dat" using "frequency_hz":"magnitude_db" with lines ls i \
       title sprintf("%s, phase margin %.1f°", corner_name(i), value("phase_margin_deg_".word(corners, i)))

set tmargin at screen 0.49
set bmargin at screen 0.12
set format x "%g"
set xtics @frequency_tics
set xlabel "Frequency"
set ylabel "Phase (degrees)"
set yrange [-205:20]
set ytics 45
unset arrow 1
set arrow 2 from graph 0, first -180 to graph 1, first -180 nohead ls 9
set label 2 "−180°" at graph 0.01, first -180 offset 0, -0.6
set arrow 3 from graph 0, first -130 to graph 1, first -130 nohead ls 9 lc rgb "#b2182b"
set label 3 "phase for a 50° margin (limit)" at graph 0.01, first -130 offset 0, -0.6 tc rgb "#b2182b"
unset key
plot for [i=1:3] data."/cmfb_".word(corners, i).".dat" using "frequency_hz":"phase_deg" with lines ls i notitle

unset multiplot
