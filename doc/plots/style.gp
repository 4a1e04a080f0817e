# Terminal and corner styles shared by the datasheet plots

set terminal pngcairo size 640,400 font "DejaVu Sans,9" linewidth 1 enhanced
set encoding utf8
set datafile columnheaders
set grid xtics ytics lt 1 lc rgb "#cccccc" lw 1
set key samplen 2.5 spacing 1.1 Left reverse

# corners: dark colours, and points and dashes that still differ in grey
set style line 1 lc rgb "#000000" lw 1.5 dt 1 pt 7 ps 0.7
set style line 2 lc rgb "#1f4e9c" lw 1.5 dt 2 pt 8 ps 1.2
set style line 3 lc rgb "#b2182b" lw 1.5 dt 4 pt 4 ps 1.2

# limits and marks
set style line 9 lc rgb "#404040" lw 1.2 dt 3

corners = "typical slow_cold fast_hot"
corner_name(i) = word("typical slow\\_cold fast\\_hot", i)

current_tics = '("100 pA" 1e-10, "1 nA" 1e-9, "10 nA" 1e-8, "100 nA" 1e-7, "1 µA" 1e-6, "10 µA" 1e-5)'
frequency_tics = '("100 Hz" 1e2, "1 kHz" 1e3, "10 kHz" 1e4, "100 kHz" 1e5, "1 MHz" 1e6, "10 MHz" 1e7, "100 MHz" 1e8, "1 GHz" 1e9, "10 GHz" 1e10)'

# figures for legends and labels, each plot naming those it needs
load data."/figures.gp"
need_figures = 'do for [name in figures] { if (!exists(name)) { exit error "no figure ".name." in ".data."/figures.gp" } }'
