# blazerow build and checks

PYTHON ?= python3
SIGNOFF_CONFIG := signoff/blazerow.toml
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
POWER_OPS := read compute write idle

.PHONY: all stimulus decks tables layout layout-plot area test compute signoff check leakage leakage-plot sensing mismatch model \
	power-ops power-modes standby sa-noise plots clean levels-plot access-runs access-plot timing-run timing-plot

all: tables stimulus decks controller layout

include mk/controller.mk
include mk/flow.mk

# bench stimulus
stimulus: build/stimulus/compute.inc build/stimulus/power.inc build/stimulus/macro.inc build/stimulus/decoder.inc \
          $(foreach op,$(POWER_OPS),build/stimulus/power_$(op).inc)

build/stimulus/%.inc: benches/pattern.py
	mkdir -p build/stimulus
	$(PYTHON) benches/pattern.py $* $@

build/stimulus/decoder.inc: benches/decoder_pattern.py benches/pattern.py
	mkdir -p build/stimulus
	$(PYTHON) benches/decoder_pattern.py $@

# generated decks
LEAKAGE_MODES := deep light shut

decks: $(foreach mode,$(LEAKAGE_MODES),build/bench/leakage_$(mode).sp) build/bench/sense_amp_integration.spice

build/bench/leakage_%.sp: scripts/leakage_deck.py cells/blazerow.spice
	$(PYTHON) scripts/leakage_deck.py $@ --mode $*

build/bench/sense_amp_integration.spice: scripts/sa_integration.py cells/sense_amp.spice
	$(PYTHON) scripts/sa_integration.py $@

# drawn column
layout: build/gds/column.gds

build/gds/column.gds: layout/column.py
	mkdir -p build/gds
	$(PYTHON) layout/column.py $@

# picture of the drawn column for the README
layout-plot: build/gds/column.gds
	$(PYTHON) scripts/plot_layout.py build/gds/column.gds doc/figures/column_layout.png

# macro area estimate from the drawn column and the periphery's device widths
area: layout controller
	$(PYTHON) scripts/area_estimate.py build/gds/column.gds

# sizing tables, committed with their generator
tables:
	$(PYTHON) scripts/sizing_tables.py

# measurement code tests
test:
	$(PYTHON) -m pytest -q tests

# main job: the compute bench at the typical corner
compute: all
	signoff sim $(SIGNOFF_CONFIG) compute --corner typical --at temp=27 --out build/compute

# whole sign-off of every configuration; each runs even if another fails
signoff: all
	status=0; for config in $(SIGNOFF_CONFIGS); do signoff run $$config || status=1; done; exit $$status

# leakage of each block in deep sleep, light sleep and shut-down, fast corner
leakage: all
	signoff sim $(SIGNOFF_CONFIG) $(foreach mode,$(LEAKAGE_MODES),leakage_$(mode)) --corner fast --samples 0 -j 2 \
		--out build/leakage

# supply power of each operation at typical, 27 C, one run after the other
power-ops: all
	for op in $(POWER_OPS); do \
	  signoff sim $(SIGNOFF_CONFIG) power_$$op --corner typical --at temp=27 --samples 0 --out build/run-power-$$op || exit 1; \
	done

# deep sleep, light sleep and shut-down at fast, the light-sleep wake-up at slow at both temperature ends
power-modes: all
	signoff sim $(SIGNOFF_CONFIG) deep_sleep light_sleep shutdown --corner fast --at temp=85 --samples 0 -j 3 --out build/run-power-modes
	signoff sim $(SIGNOFF_CONFIG) light_wake --corner slow --at temp=-40,85 --samples 0 -j 2 --out build/run-light-wake

# standby current with the clock stopped, at typical and fast
standby: all
	signoff sim $(SIGNOFF_CONFIG) standby --corner typical,fast --samples 0 -j 2 --out build/run-standby

# each block's current by power-down mode, from the last leakage run
leakage-plot:
	$(PYTHON) scripts/plot_leakage.py $(foreach mode,$(LEAKAGE_MODES),--$(mode) build/leakage/spec/leakage_$(mode)/fast/run.log) \
		doc/figures/leakage_by_mode.png

# sense amplifier input-referred noise estimate at typical
sa-noise: all
	signoff sim $(SIGNOFF_CONFIG) sa_noise --corner typical --samples 0 --out build/run-sa-noise

# replica ratio and sensing levels of one replica group, every corner at both temperature ends
sensing: all
	signoff sim $(SIGNOFF_CONFIG) sensing --corner typical,slow,fast,sf,fs --at temp=-40,85 --samples 0 -j 2 --out build/sensing

# the sensing bench's mismatch rows: 30 samples at sf, both temperature ends, two at a time
mismatch: all
	signoff sim $(SIGNOFF_CONFIG) sensing --corner sf --at temp=-40,85 --samples 30 -j 2 --out build/mismatch

# column model: block fits, agreement with the transistor slice and the long records, every corner
model: all
	signoff sim $(SIGNOFF_CONFIG) model --corner typical,slow,fast,sf,fs --samples 0 -j 3 --out build/model

# figures for the README, from the last compute run at typical
plots:
	$(PYTHON) scripts/plot_compute.py build/compute/spec/compute/typical_temp_27.0/compute.txt doc/figures/compute_typical.png

# datasheet curves: line levels at SAE from the sensing runs
levels-plot:
	$(PYTHON) scripts/plot_levels.py build/sensing doc/figures/levels_at_sae.png

# access time at every corner, extracted column; the compute bench takes 8 to 15 minutes a run
access-runs: all
	signoff sim $(SIGNOFF_CONFIG) compute --corner typical --at temp=27 --samples 0 --out build/run-access/typical
	signoff sim $(SIGNOFF_CONFIG) compute --corner typical,slow,fast --at temp=-40,85 --samples 0 -j 2 --out build/run-access/corners
	signoff sim $(SIGNOFF_CONFIG) compute --corner sf --at temp=-40,85 --samples 0 --out build/run-access/sf
	signoff sim $(SIGNOFF_CONFIG) compute --corner fs --at temp=-40,85 --samples 0 --out build/run-access/fs

access-plot:
	$(PYTHON) scripts/plot_access.py build/run-access doc/figures/access_time.png

# deep-sleep entry and exit at typical, 27 C, on the models and cells of a short deck run at that corner
timing-run: all
	signoff sim $(SIGNOFF_CONFIG) leakage_light --corner typical --at temp=27 --samples 0 --out build/run-timing-netlist
	$(PYTHON) scripts/pd_entry_run.py build/run-timing-netlist/spec/leakage_light/typical_temp_27.0 build/run-pd-entry

timing-plot:
	$(PYTHON) scripts/plot_timing.py build/run-pd-entry/pd_entry.txt doc/figures/deep_sleep_timing.png

clean:
	rm -rf build

# the README's test command: measurement tests, then the whole sign-off
check: all test
	$(MAKE) --no-print-directory signoff
