# doc/curves/bq.gp: the biquad's response, its differential output over its input, 1 kHz to 30 MHz,
# at the three corners (data: doc/curves/bq_response.csv). The shaded band is the locked window of
# its -3 dB frequency, 1.1 to 1.9 MHz (the bq_corner row).
data = ARG1; png = ARG2; caption = ARG3
load "doc/curves/style.gp"
set title "Biquad response: biquad output over biquad input, in the chain"
set logscale x
set xrange [1e3:30e6]
set yrange [-40:5]
set xlabel "frequency (Hz)" offset 0, 0.5
set ylabel "|H_bq| (dB)"
set key bottom left
set object 1 rect from 1.1e6, graph 0 to 1.9e6, graph 1 fc rgb "#ececec" fs solid noborder behind
set arrow 1 from graph 0, first -3 to graph 1, first -3 nohead lc rgb "#888888"
set label 1 "-3 dB" at 2e3, first -3 offset 0, 0.6 font ",8" textcolor rgb "#555555"
set label 2 "window of the -3 dB frequency: 1.1 to 1.9 MHz (shaded)" at 1.05e6, graph 0.94 right font ",8" textcolor rgb "#555555"
plot data using "freq_hz":"tt_db" with lines lt 1 title corner_tt, \
     ""   using "freq_hz":"slow_cold_db" with lines lt 2 title corner_sc, \
     ""   using "freq_hz":"fast_hot_db" with lines lt 3 title corner_fh
