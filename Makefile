PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG ?= signoff/trng.toml
BLOCKS ?= benches/blocks.toml
CORNER ?= tt
SAMPLES ?=

sim = $(SIGNOFF) sim $(2) $(1) --corner $(CORNER) $(if $(SAMPLES),--samples $(SAMPLES))

.PHONY: all setup rtl gds test pytest signoff pending whole jitter loop startup psrr \
        mirror_noise slowloop slow_vh ring sampler bias cal_cosim clean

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

# benches, one corner each
whole: setup rtl
	$(call sim,whole,$(CONFIG))

jitter loop startup psrr: setup
	$(call sim,$@,$(CONFIG))

mirror_noise slowloop slow_vh ring sampler bias: setup
	$(call sim,$@,$(BLOCKS))

cal_cosim: setup rtl
	$(call sim,$@,$(BLOCKS))

# tests and sign-off
pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup rtl
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: pytest rtl
	$(SIGNOFF) run $(CONFIG); status=$$?; echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build spec
