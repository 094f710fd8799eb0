# doc/curves/eq.gp: the equalizer's boost, its differential output over its input, 1 kHz to 30 MHz,
# at the three corners (data: doc/curves/eq_boost.csv).
data = ARG1; png = ARG2; caption = ARG3
load "doc/curves/style.gp"
set title "Equalizer boost: equalizer output over equalizer input, in the chain"
set logscale x
set xrange [1e3:30e6]
set xlabel "frequency (Hz)" offset 0, 0.5
set ylabel "|H_eq| (dB)"
set key top left
set arrow 1 from 1e6, graph 0 to 1e6, graph 1 nohead lc rgb "#888888"
set label 1 "1 MHz" at 1e6, graph 0.05 left offset 0.5, 0 font ",8" textcolor rgb "#555555"
plot data using "freq_hz":"tt_db" with lines lt 1 title corner_tt, \
     ""   using "freq_hz":"slow_cold_db" with lines lt 2 title corner_sc, \
     ""   using "freq_hz":"fast_hot_db" with lines lt 3 title corner_fh
