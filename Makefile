# ishmarg build and benches

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= python3
CONFIG := signoff/ishmarg.toml
SLICE_CONFIG := signoff/ishmarg_sa_slice.toml
CORNER ?= tt
VDD ?=
TEMP ?=
SEED ?= 7
JOBS ?= $(shell nproc)

LEAF_NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(wildcard xschem/*.sch))
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

.PHONY: all setup netlists stim build test check signoff read-pattern march access standby energy \
	read-margin sa-offset hold-snm reset-write ctrl-race timing pex-read crossings budget model datasheet clean

all: build

include mk/ctrl.mk
include mk/flow.mk
include mk/layout.mk

# Python packages that the measurement scripts import
setup: build/.setup
build/.setup: pyproject.toml
	@mkdir -p build
	$(PYTHON) -m pip install --quiet numpy scipy matplotlib pytest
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

build: setup netlists ctrl ctrl-routed layout

test: build
	$(PYTHON) -m pytest -q
	$(MAKE) signoff

# Every configuration, each into its own folder
# Both run, so that a failure in one still shows the other's verdict.
signoff: build
	signoff run $(SLICE_CONFIG); slice=$$?; signoff run $(CONFIG); macro=$$?; \
		test $$slice -eq 0 && test $$macro -eq 0

# One bench at one point
# CORNER names a process and runs it at the VDD and TEMP given, or at the
# supply and temperature of that process's own corner where they are left out.
PROCESS_CORNER_tt := tt
PROCESS_CORNER_ss := ss_cold
PROCESS_CORNER_ff := ff_hot
PROCESS_CORNER_sf := sf_cold
PROCESS_CORNER_fs := fs_hot
SIM_CORNER = $(or $(PROCESS_CORNER_$(CORNER)),$(error there is no process '$(CORNER)': CORNER takes tt, ss, ff, sf or fs))
SIM_POINT = --corner $(SIM_CORNER)$(if $(VDD), --at vdd=$(VDD))$(if $(TEMP), --at temp=$(TEMP))
SIM = signoff sim $(CONFIG) $(1) $(SIM_POINT) --out build/sim/$(1)

read-pattern: build
	@echo "read-pattern: checkerboard and inverse on the whole macro, about 25 minutes of one core at tt"
	@echo "read-pattern: the run's log grows in build/sim/patterns/spec/patterns/*/run.log"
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
timing: build
	$(call SIM,timing)

# Control logic testbench and reset test in Icarus
# The bench has no corners, so CORNER, VDD and TEMP are not passed.
.PHONY: logic
logic: ctrl
	signoff sim $(CONFIG) logic --out build/sim/logic

# Read margin on the extracted slice
pex-read: build layout
	$(call SIM,read_margin)

# One mismatch draw of the slice, by seed
# signoff draws at least two samples, and the first of them is the draw
# that SEED chooses.
sa-offset: build
	signoff sim $(SLICE_CONFIG) sa_offset --samples 2 --seed $(SEED) --out build/sim/sa_offset_$(SEED)
	@$(PYTHON) -m ishmarg.draw build/sim/sa_offset_$(SEED)/spec/sa_offset offset_mv --seed $(SEED)

# Crossings of the supply and temperature ranges, outside CI
CROSSING_CORNERS := tt,ss_cold,ff_hot,sf_cold,fs_hot
CROSSING_FIGURES := read_margin.margin_mv read_margin.dv_mv read_margin.noise_mv timing.errors
# signoff sim exits 1 when a point misses a row, and the table below marks such points,
# so its status is not taken; the table fails on a run that left no figure and no error.
crossings: build
	-signoff sim $(CONFIG) read_margin timing --corner $(CROSSING_CORNERS) --at vdd=1.08,1.32 --at temp=-40,105 \
		-j $(JOBS) --out build/crossings/range
	-signoff sim $(CONFIG) read_margin timing --corner ss_cold --at vdd=0.9 --at temp=27 -j $(JOBS) \
		--out build/crossings/low_supply
	$(PYTHON) -m ishmarg.crossings build/crossings/range build/crossings/low_supply \
		$(addprefix --figure ,$(CROSSING_FIGURES)) --output doc/crossings.md \
		--run "make crossings at commit $$(git rev-parse --short HEAD)"

# Error-budget model
# The model bench fits its blocks and runs the extracted column at each point;
# the fits are gathered into the committed parameter file. The two crossings
# have agreement rows of their own. Each point is its own target with its own
# --at, because signoff sim at a corner also runs every row's point, and the
# bench has rows at both crossings; make -j 2 model runs two at a time.
# signoff sim exits 1 where an agreement row misses; collect fails on any
# point that left no fit. ISHMARG_MODEL_SUPPLY_RANGE=1 makes the bench fit the
# window and C(V) at 0.9 V and 1.32 V as well as the point's own supply; in CI
# it fits the own supply only, which is all that the agreement rows use.
MODEL_POINTS := tt/tt/1.2/27 ss_cold/ss_cold/1.08/-40 ff_hot/ff_hot/1.32/105 sf_cold/sf_cold/1.08/-40 \
	fs_hot/fs_hot/1.08/105 ss_hot/ss_cold/1.08/105 ff_cold/ff_hot/1.32/-40
model_field = $(word $(2),$(subst /, ,$(1)))
MODEL_RUNS := $(foreach point,$(MODEL_POINTS),$(call model_field,$(point),1))

define model_point
.PHONY: model-$(call model_field,$(1),1)
model-$(call model_field,$(1),1): build
	-ISHMARG_MODEL_SUPPLY_RANGE=1 signoff sim $$(CONFIG) model --corner $(call model_field,$(1),2) --at vdd=$(call model_field,$(1),3) \
		--at temp=$(call model_field,$(1),4) -j 1 --out build/model/$(call model_field,$(1),1)
endef
$(foreach point,$(MODEL_POINTS),$(eval $(call model_point,$(point))))

model: $(addprefix model-,$(MODEL_RUNS))
	$(PYTHON) -m ishmarg.model collect $(addprefix build/model/,$(MODEL_RUNS)) --expect 7 \
		--run "make model at commit $$(git rev-parse --short HEAD)"

# Budget table at every fitted point, from the committed parameters
budget: setup
	$(PYTHON) -m ishmarg.model budget

# Datasheet from the sign-off run, outside CI
# DATASHEET_RUN names the run behind the tables, for example
# DATASHEET_RUN="whole .ci/run of commit abc1234".
DATASHEET_RUN ?=
DATASHEET_FOLDERS := build/signoff/ishmarg
DATASHEET_SLICE := build/signoff/ishmarg_sa_slice
DATASHEET_EXTRA_RUN = make datasheet at commit $$(git rev-parse --short HEAD)
.PHONY: datasheet-run datasheet-standby datasheet-read

datasheet: datasheet-run datasheet-standby datasheet-read
	$(PYTHON) -m ishmarg.datasheet $(DATASHEET_FOLDERS) --slice $(DATASHEET_SLICE) --run "$(DATASHEET_RUN)" \
		--standby build/datasheet/standby --waves build/datasheet/read_ssc \
		--extra-run "$(DATASHEET_EXTRA_RUN)" --output doc/datasheet.md

datasheet-run:
	@test -n "$(DATASHEET_RUN)" || { echo "datasheet: name the sign-off run, for example" \
		"DATASHEET_RUN=\"whole .ci/run of commit abc1234\"" >&2; exit 1; }
	@for folder in $(DATASHEET_FOLDERS) $(DATASHEET_SLICE); do test -f $$folder/spec/values.csv || \
		{ echo "datasheet: $$folder holds no sign-off tables; run make signoff first" >&2; exit 1; }; done

# Extra runs for the datasheet
# signoff sim exits 1 when a figure misses a row, and the hot corners always miss the
# standby limit set at tt, so status 1 is let through here and the datasheet fails
# on a run that left no figure. Any other status fails at once.
# The read is pinned to ss_cold's own supply and temperature. Without --at, signoff
# sim also runs the other points of the read-margin rows at ss_cold, and the one at
# 0.9 V always stops.
datasheet-standby: build
	signoff sim $(CONFIG) standby --corner ff_hot,fs_hot -j 2 --out build/datasheet/standby || test $$? -eq 1
datasheet-read: build
	signoff sim $(CONFIG) read_margin --corner ss_cold --at vdd=1.08 --at temp=-40 -j 1 \
		--out build/datasheet/read_ssc || test $$? -eq 1

clean:
	rm -rf build
