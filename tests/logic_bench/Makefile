# ============================================================================
# Makefile   Logic bench around the loop model
# ============================================================================

ROOT      := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
BUILD     ?= $(ROOT)/build/logicbench
RTL_DIR   ?= $(ROOT)/rtl
VERILATOR ?= verilator
CXX       ?= g++
CXXFLAGS  := -O2 -std=c++17 -Wall -Wextra
JOBS      := 2

RTL       := $(sort $(wildcard $(RTL_DIR)/*.sv))
MODEL     := $(filter-out $(ROOT)/model/main.cpp,$(sort $(wildcard $(ROOT)/model/*.cpp)))
BENCH     := $(sort $(wildcard $(ROOT)/tests/logic_bench/*.cpp))
HEADERS   := $(wildcard $(ROOT)/model/*.h) $(wildcard $(ROOT)/tests/logic_bench/*.h)
VFLAGS    := --cc --build -j $(JOBS) --no-timing -Wno-fatal \
             -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2"

CTRL_LIB   := $(BUILD)/ctrl/Vtumvane_ctrl__ALL.a
DECODE_LIB := $(BUILD)/decode/Vgain_decode__ALL.a
VROOT       = $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
VINCLUDE    = -isystem $(VROOT)/include -isystem $(VROOT)/include/vltstd

OBJECTS    := $(patsubst $(ROOT)/model/%.cpp,$(BUILD)/model/%.o,$(MODEL)) \
              $(patsubst $(ROOT)/tests/logic_bench/%.cpp,$(BUILD)/bench/%.o,$(BENCH))

.PHONY: all clean
all: $(BUILD)/logic_bench

# ----------------------------------------------------------------------------
# Verilated logic
# ----------------------------------------------------------------------------

$(CTRL_LIB): $(RTL)
	@mkdir -p $(BUILD)/ctrl
	$(VERILATOR) $(VFLAGS) --top-module tumvane_ctrl -Mdir $(BUILD)/ctrl $(RTL)

$(DECODE_LIB): $(RTL_DIR)/gain_decode.sv
	@mkdir -p $(BUILD)/decode
	$(VERILATOR) $(VFLAGS) --top-module gain_decode -Mdir $(BUILD)/decode $<

# ----------------------------------------------------------------------------
# Model sources and the bench
# ----------------------------------------------------------------------------

$(BUILD)/model/%.o: $(ROOT)/model/%.cpp $(HEADERS) $(CTRL_LIB) $(DECODE_LIB)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $(VINCLUDE) -isystem $(BUILD)/ctrl -isystem $(BUILD)/decode -c $< -o $@

$(BUILD)/bench/%.o: $(ROOT)/tests/logic_bench/%.cpp $(HEADERS) $(CTRL_LIB) $(DECODE_LIB)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -I$(ROOT)/model $(VINCLUDE) -isystem $(BUILD)/ctrl -c $< -o $@

$(BUILD)/logic_bench: $(OBJECTS)
	$(CXX) $(CXXFLAGS) $^ $(CTRL_LIB) $(DECODE_LIB) $(BUILD)/ctrl/libverilated.a -pthread -o $@

clean:
	rm -rf $(BUILD)
