# ikat-mixfirst
SHELL := /bin/bash
PYTHON ?= python3
KLAYOUT ?= klayout
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all build layout extract picture sim test unit deps logic-test logic model-test offset offset-views flow signoff crossed hot hand plots clean

all: build

build: build/cal_logic.vvp build/offset_logic.vvp extract

build/cal_logic.vvp: rtl/cal_logic.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

# Calibration logic as the offset testbench drives it, park inverted
build/offset_logic.vvp: benches/offset_logic.sv rtl/cal_logic.sv
	mkdir -p build
	iverilog -g2012 -s offset_logic -o $@ $^

layout: build/layout/mixer_core.gds

build/layout/mixer_core.gds: layout/mixer_core.py
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/mixer_core.py

# Extract the drawn core, then write its merged view for the testbenches and its
# per-finger view, once as mixer_core_fingers beside it and once as mixer_core
extract: build/extracted/mixer_core_merged.spice build/extracted/mixer_core_fingers.spice build/extracted/mixer_core_fingers_cell.spice

build/extracted/mixer_core.spice: build/layout/mixer_core.gds circuits/mixer_core.spice
	signoff extract signoff/mixer_core.toml mixer_core -D merged=

build/extracted/mixer_core_merged.spice: build/extracted/mixer_core.spice scripts/merge_fingers.py
	$(PYTHON) scripts/merge_fingers.py $< $@

build/extracted/mixer_core_fingers.spice: build/extracted/mixer_core.spice scripts/merge_fingers.py
	$(PYTHON) scripts/merge_fingers.py --apart --name mixer_core_fingers $< $@

build/extracted/mixer_core_fingers_cell.spice: build/extracted/mixer_core.spice scripts/merge_fingers.py
	$(PYTHON) scripts/merge_fingers.py --apart $< $@

picture: layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(KLAYOUT) -zz -r layout/picture.py

sim: build
	@echo "signoff sim: channel testbench at tt, about 30 minutes of one core, prints its figures at the end"
	signoff sim signoff/channel.toml channel --corner tt

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore pytest numpy

unit: deps logic-test
	$(PYTHON) -m pytest -v tests

# Check the arithmetic of the code cross-correction in Icarus
build/cal_logic_cross_tb.vvp: tests/cal_logic_cross_tb.sv rtl/cal_logic.sv
	mkdir -p build
	iverilog -g2012 -o $@ $^

logic-test: build/cal_logic_cross_tb.vvp
	vvp -n $< | tee build/cal_logic_cross_tb.log
	grep -q '^PASS' build/cal_logic_cross_tb.log

# Search and reset testbench of cal_logic around the offset path model
logic:
	$(PYTHON) scripts/logic_bench.py

# Check the real-number model against hand formulas in Icarus
model-test: deps
	$(PYTHON) -m pytest -v tests/test_channel_model.py

# Run two mismatch samples of the offset testbench at tt
offset: build
	@echo "offset testbench: two samples at tt, each a parked search and then 56 ns of receive mode at its codes"
	signoff sim signoff/channel.toml offset --corner tt --samples 2 -j 2

# Take the calibration logic through the stock flow, about 2.5 core-minutes
flow:
	$(PYTHON) scripts/flow.py

# Run every configuration, then print the CPU time of its simulations
signoff: build
	@status=0; \
	for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	echo "signoff CPU time, this shell then its finished children (user, system):"; \
	times; \
	exit $$status

test: unit signoff

# Datasheet curves and results table from the last signoff run of every configuration
RUN ?= signoff run at $(shell git rev-parse --short HEAD)
plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore matplotlib
	$(PYTHON) scripts/plot_datasheet.py --runs "build/signoff/channel/spec/model_sweep/{corner}" --values build/signoff/channel/spec/values.csv
	$(PYTHON) scripts/datasheet_table.py --values "$(RUN)|signoff/channel.toml|build/signoff/channel/spec/values.csv" --values "$(RUN)|signoff/mixer_core.toml|build/signoff/mixer_core/spec/values.csv"

# Block testbenches at the crossed corners, outside CI
crossed: build
	signoff run extra/crossed.toml -j 2

# Channel and model at 85 C with typical and fast MOS, outside CI, about 45 core-minutes (channel 11 to 16 a corner)
hot: build
	signoff run extra/hot.toml -j 3

# Offset spread on the merged core against the per-finger core, 30 samples each at tt, outside CI
offset-views: build
	signoff sim signoff/channel.toml offset --corner tt --samples 30 -j 4 --out build/views/merged; \
	signoff sim signoff/channel.toml offset --corner tt --samples 30 -j 4 \
		-D core=build/extracted/mixer_core_fingers_cell.spice --out build/views/fingers; \
	$(PYTHON) scripts/offset_views.py build/views/merged build/views/fingers

hand:
	$(PYTHON) scripts/hand_calc.py

clean:
	rm -rf build
