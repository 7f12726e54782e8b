# ragsensewake build and sign-off

export PATH := $(CURDIR)/build/venv/bin:$(PATH)
PYTHON := python3
CORNER ?= tt
VDD ?= 1.8
TEMP ?= 27

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SEQ := build/seq/wake_seq.vvp build/seq/wake_seq.spice build/seq/kit_cells.spice
BLOCKS := sa_precharge sa_core sa_srlatch sa_bias sa_ctrl
GDS := $(foreach block,$(BLOCKS),build/gds/$(block).gds) build/gds/sa_analog.gds
DECKS := benches/wake_read.sp benches/delay.sp benches/reference_start.sp benches/offset.cir benches/standby.sp benches/standby_breakdown.sp benches/energy.sp benches/bias_start.sp

# Locked corner of each process
corner_tt := tt
corner_ss := ss_cold
corner_ff := ff_hot
corner_sf := sf_cold
corner_fs := fs_hot

.PHONY: all build tables sim crossings latch-offset standby-breakdown test layout model-check datasheet clean

all: build

build: $(SEQ) $(DECKS) $(GDS)

$(SEQ) &: rtl/wake_seq.sv rtl/build.sh ragsensewake/seqnet.py flow/config.mk flow/pdn.tcl flow/wake_seq.sdc flow/run.sh
	bash rtl/build.sh

build/gds/sa_analog.gds: layout/sa_analog.py layout/primitives.py $(foreach block,$(BLOCKS),build/gds/$(block).gds)
	$(PYTHON) layout/sa_analog.py $@

build/gds/%.gds: layout/%.py layout/primitives.py
	$(PYTHON) layout/$*.py $@

$(DECKS): benches/make_decks.py
	$(PYTHON) benches/make_decks.py

tables: build
	$(PYTHON) -m ragsensewake.tables --out build/tables
	$(PYTHON) -m ragsensewake.sizing --tables build/tables

sim: build
	@test -n "$(corner_$(CORNER))" || { echo "make sim: unknown CORNER '$(CORNER)' (tt, ss, ff, sf or fs)"; exit 2; }
	signoff sim signoff/ragsensewake.toml wake_read --corner $(corner_$(CORNER)) --at vdd=$(VDD) --at temp=$(TEMP)

# Crossings of the specification's ranges, beside the locked corners
CROSSINGS := ss_cold,ff_hot_low_supply,ff_low_supply_high_rc,ss_hot_low_rc,ff_cold_high_rc,ff_hot_high_rc
JOBS ?= 6

crossings: build
	signoff sim benches/crossings.toml delay standby wake_read offset core_decision --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings/corners
	signoff sim benches/crossings.toml delay --corner $(CROSSINGS) --samples 30 -j $(JOBS) --out build/crossings/mismatch
	signoff sim benches/crossings.toml offset --corner ss_hot_low_rc --samples 30 -j $(JOBS) --out build/crossings/offset
	signoff sim benches/crossings.toml delay --corner ff_low_supply_high_rc --at temp=-40,85 --samples 30 -j $(JOBS) --out build/crossings/release_split

latch-offset: build
	signoff sim signoff/ragsensewake.toml latch_offset --samples 30 --out build/latch_offset

standby-breakdown: build
	signoff sim signoff/ragsensewake.toml standby_breakdown --corner ff_hot --out build/standby_breakdown

test: build
	$(PYTHON) -m pytest -q tests
	@status=0; for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

layout: $(GDS)
	$(PYTHON) layout/plot.py --gds build/gds/sa_core.gds --out doc/sa_core_layout.png
	$(PYTHON) layout/plot.py --gds build/gds/sa_analog.gds --out doc/sa_analog_layout.png
	@status=0; for config in signoff/sa_core.toml signoff/sa_analog.toml; do echo "== signoff run $$config"; signoff run $$config || status=1; done; exit $$status

model-check: build
	@test -n "$(corner_$(CORNER))" || { echo "make model-check: unknown CORNER '$(CORNER)' (tt, ss, ff, sf or fs)"; exit 2; }
	signoff sim signoff/ragsensewake.toml model_check --corner $(corner_$(CORNER)) --at temp=-40,85 --out build/model_check

datasheet: build
	$(PYTHON) -m ragsensewake.datasheet build --run $(or $(RUN_DIR),build/signoff) --sweeps build/datasheet --doc doc --readme README.md $(if $(RUN),--run-name "$(RUN)")

clean:
	rm -rf build
