# girtrim build and test targets

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= build/venv/bin/python
VENV := build/venv/.installed
CONFIG := signoff/girtrim.toml

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/netlist/%.spice,$(SCHEMATICS))

.PHONY: all netlists layout layout-picture test signoff typical sim check clean replica-char ring-time crossings pm-sweep

all: netlists $(VENV)

# Python environment for the trim procedure, the measurements and the command benches
$(VENV): requirements.txt
	python3 -m venv build/venv
	build/venv/bin/pip install -q --disable-pip-version-check -r requirements.txt
	@touch $@

netlists: $(NETLISTS) build/bench/vspan_codes.spice

build/bench/vspan_codes.spice: tools/vspan_codes.py girtrim/figures.py $(VENV)
	$(PYTHON) tools/vspan_codes.py $@

# xschem needs its user folder, and parallel runs must not share an undo file
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(dir $@)) -N $(notdir $@) $< > $@.log 2>&1
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; exit 1; }

# drawn blocks, one Magic script each, which writes nothing when its own wiring clashes
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := ptat_core
LAYOUTS := $(patsubst %,build/layout/%.gds,$(DRAWN))

layout: netlists $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(dir $@)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null > build/layout/$*.log 2>&1
	@test -s $@ || { echo "$< wrote no layout; see build/layout/$*.log"; exit 1; }

# picture of each drawn block for the documents
layout-picture: $(LAYOUTS)
	for cell in $(DRAWN); do \
	  klayout -b -r layout/picture.py -rd gds=build/layout/$$cell.gds -rd png=doc/$$cell.png || exit 1; \
	done

test: netlists $(VENV)
	$(PYTHON) -m pytest -q tests

signoff: netlists $(VENV) layout
	signoff run signoff/ptat_core.toml
	signoff run $(CONFIG)

# what CI runs: unit tests, then every configuration (the short drawn core first), with the open items printed
check: test layout
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	signoff run signoff/ptat_core.toml
	signoff run $(CONFIG)

# whole chip at the typical corner
typical: netlists $(VENV) layout
	signoff sim $(CONFIG) system --corner tt

# one bench at one corner: make sim BENCH=loop CORNER=tt
BENCH ?= system
CORNER ?= tt
sim: netlists $(VENV) layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# replica frequency on the whole chip, then ALPHA and CURVATURE from the rows of all three corners. A corner takes 18 runs of
# one to a few minutes of CPU each, so this stays out of CI and a corner table newer than its inputs is kept.
REPLICA_CORNERS := tt ss_cold ff_hot
REPLICA_TABLES := $(patsubst %,build/characterise/%.csv,$(REPLICA_CORNERS))

# each corner keeps two ngspice processes busy, so make -j3 replica-char fills six cores
replica-char: $(REPLICA_TABLES) $(VENV)
	awk 'FNR > 1 || NR == 1' $(REPLICA_TABLES) > doc/replica_characterisation.csv
	$(PYTHON) tools/replica_constants.py doc/replica_characterisation.csv \
	  --run "make replica-char on $$(date -u +%Y-%m-%d)"

build/characterise/%.csv: $(NETLISTS) $(VENV) characterise/replica.toml benches/replica_char.py \
  benches/fixture.spice benches/drive.spice $(wildcard spice/*.spice)
	signoff sim characterise/replica.toml replica_char --corner $* --out build/characterise/$*
	cp build/characterise/$*/spec/replica_char/$*/replica_$*.csv $@

# 1 us of running ring on the whole chip at tt, timed
ring-time: netlists $(VENV)
	signoff sim characterise/replica.toml ring_time --corner tt --out build/characterise/ring_time

# the short benches once at each crossing of the specification's ranges, out of CI;
# make -j4 crossings runs four at a time, and each log ends with its rows
CROSSING_CONFIG := signoff/crossings.toml
CROSSING_CORNERS := ss_cold_typrc ff_hot_low ss_hot_low ss_low_rc ff_high_rc ff_cold_high ss_cold_high
CROSSING_BENCHES := startup iq loop psrr step stability filter
CROSSING_LOGS := $(foreach b,$(CROSSING_BENCHES),$(foreach c,$(CROSSING_CORNERS),build/crossings/$(b).$(c).log))

crossings: $(CROSSING_LOGS)
	@grep -h '^row ' $(CROSSING_LOGS)

build/crossings/%.log: $(NETLISTS) $(VENV) $(LAYOUTS) $(CROSSING_CONFIG) $(CONFIG)
	@mkdir -p $(dir $@)
	signoff sim $(CROSSING_CONFIG) $(basename $*) --corner $(subst .,,$(suffix $*)) -j 1 \
	  --out build/crossings/$* > $@.part 2>&1 || { tail -n 20 $@.part; exit 1; }
	mv $@.part $@

# phase margin at 25 loads from 0 to 3 mA at every corner, in the falling polarity, out of CI
# (one run a corner of about 25 minutes of CPU); the table comes from
# tools/pm_sweep_table.py build/pm_sweep
pm-sweep: netlists $(VENV)
	signoff sim characterise/loop_sweep.toml loop_sweep --corner tt,ss_cold,ff_hot -j 2 --out build/pm_sweep

clean:
	rm -rf build
