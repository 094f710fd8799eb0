# doc/curves/style.gp: what every datasheet plot shares; loaded by each doc/curves/*.gp.
# Called as: gnuplot -c doc/curves/NAME.gp DATA PNG CAPTION (from the project's root; doc/curves/curves.tcl
# does it), each script setting data, png and caption from its arguments before it loads this file
# (load clears ARG1...). The caption names the run the data came from, and goes under the plot.
# gnuplot's png terminal (libgd), not pngcairo: pngcairo's antialiased lines made these plots 42 to
# 47 kB, over the datasheet's 40 kB a plot; png makes them 28 to 38 kB in truecolor, and 10 to 15 kB
# with a colour map (notruecolor: the noise plot with its fourth curve and its band was 44 kB in
# truecolor). It draws no dash types, so lines differ by colour and width only.
set terminal png size 640,400 font "DejaVu Sans,9" noenhanced notruecolor
set output png
set datafile separator comma
set datafile columnheaders
set grid xtics ytics mxtics lc rgb "#d0d0d0" lw 1, lc rgb "#ececec" lw 1
set key top right box opaque samplen 2 spacing 1.1 height 0.6 font ",8"
set bmargin at screen 0.22
set tmargin at screen 0.92
set lmargin at screen 0.10
set rmargin at screen 0.97
# the caption: room for four lines under the axis label
set label 99 caption at screen 0.01, screen 0.1 left font ",7" textcolor rgb "#555555"
# one colour a corner (or a temperature), the same in every plot: typical black, slow/cold blue, fast/hot red
set linetype 1 lc rgb "#000000" lw 2 dt 1
set linetype 2 lc rgb "#1f5fbf" lw 2 dt 1
set linetype 3 lc rgb "#c8281e" lw 2 dt 1
set format x "%.0s%c"
corner_tt = "tt: tt, 1.8 V, 27 C"
corner_sc = "slow_cold: ss, 1.71 V, -40 C, R and C high"
corner_fh = "fast_hot: ff, 1.89 V, 85 C, R and C low"
