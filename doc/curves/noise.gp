# doc/curves/noise.gp: the input-referred noise density, referred to the line's differential EMF,
# 10 kHz to 10 MHz, typical process and supply at -40, 27 and 85 C, and the noise row's worst corner,
# fast_highrc at 85 C (data: doc/curves/noise.csv). The two grey lines bound the downstream band, 138 kHz
# to 1.104 MHz; below it the OTAs' flicker noise rises. The short grey bar marks the noise row's limit,
# at most 15 nV/rtHz at 200 kHz.
data = ARG1; png = ARG2; caption = ARG3
load "doc/curves/style.gp"
set title "Input-referred noise density (referred to the line's EMF); tt is 1.8 V"
set logscale xy
set xrange [1e4:1e7]
set yrange [5:200]
set ytics ("5" 5, "7" 7, "10" 10, "15" 15, "20" 20, "30" 30, "50" 50, "70" 70, "100" 100, "200" 200)
set xlabel "frequency (Hz)" offset 0, 0.5
set ylabel "noise density (nV/rtHz)"
set key top left
# the worst corner: a fourth colour, beside style.gp's three
set linetype 4 lc rgb "#d08000" lw 2 dt 1
set arrow 2 from 138e3, graph 0 to 138e3, graph 1 nohead lc rgb "#888888"
set arrow 3 from 1.104e6, graph 0 to 1.104e6, graph 1 nohead lc rgb "#888888"
set label 2 "band: 138 kHz to 1.104 MHz" at 390e3, graph 0.04 center font ",8" textcolor rgb "#555555"
set arrow 1 from 150e3, first 15 to 270e3, first 15 nohead lw 3 lc rgb "#888888"
set label 1 "limit at 200 kHz: 15" at 280e3, first 15 left font ",8" textcolor rgb "#555555"
plot data using "freq_hz":"vn_tt_m40c_nv" with lines lt 2 title "tt, -40 C", \
     ""   using "freq_hz":"vn_tt_27c_nv" with lines lt 1 title "tt, 27 C", \
     ""   using "freq_hz":"vn_tt_85c_nv" with lines lt 3 title "tt, 85 C", \
     ""   using "freq_hz":"vn_fast_highrc_85c_nv" with lines lt 4 title "fast_highrc, 85 C"
