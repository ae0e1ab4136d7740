SIGNOFF_CONFIG := signoff/receiver_driver.toml
CONFIGS := $(wildcard signoff/*.toml)
LOCKED := $(wildcard signoff/*.limits.toml)
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
CORNER ?= tt

.PHONY: all logic layout resistance extracted sim test unit signoff resistor-sigma offset-sigma crossings duty-range sine-record clean

all: logic

# logic for the whole-channel runs
logic: build/logic/carousel_cosim.vvp

build/logic/carousel_cosim.vvp: rtl/carousel.sv benches/logic/carousel_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# the drawn core and its picture
layout: build/layout/power_stage.gds doc/power_stage_layout.png

build/layout/power_stage.gds: layout/power_stage.py layout/devices.py layout/netlist.py $(wildcard cells/*.spice)
	$(KLAYOUT_PYTHON) layout/power_stage.py $@

doc/power_stage_layout.png: build/layout/power_stage.gds layout/plot.py
	$(KLAYOUT_PYTHON) layout/plot.py $< $@

# metal resistance of the output paths, from the drawn core
resistance: build/layout/power_stage.gds
	$(KLAYOUT_PYTHON) layout/resistance.py $<

# the extracted core for the whole channel, its parallel fingers merged
extracted: build/extracted/power_stage_merged.spice

build/extracted/power_stage_merged.spice: build/layout/power_stage.gds layout/core_extract.toml layout/merge_parallel.py
	signoff extract layout/core_extract.toml power_stage
	$(PYTHON) layout/merge_parallel.py build/extracted/power_stage.spice $@

# the whole channel at one corner; every bench runs, and the worst status is returned
sim: logic build/extracted/power_stage_merged.spice
	@status=0; for bench in loop sine iq; do \
	    signoff sim $(SIGNOFF_CONFIG) $$bench --corner $(CORNER) --samples 0; \
	    code=$$?; if [ $$code -gt $$status ]; then status=$$code; fi; \
	done; exit $$status

# resistor ratio sigma from 80 fixed-seed mismatch samples, outside CI
resistor-sigma:
	signoff sim $(SIGNOFF_CONFIG) resistor_ratio --corner tt --samples 80 -j 2

# transconductor offset sigma from 40 fixed-seed mismatch samples, outside CI
offset-sigma:
	$(PYTHON) benches/blocks/offset_sigma.py 40

# the duty range that the handshake keeps under load at 800 kHz, from bench loop with its loaded
# points ramped toward full scale, outside CI
duty-range: logic build/extracted/power_stage_merged.spice
	signoff sim $(SIGNOFF_CONFIG) loop --corner $(CORNER) --samples 0 --at fsel=1 --at ramps=1

# block benches at the crossings of the ranges, outside CI
crossings: logic build/extracted/power_stage_merged.spice
	$(PYTHON) benches/crossings.py

# THD+N at 1 kHz and half scale, tt, both ranges, under three solver settings, outside CI
sine-record: logic build/extracted/power_stage_merged.spice
	$(PYTHON) benches/sine_record.py

unit:
	$(PYTHON) -m pytest -q tests

signoff: logic build/extracted/power_stage_merged.spice
	@status=0; for config in $(filter-out $(LOCKED),$(CONFIGS)); do \
	    signoff run $$config || status=1; \
	done; exit $$status

test: unit signoff

clean:
	rm -rf build
