# lobmix build, simulation and tests

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

CELLS := lobmix_bias lobmix_lobuf lobmix_mixer lobmix_servo lobmix_ifhalf lobmix_cmfb lobmix_rangebuf
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := $(basename $(notdir $(wildcard layout/*.tcl)))
GDS := $(LAYOUTS:%=build/gds/%.gds)
PYTHON_EXE ?= /opt/eda/bin/python3
PYTHON_SYSTEM ?= $(shell command -v /usr/bin/python3 || command -v python3)
VENV := build/venv
PYTHON := $(VENV)/bin/python

.PHONY: all setup netlists layouts extracted wires venv cosim channel rnoise test signoff pytest crossings offset200 plots model-records rc-record clean \
	seq_bench seq_reset seq_sim seq_flow

all: netlists layouts extracted wires venv cosim

setup:
	tools/setup

# NETLISTS
# xschem needs a ~/.xschem folder, and parallel runs need the in-memory undo buffer.
netlists: $(NETLISTS)

build/xschem/%.spice: cells/%.sch | setup
	@mkdir -p $(@D)
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

# LAYOUTS
# Each script draws its cell in Magic from the kit's device generators and writes build/gds/CELL.gds.
# Magic writes rppd bodies without EXTBlock, which the kit's LVS needs, so it is added after.
layouts: $(GDS)

build/gds/%.gds: layout/%.tcl | setup
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) < /dev/null > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@"; tail -20 $(@D)/$*.log; exit 1; }
	$(PYTHON_EXE) tools/extblock.py $@

# EXTRACTED NETLISTS
# Magic's extraction has one device per finger. Merging the parallel fingers keeps every
# wiring capacitance and makes a transient of the channel about three times cheaper.
MERGED := $(LAYOUTS:%=build/merged/%.spice)

extracted: $(MERGED)

# The cell's own configuration may simulate the merged netlist, which does not exist yet, so
# the extraction runs from a configuration written here that lists the cell and its layout only.
build/merged/%.spice: build/gds/%.gds $(NETLISTS) tools/merge_fingers.py
	@mkdir -p $(@D) build/extract
	@printf 'include = "signoff/%s.limits.toml"\nname = "%s"\n\n[library]\ncells = ["%s"]\nschematic = "build/xschem/{cell}.spice"\nlayout = "build/gds/{cell}.gds"\n' $* $* $* > build/extract/$*.toml
	signoff extract build/extract/$*.toml $*
	$(PYTHON_EXE) tools/merge_fingers.py build/extracted/$*.spice $@

# WIRE ESTIMATES
# A configuration that extracts one drawn cell gives the other its extracted wiring as an
# estimate. The files are written from the extractions, so a redraw cannot leave them stale.
WIRES := build/wires/wires_lobuf_drawn.spice build/wires/wires_mixer_drawn.spice build/wires/wires_core_schematic.spice

wires: $(WIRES)

build/wires/wires_lobuf_drawn.spice: build/merged/lobmix_mixer.spice tools/wire_totals.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) tools/wire_totals.py build/extracted/lobmix_mixer.spice lobmix_mixer --nets logp,logn,xp,xn,mp,mn \
	  --prefix cm --title "the LO buffer is extracted and the mixer core is a schematic" --out $@

build/wires/wires_mixer_drawn.spice: build/merged/lobmix_lobuf.spice tools/wire_totals.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) tools/wire_totals.py build/extracted/lobmix_lobuf.spice lobmix_lobuf --nets logp,logn \
	  --prefix cl --title "the mixer core is extracted and the LO buffer is a schematic" --out $@

# With both drawn cells as schematics (the IF half's and the CMFB's own configurations) both estimates apply.
build/wires/wires_core_schematic.spice: build/wires/wires_lobuf_drawn.spice build/wires/wires_mixer_drawn.spice
	{ echo "* lobmix inner wiring while the mixer core and the LO buffer are both schematics"; \
	  echo "* Written by make from the capacitors of $(notdir $^)."; \
	  echo ".subckt lobmix_inner_wires VSS logp logn xp xn mp mn"; \
	  grep -h '^c[ml]_' $^; echo ".ends lobmix_inner_wires"; } > $@
	@test $$(grep -c '^c[ml]_' $@) -eq 8 || { echo "$@: expected eight capacitors"; rm -f $@; exit 1; }

# SEQUENCER FOR THE RANGE STEP
# ngspice's d_cosim runs lobmix_seq in Icarus behind a wrapper with one input and one output vector.
cosim: build/seq/rangestep.vvp

build/seq/rangestep.vvp: benches/rangestep_seq.sv rtl/lobmix_seq.sv | setup
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ -s rangestep_seq $^

# PYTHON
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt | setup
	$(PYTHON_SYSTEM) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# MAIN JOB: the channel at the typical corner
channel: netlists layouts extracted venv
	signoff sim signoff/lobmix.toml cg --corner tt
	signoff sim signoff/lobmix.toml beat --corner tt

# RECORDS OUTSIDE CI
# Each prints its rows as signoff sim does; the results are kept in doc/design_notes.rst.
CROSSINGS := ss_hot ff_cold ss_bcs_cold ff_wcs_hot
CROSSING_BENCHES := headroom stab startup

crossings: netlists layouts extracted venv
	@status=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  echo "== $$bench at $$corner"; signoff sim crossings/lobmix_crossings.toml $$bench --corner $$corner || status=1; \
	done; done; exit $$status

# offset over 200 samples on the merged netlists that CI runs, and on Magic's netlists
offset200: netlists layouts extracted venv
	signoff sim signoff/lobmix.toml offset --corner tt --samples 200
	signoff sim records/lobmix_offset_fingers.toml offset --corner tt --samples 200

# model curves at each corner: compression, gain and noise over the IF, written to records/
MODEL_CORNERS := tt ss_cold ff_hot
MODEL_RUNS := build/signoff/lobmix_model_curves.sim.model_curves/spec/model_curves

model-records: netlists layouts extracted venv
	@echo "# written by make model-records from records/lobmix_model_curves.toml; a failed corner keeps its error" > records/lobmix_model_curves.txt
	@status=0; for corner in $(MODEL_CORNERS); do \
	  echo "[$$corner]" >> records/lobmix_model_curves.txt; \
	  if signoff sim records/lobmix_model_curves.toml model_curves --corner $$corner > build/model_curves_$$corner.log 2>&1; \
	  then grep -E '^[a-z_0-9]+ = ' $(MODEL_RUNS)/$$corner/command.log >> records/lobmix_model_curves.txt; \
	  else status=1; echo "failed: $$(tail -3 build/model_curves_$$corner.log | tr '\n' ' ')" >> records/lobmix_model_curves.txt; fi; \
	done; exit $$status

# resistance record: both drawn cells extracted with wire resistance against capacitance only,
# LO levels and edges and the gain at the extreme corners, written to records/lobmix_rc.txt
RC_CORNERS := ss_cold,ff_hot

rc-record: netlists layouts venv
	@mkdir -p build/rc
	signoff sim -j 2 records/lobmix_rc_c.toml lo_levels cg --corner $(RC_CORNERS) > build/rc/reference.log 2>&1 \
	  || { tail -5 build/rc/reference.log; exit 1; }
	signoff sim -j 2 records/lobmix_rc.toml lo_levels cg --corner $(RC_CORNERS) > build/rc/resistive.log 2>&1 \
	  || { tail -5 build/rc/resistive.log; exit 1; }
	$(PYTHON) tools/rc_record.py --reference build/rc/reference.log --resistive build/rc/resistive.log \
	  --header "# written by make rc-record on $$(git describe --always --dirty): signoff sim records/lobmix_rc_c.toml \
	(capacitance only) and records/lobmix_rc.toml (parasitics = \"rc\" for both drawn cells), benches lo_levels and cg, \
	high range, at $(RC_CORNERS)" --out records/lobmix_rc.txt

# KIT CHECK: one rppd's .noise against 4kTR, which the noise figure rests on
rnoise: venv
	signoff sim signoff/lobmix.toml rnoise --corner tt

# LOGIC
# Each simulation prints its figure last. A run that stops before it fails here, so a
# crash never reads as a pass.
SEQ_DIR ?= build/seq
SEQ_RTL := rtl/lobmix_seq.sv
IVERILOG := iverilog -g2012 -Wall -Wno-timescale

seq_sim: seq_bench seq_reset

seq_bench:
	@mkdir -p $(SEQ_DIR)
	$(IVERILOG) -o $(SEQ_DIR)/bench.vvp tb/lobmix_seq_tb.sv tb/lobmix_seq_model.sv $(SEQ_RTL)
	@vvp -n $(SEQ_DIR)/bench.vvp > $(SEQ_DIR)/bench.log; status=$$?; cat $(SEQ_DIR)/bench.log; \
	  test $$status -eq 0 && grep -Eq '^failures = [0-9]+$$' $(SEQ_DIR)/bench.log \
	  || { echo "seq_bench: the simulation did not finish"; exit 1; }

seq_reset:
	@mkdir -p $(SEQ_DIR)
	$(IVERILOG) -o $(SEQ_DIR)/reset.vvp tb/lobmix_seq_reset_tb.sv $(SEQ_RTL)
	@vvp -n $(SEQ_DIR)/reset.vvp > $(SEQ_DIR)/reset.log; status=$$?; cat $(SEQ_DIR)/reset.log; \
	  test $$status -eq 0 && grep -Eq '^unknown_outputs = [0-9]+$$' $(SEQ_DIR)/reset.log \
	  || { echo "seq_reset: the simulation did not finish"; exit 1; }

# stock OpenROAD-flow-scripts at the slow and fast corners, in build/seq_flow
seq_flow:
	$(PYTHON_SYSTEM) flow/seq_flow.py --work build/seq_flow

# DATASHEET PLOTS from the run folders of the last whole sign-off
plots: venv
	$(PYTHON) tools/datasheet_plots.py build/signoff/lobmix --out doc

# SIGN-OFF AND TESTS
test: signoff pytest

# every configuration in signoff/, whole; OPEN and PASS exit 0, FAIL and ERROR do not
# The configurations run side by side, since each writes only its own build/signoff/NAME.
# tools/bench_cpu.py charges the CPU time of every process in a bench's run folder to that bench.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOGS := build/logs

signoff: netlists layouts extracted wires venv cosim
	@rm -rf $(LOGS) && mkdir -p $(LOGS)
	@$(PYTHON_SYSTEM) tools/bench_cpu.py watch $(LOGS)/bench_cpu.txt --stop-file $(LOGS)/done & watcher=$$!; \
	runs=""; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== started signoff run $$config"; \
	  ( signoff run $$config > $(LOGS)/$$name.log 2>&1; echo $$? > $(LOGS)/$$name.status ) & runs="$$runs $$!"; \
	done; \
	wait $$runs; touch $(LOGS)/done; wait $$watcher; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); echo "== signoff run $$config"; cat $(LOGS)/$$name.log; \
	  test "$$(cat $(LOGS)/$$name.status 2>/dev/null)" = 0 || { echo "== $$config exited $$(cat $(LOGS)/$$name.status 2>/dev/null)"; status=1; }; \
	done; \
	echo "== CPU time of the benches (tools/bench_cpu.py)"; $(PYTHON_SYSTEM) tools/bench_cpu.py report $(LOGS)/bench_cpu.txt || status=1; \
	exit $$status

pytest: venv
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
