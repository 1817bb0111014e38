# ============================================================================
# Makefile  Build, conversion and sign-off of the Nyalux pixel ADC
# ============================================================================
PYTHON  ?= python3
SIGNOFF ?= signoff
BUILD   := build
CONFIGS := $(sort $(wildcard signoff/*.toml))
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps rtl lint conv test pytest signoff pending clean

all: rtl lint

# Tools the project imports
deps:
	@$(PYTHON) -c "import pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet pytest
	@for tool in ngspice iverilog verilator openvaf $(SIGNOFF); do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

# Sequencer
rtl: $(BUILD)/rtl/nyalux_seq.vvp

$(BUILD)/rtl/nyalux_seq.vvp: rtl/nyalux_seq.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

lint: rtl/nyalux_seq.sv
	verilator --lint-only -Wall $<

# Main job: one whole transistor conversion at typical, high range
conv: deps all
	$(SIGNOFF) sim signoff/nyalux.toml conv --corner typical --at hirange=1

# Tests and sign-off
test: deps all pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || status=1; done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf $(BUILD)
