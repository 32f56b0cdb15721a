# ikat-mixfirst
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build sim test unit logic-test signoff hand clean

all: build

build: build/cal_logic.vvp

build/cal_logic.vvp: rtl/cal_logic.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

sim: build
	signoff sim signoff/channel.toml channel --corner tt

unit: logic-test
	$(PYTHON) -m pytest -v tests

build/cal_logic_cross_tb.vvp: tests/cal_logic_cross_tb.sv rtl/cal_logic.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

logic-test: build/cal_logic_cross_tb.vvp
	vvp -n $< | tee build/cal_logic_cross_tb.log
	grep -q '^PASS' build/cal_logic_cross_tb.log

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
