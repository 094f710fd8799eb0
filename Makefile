# OleLineFront: build and checks.
#   make            netlists the leaf cells and runs the chain's benches at tt, printing their figures
#   make test       the measurement procedures' known-answer tests, then `signoff run` on every
#                   configuration in signoff/ (what CI runs)
SHELL   := /bin/bash
CELLS   := olf_ota_lna olf_ota_flt olf_bias
NETS    := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
XSCHEM  := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'
# The benches of the chain at the typical corner (mismatch rows run one plain sample here).
TT_BENCHES := ac noise offset tran hd3 startup loop_lna loop_lna_b3 loop_eq loop_bq cmrr
# The ports of each leaf cell, in the architecture's order.
PORTS_olf_ota_lna := inp inn outp outn vocm ibias vdd vss
PORTS_olf_ota_flt := inp inn outp outn vocm ibias vdd vss
PORTS_olf_bias    := vdd vss ib_lna ib_eq ib_bq

.PHONY: all netlists tt test test-meas signoff clean
all: tt

netlists: $(NETS)

# An empty HOME has no ~/.xschem, without which some xschem runs exit 1 with no netlist.
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@grep -qx '\.subckt $* $(PORTS_$*)' $@ || { echo "Error: $@ lacks '.subckt $* $(PORTS_$*)'"; rm -f $@; exit 1; }

tt: netlists
	signoff sim signoff/olelinefront.toml $(TT_BENCHES) --corner tt --samples 0

test: test-meas signoff

test-meas:
	tclsh tests/meas/all.tcl

signoff: netlists
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log || status=1; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -qE '^SIGNOFF (PASS|OPEN)( |$$)' || status=1; \
	done; exit $$status

clean:
	rm -rf build spec
