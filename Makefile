# ikat-mixfirst
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build sim test unit signoff hand clean

all: build

build: build/cal_logic.vvp

build/cal_logic.vvp: rtl/cal_logic.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

sim: build
	signoff sim signoff/channel.toml channel --corner tt

unit:
	$(PYTHON) -m pytest -v tests

signoff: build
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: unit signoff

hand:
	$(PYTHON) scripts/hand_calc.py

clean:
	rm -rf build
