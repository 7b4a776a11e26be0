# ============================================================================
# Makefile   Traced build of the logic around the loop model
# ============================================================================

ROOT      := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
BUILD     ?= $(ROOT)/build/logicbench_trace
RTL_DIR   ?= $(ROOT)/rtl
VERILATOR ?= verilator
CXX       ?= g++
CXXFLAGS  := -O2 -std=c++17 -Wall -Wextra
JOBS      := 2

RTL       := $(sort $(wildcard $(RTL_DIR)/*.sv))
MODEL     := $(filter-out $(ROOT)/model/main.cpp,$(sort $(wildcard $(ROOT)/model/*.cpp)))
SOURCES   := $(ROOT)/tests/logic_bench/tables.cpp $(ROOT)/tests/logic_power/lock_trace.cpp
HEADERS   := $(wildcard $(ROOT)/model/*.h) $(wildcard $(ROOT)/tests/logic_bench/*.h)
VFLAGS    := --cc --build -j $(JOBS) --no-timing -Wno-fatal \
             -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2"

CTRL_LIB   := $(BUILD)/ctrl/Vtumvane_ctrl__ALL.a
DECODE_LIB := $(BUILD)/decode/Vgain_decode__ALL.a
VROOT       = $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
VINCLUDE    = -isystem $(VROOT)/include -isystem $(VROOT)/include/vltstd

OBJECTS    := $(patsubst $(ROOT)/model/%.cpp,$(BUILD)/model/%.o,$(MODEL)) \
              $(patsubst $(ROOT)/tests/%.cpp,$(BUILD)/tests/%.o,$(SOURCES))

.PHONY: all clean
all: $(BUILD)/lock_trace

# ----------------------------------------------------------------------------
# Verilated logic
# ----------------------------------------------------------------------------

# Only the controller is traced. The gain decoder is the model's own copy.
$(CTRL_LIB): $(RTL)
	@mkdir -p $(BUILD)/ctrl
	$(VERILATOR) $(VFLAGS) --trace-vcd --top-module tumvane_ctrl -Mdir $(BUILD)/ctrl $(RTL)

$(DECODE_LIB): $(RTL_DIR)/gain_decode.sv
	@mkdir -p $(BUILD)/decode
	$(VERILATOR) $(VFLAGS) --top-module gain_decode -Mdir $(BUILD)/decode $<

# ----------------------------------------------------------------------------
# Model sources and the traced run
# ----------------------------------------------------------------------------

$(BUILD)/model/%.o: $(ROOT)/model/%.cpp $(HEADERS) $(CTRL_LIB) $(DECODE_LIB)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $(VINCLUDE) -isystem $(BUILD)/ctrl -isystem $(BUILD)/decode -c $< -o $@

$(BUILD)/tests/%.o: $(ROOT)/tests/%.cpp $(HEADERS) $(CTRL_LIB) $(DECODE_LIB)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -I$(ROOT)/model -I$(ROOT)/tests/logic_bench $(VINCLUDE) -c $< -o $@

$(BUILD)/lock_trace: $(OBJECTS)
	$(CXX) $(CXXFLAGS) $^ $(CTRL_LIB) $(DECODE_LIB) $(BUILD)/ctrl/libverilated.a -pthread -o $@

clean:
	rm -rf $(BUILD)
