SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/denharm.toml
SEED ?= 7
SAMPLES ?= 8
BAND ?= 6

BUILD := build
COUNTER_SPICE := $(BUILD)/netlist/johnson_counter.sp
SUMMER_GDS := $(BUILD)/gds/summer_array.gds
IVERILOG_DIR := $(BUILD)/iverilog
SHOW := grep -E '^(top|row|Not)|thd_|fund_|iq_phase|power_mw|settle'

.PHONY: all counter counter-bench counter-reset flow summer-netlist unit typ corners mc trim plan crossings long-run model model-sweep model-mc noise plots test signoff clean

all: counter

# COUNTER
counter: $(COUNTER_SPICE)

$(COUNTER_SPICE): rtl/band_decoder.sv rtl/johnson_counter.sv scripts/counter_netlist.py
	$(PYTHON) scripts/counter_netlist.py --out $@

$(IVERILOG_DIR)/counter_tb.vvp: rtl/band_decoder.sv rtl/johnson_counter.sv tb/johnson_counter_tb.sv
	@mkdir -p $(IVERILOG_DIR)
	iverilog -g2012 -o $@ $^

$(IVERILOG_DIR)/counter_reset_tb.vvp: rtl/band_decoder.sv rtl/johnson_counter.sv tb/johnson_counter_reset_tb.sv
	@mkdir -p $(IVERILOG_DIR)
	iverilog -g2012 -o $@ $^

counter-bench: $(IVERILOG_DIR)/counter_tb.vvp
	vvp -n $<

counter-reset: $(IVERILOG_DIR)/counter_reset_tb.vvp
	vvp -n $<

# LOGIC FLOW
# The counter through the stock OpenROAD flow to a routed block, timed at the slow and
# fast corners. It starts afresh in build/flow every time.
flow:
	bash scripts/logic_flow.sh

# SUMMER NETLIST
summer-netlist:
	$(PYTHON) scripts/summer_netlist.py

# MEASUREMENT
unit:
	$(PYTHON) -m pytest -q tests

# SIMULATION
# Every target that simulates the array builds it and the counter first. The shell runs
# with pipefail, so a signoff run that fails or measures nothing fails the target too.
typ: counter gds
	$(SIGNOFF) sim $(CONFIG) top --corner tt --samples 0 --at band=$(BAND) | $(SHOW)

corners: counter gds
	for corner in tt ss_cold ff_hot; do $(SIGNOFF) sim $(CONFIG) top --corner $$corner --samples 0 | $(SHOW) || exit 1; done

mc: counter gds
	$(SIGNOFF) sim $(CONFIG) top --corner tt --samples $(SAMPLES) --seed $(SEED) | $(SHOW)

trim: gds
	$(PYTHON) scripts/filter_bench.py --write

# FREQUENCY PLAN
# The top bench at every point and corner, outside CI (make plan), recorded in doc/plan.csv
# with its misses. PLAN_JOBS runs share the machine.
PLAN_BANDS := 0,1,2,3,4,5,6,7,8,9
PLAN_JOBS ?= 4

plan: counter gds
	rm -rf $(BUILD)/plan
	$(SIGNOFF) sim $(CONFIG) top --corner tt,ss_cold,ff_hot --samples 0 --at band=$(PLAN_BANDS) -j $(PLAN_JOBS) \
	  --out $(BUILD)/plan > $(BUILD)/plan.log 2>&1
	$(PYTHON) scripts/plan_records.py --folder $(BUILD)/plan --csv doc/plan.csv

# CROSSINGS
# Each block's shortest bench at the crossings of the ranges, outside CI (make -j5 crossings).
# Corners of one bench run in turn, since signoff sim keeps one run folder for each bench.
CROSSINGS := ss_cold_high_supply ff_hot_low_supply ss_fast_passives ff_slow_passives
CROSSING_BENCHES := top summer filter amp_loop amp_dc_state startup

crossings: counter gds
	@mkdir -p $(BUILD)/crossings
	cp scripts/crossings.toml $(BUILD)/crossings.toml
	$(MAKE) $(foreach bench,$(CROSSING_BENCHES),$(BUILD)/crossings/$(bench).log)
	@grep -h -E '^(==|Not)|failed' $(BUILD)/crossings/*.log
	@! grep -q -E '^== .* failed$$' $(BUILD)/crossings/*.log

$(BUILD)/crossings/%.log: FORCE
	for corner in $(CROSSINGS); do \
	  echo "== $* $$corner"; \
	  $(SIGNOFF) sim $(BUILD)/crossings.toml $* --corner $$corner --samples 0 || echo "== $* $$corner failed"; \
	done > $@ 2>&1

FORCE:

# LONG RECORD
# The top bench run on to a second window 62 us later at each corner, outside CI
# (make -j3 long-run). Each corner gets its own configuration, so its own run folder.
LONG_CORNERS := tt ss_cold ff_hot

long-run: counter gds
	@mkdir -p $(BUILD)/long_run
	$(MAKE) $(foreach corner,$(LONG_CORNERS),$(BUILD)/long_run/$(corner).log)
	@for corner in $(LONG_CORNERS); do \
	  echo "$$corner: $$(grep -h -E '^(harmonic_change_dbc|gate_shift)' $(BUILD)/signoff/long_run_$$corner.sim.top_long/spec/top_long/$$corner/*.log | tr '\n' ' ')"; \
	done

$(BUILD)/long_run/%.log: FORCE
	cp scripts/long_run.toml $(BUILD)/long_run_$*.toml
	$(SIGNOFF) sim $(BUILD)/long_run_$*.toml top_long --corner $* --samples 0 > $@ 2>&1

# MODEL
# The model bench at tt, then the model over every trim code at each corner and over
# fixed-seed mismatch draws, outside CI. Each writes its figures to a CSV under doc/.
MODEL_OUT := $(BUILD)/model
MODEL_RECORDS := $(BUILD)/model_records.toml
MODEL_SEEDS ?= 4
MODEL_SAMPLES ?= 1000

$(MODEL_RECORDS): scripts/model_records.toml
	@mkdir -p $(BUILD)
	cp $< $@

model: counter gds
	$(SIGNOFF) sim $(CONFIG) model --corner tt --samples 0
	$(PYTHON) scripts/model_records.py figures --folder $(BUILD)/signoff/denharm.sim.model --csv doc/model_tt.csv

model-sweep: counter gds $(MODEL_RECORDS)
	$(SIGNOFF) sim $(MODEL_RECORDS) model_blocks --corner tt,ss_cold,ff_hot --samples 0 -j 2 --out $(MODEL_OUT)/sweep
	$(PYTHON) scripts/model_records.py sweep --folder $(MODEL_OUT)/sweep --csv doc/model_sweep.csv

model-mc: counter gds $(MODEL_RECORDS)
	$(SIGNOFF) sim $(MODEL_RECORDS) model_blocks --corner tt --samples 0 --out $(MODEL_OUT)/mc_nominal
	$(SIGNOFF) sim $(MODEL_RECORDS) model_blocks --corner tt --samples $(MODEL_SEEDS) --seed $(SEED) -j 2 --out $(MODEL_OUT)/mc_seeds_$(SEED)
	$(PYTHON) scripts/model_records.py mc --folder $(MODEL_OUT)/mc_nominal --seeds $(MODEL_OUT)/mc_seeds_$(SEED) \
	  --samples $(MODEL_SAMPLES) --seed $(SEED) --csv doc/model_mc.csv

# NOISE
# Output noise of both pins at point BAND by .noise about one held state of the cycle, and the check that
# the kit's resistors make noise and its capacitors none, outside CI. --schematic keeps
# the schematic summer, because the extracted array needs KLU and KLU breaks .noise.
NOISE_CONFIG := $(BUILD)/noise.toml

$(NOISE_CONFIG): scripts/noise.toml
	@mkdir -p $(BUILD)
	cp $< $@

noise: $(NOISE_CONFIG)
	$(SIGNOFF) sim $(NOISE_CONFIG) passive_noise noise --corner tt,ss_cold,ff_hot --samples 0 --schematic -j 2 --at band=$(BAND)

# DATASHEET PLOTS
# The top bench at tt and the amplifier loops at three corners, then the plots in doc/plots
# from those runs and the model records.
plots: counter gds
	$(SIGNOFF) sim $(CONFIG) top --corner tt --samples 0
	$(SIGNOFF) sim $(CONFIG) amp_loop --corner tt,ss_cold,ff_hot --samples 0 -j 2
	$(PYTHON) scripts/datasheet_plots.py --top $(BUILD)/signoff/denharm.sim.top/spec/top/tt \
	  --loop $(foreach corner,tt ss_cold ff_hot,$(BUILD)/signoff/denharm.sim.amp_loop/spec/amp_loop/$(corner))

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

.PHONY: gds layout pex picture

gds: $(SUMMER_GDS)

$(SUMMER_GDS): scripts/summer_layout.py
	klayout -zz -rd gds=$@ -r scripts/summer_layout.py

layout: $(SUMMER_GDS)
	$(SIGNOFF) run signoff/summer_array.toml --only drc,lvs

pex: counter gds
	$(SIGNOFF) sim $(CONFIG) summer --corner tt --samples 0

picture: $(SUMMER_GDS)
	klayout -zz -rd gds=$(SUMMER_GDS) -rd png=doc/summer_array.png -r scripts/summer_layout.py

signoff: gds
