* OleLineFront plain deck: olf_bias alone at ss, 1.71 V, -40 C, as a user's own deck would run it
* (the kit's combined library, no simulator flags; design review R3: a device outside the kit's
* bins stopped such a deck at ss with a model-check error). tests/decks/run.tcl fills in the kit's
* and the build's paths, runs it and holds each printed figure to the range on its 'expect' line.
* Each output sinks its current from a PMOS diode as in its OTA (pfet_01v8 W=4 L=1 from vdd).
* expect i_lna_ua 5 20
* expect i_eq_ua 5 20
* expect i_bq_ua 5 20
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice ss
.include @ROOT@/build/xschem/olf_bias.spice
.temp -40
Vdd vdd 0 1.71
Vl vdd dl 0
Ve vdd de 0
Vb vdd db 0
Xdl ib_lna ib_lna dl dl sky130_fd_pr__pfet_01v8 W=4 L=1
Xde ib_eq ib_eq de de sky130_fd_pr__pfet_01v8 W=4 L=1
Xdb ib_bq ib_bq db db sky130_fd_pr__pfet_01v8 W=4 L=1
Xbias vdd 0 ib_lna ib_eq ib_bq olf_bias
.control
set num_threads=1
op
let i_lna_ua = 1e6*i(Vl)
let i_eq_ua = 1e6*i(Ve)
let i_bq_ua = 1e6*i(Vb)
print i_lna_ua i_eq_ua i_bq_ua
.endc
.end
