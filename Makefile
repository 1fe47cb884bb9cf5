# herzlock: one Makefile drives the benches, the logic, the model and the tests.
#   make loop      the main job: the whole transistor loop at typical, printing its lock figures
#   make two-run   the loop bench of CI at one corner (CORNER=slow make two-run)
#   make jitter    the jitter estimate alone at one corner (CORNER=slow make jitter)
#   make test      the project's own tests (measurements, model, logic bench)
#   make signoff   the layout, the pending list, then signoff run, whole, on every configuration
# Both `make loop` and `make test` install what they need first (make deps).

SHELL      := /bin/bash
PYTHON     ?= python3
CXX        ?= g++
CXXFLAGS   ?= -O2 -std=c++17 -Wall -Wextra
SIGNOFF    ?= signoff
CONFIG     := signoff/herzlock.toml
BUILD      := build
CORNER     ?= tt

.PHONY: all deps tools loop two-run vco sizing cells test test-py test-model test-logic model logic \
        layout flow jitter jitter-plot spur-table crossings signoff pending plots clean

all: test

# ---- set-up ----------------------------------------------------------------------------
# Python packages from PyPI (pytest for the tests, matplotlib for the plots); the EDA tools
# (ngspice, iverilog, yosys, signoff) come with the machine, and `tools` fails if one is missing.
deps: tools
	@$(PYTHON) -c "import numpy, pytest, matplotlib, gdstk" 2>/dev/null || \
	  $(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

tools:
	@for t in ngspice iverilog vvp yosys $(CXX) $(SIGNOFF); do \
	  command -v $$t >/dev/null || { echo "missing tool: $$t" >&2; exit 1; }; done

# ---- the main job ----------------------------------------------------------------------
loop: deps
	$(SIGNOFF) sim $(CONFIG) full --corner $(CORNER)

two-run: deps
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

vco: deps
	$(SIGNOFF) sim $(CONFIG) vco --corner $(CORNER)

jitter: deps
	$(SIGNOFF) sim $(CONFIG) jitter --corner $(CORNER)

jitter-plot: deps
	$(SIGNOFF) sim $(CONFIG) jitter_plot --corner slow

# The spur bench's table of the searched code and lock point, after a change of the oscillator.
spur-table: deps
	$(SIGNOFF) sim $(CONFIG) spur_table --corner $(CORNER)

# gm/ID of sg13_lv and fT/IC of npn13G2 at typical; doc/sizing.md is generated from them.
sizing: deps
	$(SIGNOFF) sim $(CONFIG) gmid_nmos --corner tt
	$(SIGNOFF) sim $(CONFIG) gmid_pmos --corner tt
	$(SIGNOFF) sim $(CONFIG) ftic_npn --corner tt
	$(PYTHON) benches/sizing/tables.py

# Every cell's own bench on its schematic at one corner (CORNER=slow make cells). The bank's
# bench also measures one unit cell, which only the schematic has.
CELL_BENCHES := coil vco_core capbank varactor outbuf cml_div2 cml2cmos tspc_div2 refbuf pfd \
                cp lpf bias divider hold
cells: deps
	@for b in $(CELL_BENCHES); do $(SIGNOFF) sim $(CONFIG) $$b --corner $(CORNER) --schematic || exit 1; done

# ---- crossings -------------------------------------------------------------------------
# The crossing corners of benches/crossings/crossings.toml, once and outside CI
# (doc/crossings.md): every cell bench at each, tspc_div2 (MOS alone) at the first two, hold
# at slow_cold. About 60 core-minutes; a missed row fails the target after every run.
CROSSINGS     := benches/crossings/crossings.toml
CROSS_CORNERS := slow_cold fast_hot_low rc_wcs_ff rc_bcs_ss
CROSS_BENCHES := vco_core capbank varactor outbuf cml2cmos refbuf pfd cp lpf bias divider
crossings: deps
	@status=0; \
	for c in $(CROSS_CORNERS); do for b in $(CROSS_BENCHES); do \
	  $(SIGNOFF) sim $(CROSSINGS) $$b --corner $$c || status=1; done; done; \
	for c in slow_cold fast_hot_low; do \
	  $(SIGNOFF) sim $(CROSSINGS) tspc_div2 --corner $$c || status=1; done; \
	$(SIGNOFF) sim $(CROSSINGS) hold --corner slow_cold || status=1; \
	exit $$status

# ---- model -------------------------------------------------------------------------------
# The event model links the Verilated herzlock_ctrl (a library built once into build/model/vobj).
MODEL_RTL  := $(sort $(wildcard rtl/*.sv))
VLT_DIR    := $(BUILD)/model/vobj
VLT_ROOT   := $(shell verilator --getenv VERILATOR_ROOT 2>/dev/null)
VLT_LIBS   := $(VLT_DIR)/libVherzlock_ctrl.a $(VLT_DIR)/libverilated.a
MODEL_OBJ  := $(BUILD)/model/obj
MODEL_HDR  := $(wildcard model/*.hpp)
MODEL_LIB  := params filter oscillator pump pfd loop_sim measure lock_point step_bandwidth replay \
              search logic loop_linear
MODEL_OBJS := $(MODEL_LIB:%=$(MODEL_OBJ)/%.o)

# herzlock_ctrl.vlt keeps the nets that the logic bench watches under their own names.
MODEL_VLT  := model/herzlock_ctrl.vlt
BENCH_OBJS := $(MODEL_OBJS) $(MODEL_OBJ)/logic_bench.o

$(VLT_LIBS) $(VLT_DIR)/Vherzlock_ctrl.h &: $(MODEL_RTL) $(MODEL_VLT)
	@mkdir -p $(VLT_DIR)
	verilator --cc --build -j 1 -Wall -Wno-fatal --top-module herzlock_ctrl --Mdir $(VLT_DIR) \
	  -CFLAGS "-O2 -std=c++17" $(MODEL_VLT) $(MODEL_RTL)

$(MODEL_OBJ)/logic.o: $(VLT_DIR)/Vherzlock_ctrl.h
$(MODEL_OBJ)/%.o: model/%.cpp $(MODEL_HDR)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imodel -I$(VLT_DIR) -isystem $(VLT_ROOT)/include -isystem $(VLT_ROOT)/include/vltstd -c -o $@ $<

$(BUILD)/model/herzlock_model: model/herzlock_model.cpp $(MODEL_OBJS) $(VLT_LIBS) $(MODEL_HDR)
	$(CXX) $(CXXFLAGS) -Imodel -o $@ model/herzlock_model.cpp $(MODEL_OBJS) $(VLT_LIBS) -pthread

$(BUILD)/model/test_model: tests/model/test_model.cpp $(MODEL_OBJS) $(VLT_LIBS) $(MODEL_HDR)
	$(CXX) $(CXXFLAGS) -Imodel -o $@ tests/model/test_model.cpp $(MODEL_OBJS) $(VLT_LIBS) -pthread

$(BUILD)/model/logic_bench: model/logic_bench_main.cpp $(BENCH_OBJS) $(VLT_LIBS) $(MODEL_HDR)
	$(CXX) $(CXXFLAGS) -Imodel -o $@ model/logic_bench_main.cpp $(BENCH_OBJS) $(VLT_LIBS) -pthread

$(BUILD)/model/test_logic_bench: tests/model/test_logic_bench.cpp $(BENCH_OBJS) $(VLT_LIBS) $(MODEL_HDR)
	$(CXX) $(CXXFLAGS) -Imodel -o $@ tests/model/test_logic_bench.cpp $(BENCH_OBJS) $(VLT_LIBS) -pthread

$(BUILD)/model/loop_linear: model/loop_linear.cpp model/loop_main.cpp model/loop_linear.hpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -o $@ model/loop_linear.cpp model/loop_main.cpp

$(BUILD)/model/test_loop_linear: model/loop_linear.cpp tests/model/test_loop_linear.cpp model/loop_linear.hpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Imodel -o $@ model/loop_linear.cpp tests/model/test_loop_linear.cpp

model: $(BUILD)/model/loop_linear $(BUILD)/model/herzlock_model $(BUILD)/model/logic_bench

# ---- logic -------------------------------------------------------------------------------
# The Icarus benches (`make logic`), and lint plus a yosys synthesis check of the top
# (`make logic-check`, needs verilator).
RTL := $(sort $(wildcard rtl/*.sv))
LOGIC_BENCHES := $(BUILD)/logic/tb_band_search.vvp $(BUILD)/logic/tb_reset.vvp \
                 $(BUILD)/logic/tb_freq_count.vvp

$(BUILD)/logic/tb_band_search.vvp $(BUILD)/logic/tb_reset.vvp: $(BUILD)/logic/%.vvp: $(RTL) tb/%.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s $* $(RTL) tb/$*.sv

$(BUILD)/logic/tb_freq_count.vvp: rtl/freq_count.sv tb/tb_freq_count.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ -s tb_freq_count rtl/freq_count.sv tb/tb_freq_count.sv

logic: $(LOGIC_BENCHES)

.PHONY: logic-check
logic-check: $(RTL)
	verilator --lint-only -Wall --quiet --top-module herzlock_ctrl $(RTL)
	yosys -q -p "read_slang $(RTL) --top herzlock_ctrl; synth -top herzlock_ctrl; check -assert"

# ---- tests -------------------------------------------------------------------------------
test-model: $(BUILD)/model/test_loop_linear $(BUILD)/model/test_model $(BUILD)/model/herzlock_model \
            $(BUILD)/model/test_logic_bench
	$(BUILD)/model/test_loop_linear
	$(BUILD)/model/test_model tests/cases/model_params_tt.txt $(BUILD)/model/herzlock_model
	$(BUILD)/model/test_logic_bench tests/cases/model_params_tt.txt

test-logic: $(LOGIC_BENCHES)
	$(PYTHON) -m pytest -q tests/test_logic.py

test-py: deps
	$(PYTHON) -m pytest -q tests

test: deps test-model logic
	$(PYTHON) -m pytest tests

# ---- logic flow --------------------------------------------------------------------------
# The kit's stock OpenROAD flow on the logic (ORFS, ihp-sg13g2), once.
flow: deps
	$(SIGNOFF) sim $(CONFIG) flow --corner tt

# ---- layout ------------------------------------------------------------------------------
# The drawn bank: build/layout/capbank.gds (never committed); `make plots` redraws its picture.
# Its extraction (Magic, through signoff) with each bit's parallel units as one device is the
# bank that signoff/herzlock.toml simulates.
layout: deps
	$(PYTHON) layout/capbank.py
	$(SIGNOFF) extract signoff/capbank.toml capbank
	$(PYTHON) layout/merge_parallel.py build/extracted/capbank.spice build/extracted/capbank_merged.spice

# ---- sign-off ----------------------------------------------------------------------------
pending:
	@echo "== signoff/pending: rows, cells, benches and faults not yet met or built =="
	@cat signoff/pending

signoff: deps layout pending
	@status=0; for cfg in signoff/*.toml; do case $$cfg in *.limits.toml) continue ;; esac; \
	  $(SIGNOFF) run $$cfg || status=$$?; done; exit $$status

plots: deps
	$(PYTHON) doc/plots.py
	$(PYTHON) layout/capbank.py --picture doc/capbank_layout.png

clean:
	rm -rf $(BUILD)
