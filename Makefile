# Siadel build

IVERILOG ?= iverilog
RTL_DIR := rtl
BUILD_RTL := build/rtl
LOGIC_SOURCES := $(RTL_DIR)/siadel_logic.sv $(RTL_DIR)/siadel_encoder.sv $(RTL_DIR)/siadel_lock.sv

.PHONY: rtl clean-rtl

rtl: $(BUILD_RTL)/siadel_logic.vvp

# Compile the logic for the d_cosim bridge
# The bridge finds the ports on the single root module, so the root is named.
$(BUILD_RTL)/siadel_logic.vvp: $(LOGIC_SOURCES)
	@mkdir -p $(BUILD_RTL)
	@echo "iverilog: $@"
	$(IVERILOG) -g2012 -Wall -s siadel_logic -o $@ $(LOGIC_SOURCES)

clean-rtl:
	rm -rf $(BUILD_RTL)

# Design runs and sign-off
SIGNOFF ?= signoff
CONFIG := signoff/siadel.toml
PYTHON ?= python3

.PHONY: function generated test

# Regenerate the generated netlists and testbenches
generated:
	$(PYTHON) tools/make_top.py
	$(PYTHON) tools/make_benches.py

# Run the whole circuit at the typical corner
function: rtl
	$(SIGNOFF) sim $(CONFIG) function --corner typ

# Run the tests, then the whole sign-off of every configuration
test: rtl layout extract
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/line_ladder.toml

# Draw the delay line and ladder into build/gds
KLAYOUT ?= klayout

.PHONY: layout layout-png extract

layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/line_ladder.py

# Extract it into build/extracted/line_ladder.spice, the netlist that the macro's testbenches include
extract: layout
	$(SIGNOFF) extract signoff/line_ladder.toml line_ladder

# Render the layout into doc/line_ladder.png
layout-png: layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/snapshot.py
