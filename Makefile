# homogain build and test

PYTHON ?= python3
IVERILOG ?= iverilog
VVP ?= vvp
KLAYOUT ?= klayout
BUILD := build
LAYOUT_CELLS := ota_branch booster_n booster_p
GDS := $(LAYOUT_CELLS:%=$(BUILD)/layout/%.gds)

.PHONY: all rtl rtl-test layout rules margins crossings layout-png test ramp signoff clean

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

# every check of both sign-off configurations
signoff: rtl layout
	signoff run signoff/ota.toml
	signoff run signoff/homogain.toml

clean:
	rm -rf $(BUILD)
