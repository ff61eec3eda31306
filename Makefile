PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/denharm.toml
SEED ?= 7
SAMPLES ?= 8

BUILD := build
COUNTER_SPICE := $(BUILD)/netlist/johnson_counter.sp
IVERILOG_DIR := $(BUILD)/iverilog
SHOW := grep -E '^(top|row|Not)|thd_|fund_|iq_phase|power_mw|settle'

.PHONY: all counter counter-bench counter-reset unit typ corners mc trim test signoff clean

all: counter

# COUNTER
counter: $(COUNTER_SPICE)

$(COUNTER_SPICE): rtl/johnson_counter.sv scripts/counter_netlist.py
	$(PYTHON) scripts/counter_netlist.py --out $@

$(IVERILOG_DIR)/counter_tb.vvp: rtl/johnson_counter.sv tb/johnson_counter_tb.sv
	@mkdir -p $(IVERILOG_DIR)
	iverilog -g2012 -o $@ $^

$(IVERILOG_DIR)/counter_reset_tb.vvp: rtl/johnson_counter.sv tb/johnson_counter_reset_tb.sv
	@mkdir -p $(IVERILOG_DIR)
	iverilog -g2012 -o $@ $^

counter-bench: $(IVERILOG_DIR)/counter_tb.vvp
	vvp -n $<

counter-reset: $(IVERILOG_DIR)/counter_reset_tb.vvp
	vvp -n $<

# MEASUREMENT
unit:
	$(PYTHON) -m pytest -q tests

# SIMULATION
typ: counter
	$(SIGNOFF) sim $(CONFIG) top --corner tt --samples 0 | $(SHOW)

corners: counter
	for corner in tt ss_cold ff_hot; do $(SIGNOFF) sim $(CONFIG) top --corner $$corner --samples 0 | $(SHOW); done

mc: counter
	$(SIGNOFF) sim $(CONFIG) top --corner tt --samples $(SAMPLES) --seed $(SEED) | $(SHOW)

trim:
	$(PYTHON) scripts/filter_bench.py --write

# SIGN-OFF
signoff: counter
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

test: unit counter-bench counter-reset signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf $(BUILD) spec

# LAYOUT
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
SUMMER_GDS := $(BUILD)/gds/summer_array.gds

.PHONY: gds layout pex picture

gds: $(SUMMER_GDS)

$(SUMMER_GDS): scripts/summer_layout.py
	klayout -zz -rd gds=$@ -r scripts/summer_layout.py

layout: $(SUMMER_GDS)
	$(SIGNOFF) run signoff/summer_array.toml --only drc,lvs

pex: counter $(SUMMER_GDS)
	$(SIGNOFF) sim $(CONFIG) summer --corner tt --samples 0

picture: $(SUMMER_GDS)
	klayout -zz -rd gds=$(SUMMER_GDS) -rd png=doc/summer_array.png -r scripts/summer_layout.py

signoff: gds
