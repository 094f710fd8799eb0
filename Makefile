# OleLineFront: build and checks.
#   make            netlists the leaf cells and runs the chain's benches at tt, printing their figures
#   make test       the measurement procedures' known-answer tests, the plain decks, then `signoff run`
#                   on every configuration in signoff/ (what CI runs)
#   make layout     the drawn cells' GDS and flat extractions in build/layout/
#   make crossings  each block's shortest bench at the 32 crossings of the ranges (outside CI): doc/crossings.md
#   make png        doc/lna_core.png and doc/flt_bias.png, the drawn cells (KLayout in batch)
#   make model      compiles the Verilog-A OTA model (model/olf_ota.va) with OpenVAF into build/model/
#   make records    the long records on the OTA model (outside CI): doc/records.md, doc/records/*.csv
#   make datasheet  the datasheet's typical curves (outside CI): doc/curves/*.csv and doc/curve_*.png
SHELL   := /bin/bash
CELLS   := olf_ota_lna olf_ota_flt olf_bias olf_lna_fb
NETS    := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON_EXE ?= python3
XSCHEM  := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'
# The benches of the chain at the typical corner (mismatch rows run one plain sample here).
TT_BENCHES := ac noise offset tran hd3 cm_tone startup chain_start loop_lna loop_lna_open loop_lna_b3 loop_eq loop_bq cmrr model model_hd3
# The ports of each leaf cell, in the architecture's order.
PORTS_olf_ota_lna := inp inn outp outn vocm ibias vdd vss
PORTS_olf_ota_flt := inp inn outp outn vocm ibias vdd vss
PORTS_olf_bias    := vdd vss ib_lna ib_eq ib_bq
PORTS_olf_lna_fb  := inp inn sum_p sum_n oa_p oa_n vss r2p1 r2p2 r2p3 r2p4 r2n1 r2n2 r2n3 r2n4

.PHONY: all netlists layout model tt test test-meas test-decks signoff crossings png datasheet records clean
all: tt

netlists: $(NETS)

# An empty HOME has no ~/.xschem, without which some xschem runs exit 1 with no netlist.
build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) -o build/xschem -N $*.spice $<
	@grep -qx '\.subckt $* $(PORTS_$*)' $@ || { echo "Error: $@ lacks '.subckt $* $(PORTS_$*)'"; rm -f $@; exit 1; }

# The drawn cells: each layout/CELL.tcl is a Magic script on the kit's device generators that writes
# build/layout/CELL.gds (run in build/layout, with the kit's magicrc); layout/flat_ext.tcl then
# writes the flat extraction build/layout/CELL_flat.ext that meas/matching.tcl reads, and the flat
# dump build/layout/CELL_flat.cif that meas/supply.tcl reads.
# (every layout/CELL.tcl but the shared procs and the flat extraction is a drawn cell)
DRAWN   := $(filter-out draw flat_ext,$(basename $(notdir $(wildcard layout/*.tcl))))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(DRAWN:%=build/layout/%.gds) $(DRAWN:%=build/layout/%_flat.ext)

layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl > $*.log 2>&1 < /dev/null || { tail -n 20 $*.log; exit 1; }
	@test -s $@ || { echo "Error: layout/$*.tcl wrote no $@"; exit 1; }

build/layout/%_flat.ext: build/layout/%.gds layout/flat_ext.tcl
	cd build/layout && OLF_CELL=$* magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/flat_ext.tcl > $*_flat.log 2>&1 < /dev/null || { tail -n 20 $*_flat.log; exit 1; }
	@grep -q '^device ' $@ || { echo "Error: $@ has no devices"; exit 1; }
	@grep -q '^DS ' build/layout/$*_flat.cif || { echo "Error: build/layout/$*_flat.cif has no symbol"; exit 1; }

# The OTA model: OpenVAF is continuous-time, so the model uses ddt() only; the bench `model` loads
# the compiled library with pre_osdi.
model: build/model/olf_ota.osdi

build/model/olf_ota.osdi: model/olf_ota.va
	@mkdir -p build/model
	openvaf $< -o $@
	@test -s $@ || { echo "Error: openvaf wrote no $@"; exit 1; }

tt: netlists layout model
	signoff sim signoff/olelinefront.toml $(TT_BENCHES) --corner tt --samples 0

test: test-meas test-decks signoff

test-meas:
	tclsh tests/meas/all.tcl

# Plain decks of the cells, run as a user would (no simulator flags), held to their expect lines.
test-decks: netlists
	tclsh tests/decks/run.tcl

signoff: netlists layout model
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).log || status=1; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -qE '^SIGNOFF (PASS|OPEN)( |$$)' || status=1; \
	done; exit $$status

# The crossings of the specification's ranges, outside CI: process ss, ff, sf and fs, passives low and high,
# vdd 1.71 and 1.89 V, -40 and 85 C (32 crossings, every cell from its schematic); each block's shortest bench
# and the headroom bench, judged by signoff, tabled in doc/crossings.md.
crossings: netlists
	tclsh benches/crossings.tcl

# The drawn cells as pictures for the datasheet (doc/lna_core.png, doc/flt_bias.png): generated
# files, committed with their generator.
png: layout
	$(PYTHON_EXE) layout/core_png.py

# The long records on the OTA model, outside CI (benches/records_run.tcl, about 40 minutes): HD3 against
# output level and frequency and a multitone record on the model chain, and the multitone's time on the
# model chain against the transistor chain, at tt, slow_cold and fast_hot, each a `signoff sim` of a
# scratch configuration under build/records/; writes doc/records.md and doc/records/*.csv.
# RECORDS_CELLS=FILE runs on a hand-written model_cells.spice in place of model/modelbench.tcl's.
records: netlists layout model
	tclsh benches/records_run.tcl $(if $(RECORDS_CELLS),-cells $(RECORDS_CELLS))

# The datasheet's typical curves, outside CI: benches that only write curve data, on the chain with the
# extracted LNA core, in a scratch configuration under build/datasheet/ (tt, slow_cold, fast_hot; the noise
# at tt, -40, 27 and 85 C, and at fast_highrc; the supply rejection at tt, with no mismatch and with three
# mismatch samples); CSVs in doc/curves/, drawn by gnuplot into doc/curve_*.png. The HD3 plot reads
# doc/records/hd3_level.csv (`make records`) and fails when it is missing. `tclsh doc/curves/curves.tcl
# -plots` draws again from the committed CSVs, simulating nothing.
datasheet: netlists layout
	tclsh doc/curves/curves.tcl

clean:
	rm -rf build spec
