# doc/curves/hd3.gp: HD3 against the differential output level at 200 kHz, one line a corner, from the
# OTA model's records (doc/records/hd3_level.csv, `make records`). doc/curves/curves.tcl checks that
# file and hands this script its 200 kHz rows as three blocks (tt, slow_cold, fast_hot), each
# "vpp hd3_dbc" sorted by level. The short grey bar marks the hd3 row's limit, at most -55 dBc at
# 1 Vpp (a transistor row; these curves are the model's).
data = ARG1; png = ARG2; caption = ARG3
load "doc/curves/style.gp"
set datafile separator whitespace
set datafile nocolumnheaders
set title "Third harmonic against output level, 200 kHz (OTA model records)"
set xrange [0:2.2]
set format x "%g"
# the limit's bar always in view: the top at least -50 dBc, the bottom at most -90
set yrange [*<-90:-50<*]
set xlabel "differential output level at the ADC input (Vpp)" offset 0, 0.5
set ylabel "HD3 (dBc)"
set key bottom right
set arrow 1 from 0.9, first -55 to 1.1, first -55 nohead lw 3 lc rgb "#888888"
set label 1 "limit at 1 Vpp: -55" at 1.12, first -55 left font ",8" textcolor rgb "#555555"
plot data index 0 using 1:2 with linespoints lt 1 pt 7 ps 0.6 title corner_tt, \
     ""   index 1 using 1:2 with linespoints lt 2 pt 7 ps 0.6 title corner_sc, \
     ""   index 2 using 1:2 with linespoints lt 3 pt 7 ps 0.6 title corner_fh
