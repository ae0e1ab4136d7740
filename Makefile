SIGNOFF_CONFIG := signoff/receiver_driver.toml
CONFIGS := $(wildcard signoff/*.toml)
LOCKED := $(wildcard signoff/*.limits.toml)
PYTHON ?= python3
CORNER ?= tt

.PHONY: all logic sim test unit signoff clean

all: logic

# logic for the whole-channel runs
logic: build/logic/carousel_cosim.vvp

build/logic/carousel_cosim.vvp: rtl/carousel.sv benches/logic/carousel_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# the whole channel at one corner; every bench runs, and the worst status is returned
sim: logic
	@status=0; for bench in loop sine iq; do \
	    signoff sim $(SIGNOFF_CONFIG) $$bench --corner $(CORNER) --samples 0; \
	    code=$$?; if [ $$code -gt $$status ]; then status=$$code; fi; \
	done; exit $$status

unit:
	$(PYTHON) -m pytest -q tests

signoff: logic
	@status=0; for config in $(filter-out $(LOCKED),$(CONFIGS)); do \
	    signoff run $$config || status=1; \
	done; exit $$status

test: unit signoff

clean:
	rm -rf build
