# ikat-mixfirst
PYTHON ?= python3
KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build layout picture sim test unit signoff hand clean

all: build

build: build/cal_logic.vvp layout

layout:
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/mixer_core.py

picture: layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/picture.py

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
