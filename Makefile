# ishmarg build and benches

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
CONFIG := signoff/ishmarg.toml
CORNER ?= tt
VDD ?= 1.2
TEMP ?= 27
SEED ?= 7

LEAF_NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(wildcard xschem/*.sch))
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

.PHONY: all setup netlists stim build test check signoff read-pattern march access standby energy \
	read-margin sa-offset hold-snm reset-write ctrl-race clean

all: build

include mk/ctrl.mk

# Python packages that the measurement scripts import
setup: build/.setup
build/.setup: pyproject.toml
	@mkdir -p build
	$(PYTHON) -m pip install --quiet numpy pytest
	@touch $@

# Leaf schematics to SPICE
netlists: $(LEAF_NETLISTS)
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
		-o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $*"; rm -f $@; exit 1; }

# Bench stimulus, committed; this regenerates it
stim: setup
	$(PYTHON) -m ishmarg.stimulus benches/stim

build: setup netlists ctrl

test: build
	$(if $(wildcard tests/test_*.py),$(PYTHON) -m pytest -q,@echo 'no Python tests yet: the measurement scripts are listed in signoff/pending')
	signoff run $(CONFIG)

signoff: build
	signoff run $(CONFIG)

# One bench at one point
SIM = signoff sim $(CONFIG) $(1) --corner $(CORNER) --at vdd=$(VDD) --at temp=$(TEMP)

read-pattern: build
	$(call SIM,patterns)
march: build
	$(call SIM,march)
access: build
	$(call SIM,access)
standby: build
	$(call SIM,standby)
energy: build
	$(call SIM,energy)
read-margin: build
	$(call SIM,read_margin)
hold-snm: build
	$(call SIM,hold_snm)
reset-write: build
	$(call SIM,reset_write)
ctrl-race: build
	$(call SIM,ctrl_race)

# One mismatch draw of the slice, by seed
sa-offset: build
	signoff sim $(CONFIG) sa_offset --corner tt --samples 1 --seed $(SEED)

clean:
	rm -rf build
