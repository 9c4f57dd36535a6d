# soapmic-deltasigma build

VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := ota cmfb comparator clkgen bias summer vcm
CORNERS := tt ss_cold ff_hot
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

NETLISTS := $(CELLS:%=build/netlist/%.spice)
DRAWN := $(basename $(notdir $(wildcard xschem/*.sch)))
HEADERS := $(CORNERS:%=build/models/%.spice)
SPICEINIT := build/spiceinit/.spiceinit
SEQUENCER := build/wake_seq/wake_seq.vvp

VIN ?= 0.25
CORNER ?= tt

.PHONY: all netlists models sequencer venv run deck sim review-wakeup schematics test pytest signoff clean
all: netlists models sequencer venv

# numpy, scipy and pytest for the measurements, in a virtual environment of the project's own
venv: $(VENV)/.installed
$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

netlists: $(NETLISTS)
models: $(HEADERS) $(SPICEINIT)
sequencer: $(SEQUENCER)

# xschem comments out the top cell's .subckt lines; restore them so the netlist can be included
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(dir $@)) -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $(dir $@)$*.raw.spice > $@
	rm -f $(dir $@)$*.raw.spice

# leaf schematics from their generators
schematics:
	python3 -m tools.schematics $(DRAWN)

build/models/%.spice: tools/spice_header.py
	@mkdir -p $(dir $@)
	python3 tools/spice_header.py $* > $@

$(SPICEINIT):
	@mkdir -p $(dir $@)
	printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n' > $@

$(SEQUENCER): rtl/wake_seq.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ rtl/wake_seq.sv

# one bench at one corner by hand: make sim BENCH=dc CORNER=tt PARAMS="vin_fs=0.5" RUNDIR=build/run/main
# The deck gets the project's includes read in, with $$ROOT filled, as the sign-off tool does.
BENCH ?= dc
PARAMS ?=
RUNDIR ?= build/run/hand
deck: venv models $(DRAWN:%=build/netlist/%.spice) $(wildcard $(SEQUENCER:%=rtl/wake_seq.sv))
	@if [ -f rtl/wake_seq.sv ]; then $(MAKE) -s sequencer; fi
	@mkdir -p $(RUNDIR)
	{ echo "* $(BENCH) at $(CORNER), by hand"; \
	  echo ".include $(CURDIR)/build/models/$(CORNER).spice"; \
	  for cell in $(DRAWN); do echo ".include $(CURDIR)/build/netlist/$$cell.spice"; done; \
	  python3 tools/inline_deck.py benches/$(BENCH).sp; \
	  for param in $(PARAMS); do echo ".param $$param"; done; \
	  echo ".end"; } > $(RUNDIR)/$(BENCH).sp

sim: deck
	cd $(RUNDIR) && SPICE_USERINIT_DIR=$(CURDIR)/build/spiceinit ngspice -b $(BENCH).sp > $(BENCH).log 2>&1; \
	  status=$$?; grep -E '^[A-Za-z_][A-Za-z0-9_]* *= ' $(BENCH).log | tail -40; exit $$status

# wake-up cases of the design review, by hand: PRE released with RST, and the CMFB reference 10 mV high
review-wakeup: all
	bash tools/review_wakeup.sh $(CORNER)

# the modulator at typical on a DC input, with its sinc2 mean
run: all
	$(MAKE) -s sim BENCH=dc CORNER=$(CORNER) PARAMS="vin_fs=$(VIN)" RUNDIR=build/run/main
	SIGNOFF_DIR=build/run/main SIGNOFF_VIN_FS=$(VIN) SIGNOFF_VDD=$(shell python3 tools/spice_header.py --vdd $(CORNER)) \
	  $(PYTHON) -m dsm_measure.dc

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	  echo "Pending rows (signoff/pending):"; cat signoff/pending; exit $$status

test: pytest signoff

clean:
	rm -rf build
