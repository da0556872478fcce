# homogain build and test

PYTHON ?= python3
IVERILOG ?= iverilog
VVP ?= vvp
KLAYOUT ?= klayout
BUILD := build
LAYOUT_CELLS := ota_branch booster_n booster_p
GDS := $(LAYOUT_CELLS:%=$(BUILD)/layout/%.gds)
FLOW_GDS := $(BUILD)/flow/results/ihp-sg13g2/cds_sequencer/base/6_final.gds

.PHONY: all rtl rtl-test logic layout rules margins crossings layout-png flow flow-png test ramp model-records model-inl bank-records signoff datasheet clean

all: rtl layout

rtl: $(BUILD)/rtl/cds_sequencer_cosim.vvp $(BUILD)/rtl/cds_sequencer_tb.vvp

$(BUILD)/rtl/cds_sequencer_cosim.vvp: rtl/cds_sequencer.sv tb/cds_sequencer_cosim.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $^

$(BUILD)/rtl/cds_sequencer_tb.vvp: rtl/cds_sequencer.sv tb/cds_sequencer_tb.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $^

rtl-test: $(BUILD)/rtl/cds_sequencer_tb.vvp
	$(VVP) -n $<

# the sequencer's testbench around the channel model and its reset test
LOGIC_LOG := $(BUILD)/logic/logic_bench.log

$(BUILD)/logic/logic_bench.vvp: rtl/cds_sequencer.sv model/homogain_channel_model.sv tb/logic_bench.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ $^

logic: SHELL := /bin/bash
logic: .SHELLFLAGS := -e -o pipefail -c
logic: $(BUILD)/logic/logic_bench.vvp
	$(VVP) -n $< | tee $(LOGIC_LOG)
	@grep -qx 'reset_unknowns = 0' $(LOGIC_LOG)
	@grep -qx 'bench_failures = 0' $(LOGIC_LOG)

# the drawn OTA cells
layout: $(GDS)

$(BUILD)/layout/%.gds: layout/%.py layout/primitives.py layout/draw_ota.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -rd out=$(BUILD)/layout \
		-rd cells=$* -r layout/draw_ota.py

# the project's own LU.b and wide-metal spacing checks
rules: layout
	$(PYTHON) layout/rule_check.py $(GDS)

# picture of the drawn cells for the documentation
layout-png: layout
	$(KLAYOUT) -zz -rd out=doc/ota_layout.png -rd gds="$(GDS)" -r layout/plot_cells.py

# the sequencer through the stock OpenROAD flow, read at the slow and fast corners
flow:
	$(PYTHON) flow/run_flow.py

# doc/sequencer_layout.png is generated from the routed GDS by flow/plot_layout.py
flow-png:
	test -f $(FLOW_GDS) || $(PYTHON) flow/run_flow.py
	$(KLAYOUT) -zz -rd gds=$(FLOW_GDS) -rd out=doc/sequencer_layout.png -r flow/plot_layout.py

# saturation margins of the OTA's devices, on the schematic only
margins:
	for corner in tt slow fast; do \
		signoff sim benches/ota_margins.toml ota_margins --corner $$corner --schematic || exit 1; \
	done

# each block's shortest testbench at the crossings of the ranges, outside CI
crossings: rtl layout
	$(PYTHON) -m homogain.crossings

# unit tests of the measurements and the sequencer testbench
test: rtl
	$(PYTHON) -m pytest -v tests
	$(MAKE) rtl-test

# the nine-level ramp through the whole channel at typical
ramp: rtl layout
	signoff sim signoff/homogain.toml ramp --corner tt

# long records on the model, outside CI; a missed record still writes its report
MODEL_GAIN_RUN := $(BUILD)/signoff/homogain.sim.model_gain/spec
NOISE_RUN := $(BUILD)/signoff/homogain.sim.noise/spec
model-records: rtl layout
	signoff sim signoff/homogain.toml model_gain --corner tt
	signoff sim signoff/homogain.toml noise --corner tt
	$(PYTHON) -m homogain.records $(MODEL_GAIN_RUN)/model_gain/tt/model_parameters.json $(NOISE_RUN)/values.csv

# INL of the model over each gain's input range, outside CI; a missed gain still writes its report
model-inl: rtl layout
	signoff sim signoff/homogain.toml model_gain --corner tt
	$(PYTHON) -m homogain.model_inl $(MODEL_GAIN_RUN)/model_gain/tt/model_parameters.json

# flat-field profile of a row of 1,000 columns on the model, outside CI; a missed record still writes its report
BANK_RUN := $(BUILD)/signoff/homogain.sim.column_match+column_offset
bank-records: rtl layout
	signoff sim signoff/homogain.toml model_gain --corner tt
	# a missed spread still gives its samples, which the record reads and checks itself
	-signoff sim signoff/homogain.toml column_match column_offset --corner tt --samples 30
	$(PYTHON) -m homogain.bank_records $(MODEL_GAIN_RUN)/model_gain/tt/model_parameters.json $(BANK_RUN)

# every check of both sign-off configurations
signoff: rtl layout
	signoff run signoff/ota.toml
	signoff run signoff/homogain.toml

# the datasheet's generated fragments (doc/datasheet/) and its plots from the last runs of both
# configurations, with the OTA gain sweep; doc/datasheet.rst itself is written by hand
datasheet: layout
	signoff sim benches/datasheet.toml ota_sweep
	$(PYTHON) -m homogain.datasheet

clean:
	rm -rf $(BUILD)
