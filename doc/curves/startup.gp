# doc/curves/startup.gp: start-up from zero at the three corners, the startup bench's 60 us window
# (data: doc/curves/startup.csv). Above: the bias's three output currents (to the LNA, the equalizer
# and the biquad: one colour a corner; the three lie on one another). Below: the chain's output common
# mode, and the supply (thin). The grey line marks the supply's 90 %, 9 us, where the startup row's
# time starts.
data = ARG1; png = ARG2; caption = ARG3
load "doc/curves/style.gp"
set multiplot
set xrange [0:60]
set lmargin at screen 0.10
set rmargin at screen 0.97
set tmargin at screen 0.92
set bmargin at screen 0.60
set title "Start-up from zero: supply and VOCM ramped from 0 V in 10 us, line attached"
unset key
set label 1 "each corner's three outputs (LNA, equalizer, biquad) lie on one another" at graph 0.25, graph 0.22 left font ",8" textcolor rgb "#555555"
set format x ""
set ylabel "bias outputs (uA)"
set arrow 1 from 9, graph 0 to 9, graph 1 nohead lc rgb "#888888"
plot data using "time_us":"ib_lna_ua_tt" with lines lt 1 notitle, \
     ""   using "time_us":"ib_eq_ua_tt" with lines lt 1 notitle, \
     ""   using "time_us":"ib_bq_ua_tt" with lines lt 1 notitle, \
     ""   using "time_us":"ib_lna_ua_slow_cold" with lines lt 2 notitle, \
     ""   using "time_us":"ib_eq_ua_slow_cold" with lines lt 2 notitle, \
     ""   using "time_us":"ib_bq_ua_slow_cold" with lines lt 2 notitle, \
     ""   using "time_us":"ib_lna_ua_fast_hot" with lines lt 3 notitle, \
     ""   using "time_us":"ib_eq_ua_fast_hot" with lines lt 3 notitle, \
     ""   using "time_us":"ib_bq_ua_fast_hot" with lines lt 3 notitle
unset title
set tmargin at screen 0.58
set bmargin at screen 0.22
set format x "%g"
set xlabel "time from the supply ramp's start (us); grey line: the supply's 90 %" offset 0, 0.5
set key at graph 0.98, graph 0.40 right font ",8"
unset label 1
set label 2 "thick: the chain's output common mode (ADC input); thin: the supply" at graph 0.2, graph 0.06 left font ",8" textcolor rgb "#555555"
set ylabel "volts"
set yrange [0:2]
unset label 99
plot data using "time_us":"out_cm_v_tt" with lines lt 1 title corner_tt, \
     ""   using "time_us":"out_cm_v_slow_cold" with lines lt 2 title corner_sc, \
     ""   using "time_us":"out_cm_v_fast_hot" with lines lt 3 title corner_fh, \
     ""   using "time_us":"vdd_v_tt" with lines lt 1 lw 1 notitle, \
     ""   using "time_us":"vdd_v_slow_cold" with lines lt 2 lw 1 notitle, \
     ""   using "time_us":"vdd_v_fast_hot" with lines lt 3 lw 1 notitle
unset multiplot
