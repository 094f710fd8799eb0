# doc/curves/psr.gp: the supply's reach to the ADC input, 10 kHz to 2 MHz at tt (data: doc/curves/psr.csv):
# a 1 V ac tone on vdd, the output common mode and the differential output in dB of it, with no
# mismatch (thick) and in each of three mismatch samples (thin). With no mismatch the differential
# output is only the drawn LNA core's own asymmetry.
data = ARG1; png = ARG2; caption = ARG3
load "doc/curves/style.gp"
set title "Supply to ADC input: 1 V ac on vdd, tt, 1.8 V, 27 C"
set logscale x
set xrange [1e4:2e6]
set yrange [-130:0]
set ytics 10
set xlabel "frequency (Hz)" offset 0, 0.5
set ylabel "output over the tone on vdd (dB)"
set key top left
set linetype 4 lc rgb "#7f7f7f" lw 1 dt 1
set linetype 5 lc rgb "#c8281e" lw 1 dt 1
plot data using "freq_hz":"cm_db" with lines lt 1 title "output common mode, no mismatch", \
     ""   using "freq_hz":"cm_s1_db" with lines lt 4 title "output common mode, mismatch samples 1 to 3", \
     ""   using "freq_hz":"cm_s2_db" with lines lt 4 notitle, \
     ""   using "freq_hz":"cm_s3_db" with lines lt 4 notitle, \
     ""   using "freq_hz":"dm_db" with lines lt 2 title "differential, no mismatch", \
     ""   using "freq_hz":"dm_s1_db" with lines lt 5 title "differential, mismatch samples 1 to 3", \
     ""   using "freq_hz":"dm_s2_db" with lines lt 5 notitle, \
     ""   using "freq_hz":"dm_s3_db" with lines lt 5 notitle
