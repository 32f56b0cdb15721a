# ikat-mixfirst
SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build sim test unit deps signoff hand clean

all: build

build: build/cal_logic.vvp

build/cal_logic.vvp: rtl/cal_logic.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

sim: build
	@echo "signoff sim: channel testbench at tt, about 20 minutes of one core, prints its figures at the end"
	signoff sim signoff/channel.toml channel --corner tt

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore pytest numpy

unit: deps
	$(PYTHON) -m pytest -v tests

# Run every configuration, then print the CPU time of its simulations
signoff: build
	@status=0; \
	for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	echo "signoff CPU time (user, system) of all runs:"; \
	times | tail -n 1; \
	exit $$status

test: unit signoff

hand:
	$(PYTHON) scripts/hand_calc.py

clean:
	rm -rf build
