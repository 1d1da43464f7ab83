PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG ?= signoff/trng.toml
BLOCKS ?= benches/blocks.toml
CORNER ?= tt
SAMPLES ?=

sim = $(SIGNOFF) sim $(2) $(1) --corner $(CORNER) $(if $(SAMPLES),--samples $(SAMPLES))

.PHONY: all setup rtl gds extract test pytest signoff pending whole jitter loop startup psrr model logic flow \
        mirror_noise slowloop slow_vh ring sampler bias amp_gain mirror_density cal_cosim plots curves clean

all: whole

setup: build/setup.stamp

build/setup.stamp: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

rtl: build/rtl/trng_cal.vvp

build/rtl/trng_cal.vvp: rtl/trng_cal.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# drawn cells, built by their magic scripts
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN = noise_amp_core noise_amp_network noise_mirror
GDS = $(DRAWN:%=build/gds/%.gds)

gds: $(GDS)

build/gds/%.gds: layout/%.tcl
	mkdir -p build/gds
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/gds/$*.log 2>&1 </dev/null
	test -s $@

# extracted netlists with their fingers merged, which the benches simulate
MERGED = $(DRAWN:%=build/merged/%.spice)
config_of = $(if $(filter noise_mirror,$(1)),signoff/noise_mirror.toml,signoff/noise_amp.toml)

extract: $(MERGED)

build/merged/%.spice: build/gds/%.gds layout/merge_fingers.py
	$(SIGNOFF) extract $(call config_of,$*) $* > build/gds/$*.extract.log 2>&1 || { cat build/gds/$*.extract.log; exit 1; }
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice $@

# benches, one corner each
whole: setup rtl extract
	$(call sim,whole,$(CONFIG))

jitter model loop startup psrr: setup extract
	$(call sim,$@,$(CONFIG))

# calibration logic in Icarus, compiled from rtl/ by the bench
logic: setup
	$(call sim,$@,$(CONFIG))

# stock OpenROAD flow of trng_cal, in the bench's run folder
flow: setup
	$(call sim,$@,$(CONFIG))

mirror_noise slowloop slow_vh ring sampler bias amp_gain mirror_density: setup extract
	$(call sim,$@,$(BLOCKS))

cal_cosim: setup rtl
	$(call sim,$@,$(BLOCKS))

# tests and sign-off
pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup rtl extract
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

CONFIGS = trng noise_amp noise_mirror

test: pytest rtl gds extract
	status=0; \
	for config in $(CONFIGS); do $(SIGNOFF) run signoff/$$config.toml || status=1; done; \
	$(PYTHON) benches/run_times.py build/signoff $(CONFIGS) || status=1; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

plots: gds
	$(PYTHON_EXE) doc/layout_plots.py

# datasheet curves from the run folders of the last signoff run
curves: setup
	$(PYTHON) doc/curves.py build/signoff doc

clean:
	rm -rf build spec
