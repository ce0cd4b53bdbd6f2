# severn-ramp

PYTHON ?= python3
CONFIG := signoff/severn_ramp.toml
VIN ?= 0.30
LOGIC_SOURCES := logic/slot_code.sv logic/clock_gate.sv logic/clock_buffer.sv logic/slot_counter.sv logic/fine_encoder.sv logic/frame_sequencer.sv logic/stop_capture.sv logic/severn_ramp_logic.sv
STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
TYPICAL_LIBERTY := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR := /tmp

LOGIC_BENCH_FLAGS := --binary --timing -Wno-fatal -Wno-lint

.PHONY: all layout pictures logic logic-bench logic-reset typ corners mc range power settle power-up crossings check test signoff core model tester datasheet clean

all: logic

# Core layout
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CORE_CELLS := comparator schmitt phase_sampler
CORE_GDS := $(patsubst %,build/gds/%.gds,$(CORE_CELLS))

layout: $(CORE_GDS) build/extracted/comparator_merged.spice

# Magic's netlist of the comparator with its fingers merged, the one that signoff simulates
build/extracted/comparator_merged.spice: build/gds/comparator.gds circuit/comparator.sp layout/merge_fingers.py layout/magic.toml
	@echo "layout: merging the comparator's extracted fingers"
	signoff extract layout/magic.toml comparator
	mkdir -p build/magic
	mv build/extracted/comparator.spice build/magic/comparator.spice
	$(PYTHON) layout/merge_fingers.py build/magic/comparator.spice $@

pictures: $(CORE_GDS)
	@echo "pictures: layout pictures of the drawn blocks in doc/"
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/plot.py -rd cells="$(CORE_CELLS)"

core: layout logic
	@echo "core: drawn $(CORE_CELLS)"
	for cell in $(CORE_CELLS); do \
		echo "core: signoff run on signoff/$$cell.toml"; \
		signoff run signoff/$$cell.toml || exit 1; \
	done
	@echo "core: comp_delay and fine_code at tt, extracted and schematic"
	$(PYTHON) bench/core_figures.py

build/gds/%.gds: layout/%.py layout/draw.py
	@echo "layout: drawing $*"
	mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r $<
	test -s $@

# Logic for co-simulation and its synthesised netlist
logic: build/logic/severn_ramp_logic.so build/logic/severn_ramp_logic.netlist.v

build/logic/severn_ramp_logic.so: logic/severn_ramp_cosim.sv $(LOGIC_SOURCES)
	@echo "logic: verilating the co-simulation library"
	rm -rf build/logic/cosim && mkdir -p build/logic/cosim
	cd build/logic/cosim && ngspice -b vlnggen -- -Wno-fatal --top-module severn_ramp_cosim \
		$(addprefix $(CURDIR)/,$^) > vlnggen.log 2>&1
	test -s build/logic/cosim/.so || { tail -30 build/logic/cosim/vlnggen.log; exit 1; }
	mv build/logic/cosim/.so $@

build/logic/severn_ramp_logic.netlist.v: $(LOGIC_SOURCES)
	@echo "logic: synthesising onto sg13g2_stdcell"
	mkdir -p build/logic
	yosys -q -l build/logic/synth.log -p "read_liberty -lib $(TYPICAL_LIBERTY); \
		read_slang -D SYNTHESIS $^ --top severn_ramp_logic; \
		synth -flatten -top severn_ramp_logic; \
		dfflibmap -liberty $(TYPICAL_LIBERTY); \
		abc -liberty $(TYPICAL_LIBERTY); \
		opt_clean -purge; \
		stat -liberty $(TYPICAL_LIBERTY); \
		write_verilog -noattr $@"

# Typical Liberty without the default power groups that state-dependent groups cover
.PHONY: liberty

liberty:
	@echo "liberty: copying the typical Liberty for the power measurement"
	$(PYTHON) bench/liberty_copy.py

# Logic through the kit's OpenROAD flow
FLOW_HOME ?= /opt/orfs/flow
FLOW_THREADS ?= 2
FLOW_INPUTS := $(LOGIC_SOURCES) $(wildcard flow/*)

.PHONY: flow

flow: build/flow/severn_ramp_logic.spef

build/flow/severn_ramp_logic.spef: $(FLOW_INPUTS)
	@echo "flow: placing and routing the logic on $(FLOW_THREADS) threads"
	FLOW_HOME=$(FLOW_HOME) FLOW_THREADS=$(FLOW_THREADS) flow/run_flow.sh $(LOGIC_SOURCES)

# Logic testbenches
build/logic/bench/Vsevern_ramp_logic_tb: logic/severn_ramp_logic_tb.sv $(LOGIC_SOURCES)
	@echo "logic-bench: verilating the testbench"
	rm -rf build/logic/bench && mkdir -p build/logic
	verilator $(LOGIC_BENCH_FLAGS) --top-module severn_ramp_logic_tb -Mdir build/logic/bench $^ \
		> build/logic/bench.log 2>&1 || { tail -30 build/logic/bench.log; exit 1; }

logic-bench: build/logic/bench/Vsevern_ramp_logic_tb
	@echo "logic-bench: running against the reference model"
	build/logic/bench/Vsevern_ramp_logic_tb

logic-reset: logic/severn_ramp_logic_reset_tb.sv $(LOGIC_SOURCES)
	@echo "logic-reset: Icarus from power-up"
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/reset_test $^
	vvp -n build/logic/reset_test

# Whole converter
typ: logic layout flow
	@echo "typ: converting $(VIN) V at tt, 1.2 V, 27 C"
	VIN=$(VIN) signoff sim $(CONFIG) adc_typ --corner tt

corners: logic layout flow
	@echo "corners: converting $(VIN) V at tt, ss_cold, ss_hot and ff_hot"
	$(PYTHON) bench/record_runs.py corners --vin $(VIN)

mc: logic layout flow
	@echo "mc: converting $(VIN) V at tt over 20 mismatch samples"
	$(PYTHON) bench/record_runs.py mc --vin $(VIN)

range: logic layout flow
	@echo "range: converting 0 V, 0.099 V and 0.351 V at tt"
	$(PYTHON) bench/record_runs.py range

power: logic layout flow
	@echo "power: converting 0.10 V, 0.30 V, 0.35 V and 0.40 V at tt with each block's share"
	$(PYTHON) bench/record_runs.py power

settle: logic layout flow
	@echo "settle: converting $(VIN) V at tt over two frames"
	$(PYTHON) bench/record_runs.py settle --vin $(VIN)

power-up: logic layout
	@echo "power-up: converting $(VIN) V from power-up at tt, ss_cold and ff_hot"
	$(PYTHON) bench/record_runs.py power-up --vin $(VIN)

crossings: layout
	@echo "crossings: the block benches at the crossings of supply, temperature, process and passives"
	$(PYTHON) bench/crossing_runs.py

# Tests and sign-off
test:
	$(PYTHON) -m pytest -q tests

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

BLOCK_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))

# The drawn blocks' configurations run beside the flow, two cores each, because
# they need the layout but not the routed logic that the converter's benches read.
signoff: logic layout
	@echo "signoff: $(BLOCK_CONFIGS) beside the flow"
	@mkdir -p build/check; pids=""; \
	for config in $(BLOCK_CONFIGS); do \
		signoff run $$config -j 2 > build/check/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; $(MAKE) --no-print-directory flow || status=1; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(BLOCK_CONFIGS); do cat build/check/$$(basename $$config .toml).log; done; \
	exit $$status
	@echo "signoff: $(CONFIG)"
	signoff run $(CONFIG)

check: signoff
	@echo "check: the project's own tests"
	$(PYTHON) -m pytest -q tests

# Parts not built yet
model tester datasheet:
	@echo "$@: not built yet; see signoff/pending"
	@exit 1

clean:
	rm -rf build
