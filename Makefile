# soapmic-deltasigma build

VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := ota cmfb comparator clkgen bias summer vcm
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

NETLISTS := $(CELLS:%=build/netlist/%.spice)
SEQUENCER := build/wake_seq/wake_seq.vvp
MODEL := build/model/dsm_model.vvp
LAYOUT := build/layout/integ1.gds
EXTRACTED := build/extracted/integ1_merged.spice
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
FLOW_RESULTS := build/flow/results/sky130hd/wake_seq/base
FLOW_TIMING := build/flow/reports/sky130hd/wake_seq/base/corner_timing.txt
SEQUENCER_CELLS := build/flow/wake_seq_cells.spice

VIN ?= 0.25
CORNER ?= tt
# parallel simulations of the sign-off run; more than four on one machine slow each run down
SIGNOFF_JOBS ?= $(shell n=$$(nproc); [ $$n -gt 4 ] && n=4; echo $$n)

.PHONY: all netlists sequencer flow model layout extracted layout-png venv run sim review-wakeup crossings dc-mismatch reltol-check klu-check sweep plots test pytest signoff clean
all: netlists sequencer flow model layout extracted venv

# numpy, scipy and pytest for the measurements, in a virtual environment of the project's own
venv: $(VENV)/.installed
$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

netlists: $(NETLISTS)
sequencer: $(SEQUENCER)

# xschem comments out the top cell's .subckt lines; restore them so the netlist can be included
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(dir $@)) -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $(dir $@)$*.raw.spice > $@
	rm -f $(dir $@)$*.raw.spice

# first integrator, drawn by Magic; after a script error Magic goes on reading commands, so it
# reads /dev/null and the GDS is checked
layout: $(LAYOUT)
$(LAYOUT): layout/integ1.tcl
	@mkdir -p $(dir $@)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/integ1.tcl < /dev/null > build/layout/integ1.log 2>&1
	@test -s $@ || { tail -20 build/layout/integ1.log; exit 1; }

# Magic's extraction through the sign-off command, with the parallel fingers of each device merged
# so that the whole-modulator runs simulate one device where the schematic has one
extracted: $(EXTRACTED)
$(EXTRACTED): $(LAYOUT) $(NETLISTS) tools/merge_fingers.py
	signoff extract -D own_extraction= --out build/run/extract signoff/integ1.toml integ1
	python3 tools/merge_fingers.py build/extracted/integ1.spice $@

# picture of the layout for the documents
layout-png: $(LAYOUT)
	$(PYTHON_EXE) layout/png.py $(LAYOUT) doc/integ1_layout.png

# the datasheet's plots from the folders of a whole sign-off run of the modulator and the sweep
# (outside CI): make plots SPEC=/path/to/clone/build/signoff/dsm/spec
SPEC ?= build/signoff/dsm/spec
plots: $(VENV)/.plots
	$(PYTHON) tools/datasheet_plots.py $(SPEC)
$(VENV)/.plots: $(VENV)/.installed requirements-plots.txt
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements-plots.txt
	touch $@

$(SEQUENCER): rtl/wake_seq.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ rtl/wake_seq.sv

# the sequencer through the stock OpenROAD flow on two threads, and its routed cells as SPICE for
# the wakeup bench
flow: $(SEQUENCER_CELLS)
$(FLOW_TIMING): rtl/wake_seq.sv flow/config.mk flow/wake_seq.sdc flow/timing.tcl flow/run.sh
	bash flow/run.sh
$(SEQUENCER_CELLS): $(FLOW_TIMING) tools/cells_to_spice.py
	python3 tools/cells_to_spice.py $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.def $@

# real-number model behind the sequencer; the model and agreement benches build their own copy
model: $(MODEL)
$(MODEL): model/dsm_model.sv model/dsm_bench.sv rtl/wake_seq.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# one bench at one corner by hand, through the sign-off command so that the corners are the lock's:
# make sim BENCH=dc CORNER=tt AT="vin_fs=0.5" RUNDIR=build/run/hand
BENCH ?= dc
AT ?=
RUNDIR ?= build/run/hand
sim: all
	signoff sim signoff/dsm.toml $(BENCH) --corner $(CORNER) --out $(RUNDIR) $(if $(AT),--at $(AT))

# wake-up cases of the design review, by hand: PRE released with RST, and the CMFB reference 10 mV high
review-wakeup: all
	bash tools/review_wakeup.sh $(CORNER)

# each block's shortest bench at the crossings of the ranges, written to doc/crossings.md (outside CI)
crossings: all
	bash tools/crossings.sh

# the dc bench with four mismatch samples at tt and ff_hot, written to doc/dc_mismatch.md (outside CI)
dc-mismatch: all
	bash tools/dc_mismatch.sh

# the whole-modulator tolerance against reltol 1e-4 on dc runs at tt and ss_cold (outside CI)
reltol-check: all
	bash tools/solver_check.sh reltol

# the whole-modulator decks on KLU against Sparse 1.3, figures and CPU seconds (outside CI)
klu-check: all
	bash tools/solver_check.sh klu

# the modulator on a DC input, with its sinc2 mean
run: all
	$(MAKE) -s sim BENCH=dc CORNER=$(CORNER) AT=vin_fs=$(VIN) RUNDIR=build/run/main

# SNDR against input level at every corner on the model, from each corner's model bench, written to
# doc/model_sweep.md and doc/model_sweep.csv; the spectra at tt and the worst corner stay in build/sweep
SWEEP_CORNERS := tt ss_cold ff_hot
SWEEP_JOBS ?= 2
sweep: all
	for corner in $(SWEEP_CORNERS); do \
	  signoff sim signoff/dsm.toml model --corner $$corner --out build/sweep/bench_$$corner || exit 1; done
	$(PYTHON) tools/model_sweep.py build/sweep $(SWEEP_JOBS) \
	  $(foreach corner,$(SWEEP_CORNERS),$(corner)=build/sweep/bench_$(corner)/spec/model/$(corner))

# the unit tests read the merged extraction of the drawn first integrator, so it is built first
pytest: venv $(EXTRACTED)
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run -j $(SIGNOFF_JOBS) $$config || status=1; done; \
	  echo "Pending rows (signoff/pending):"; cat signoff/pending; exit $$status

test: pytest signoff

clean:
	rm -rf build
