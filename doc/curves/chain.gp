# doc/curves/chain.gp: the chain's response, differential ADC input over the line's differential EMF,
# 1 kHz to 30 MHz, at the three corners (data: doc/curves/chain_response.csv).
data = ARG1; png = ARG2; caption = ARG3
load "doc/curves/style.gp"
set title "Chain response: ADC input over the line's EMF (100 ohm line, 100 nF coupling, ADC load)"
set logscale x
set xrange [1e3:30e6]
set xlabel "frequency (Hz)" offset 0, 0.5
set ylabel "|H| (dB)"
set yrange [-40:20]
set key bottom left
plot data using "freq_hz":"tt_db" with lines lt 1 title corner_tt, \
     ""   using "freq_hz":"slow_cold_db" with lines lt 2 title corner_sc, \
     ""   using "freq_hz":"fast_hot_db" with lines lt 3 title corner_fh
