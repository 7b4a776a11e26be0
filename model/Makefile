# ============================================================================
# Makefile   Loop model built around the Verilated controller
# ============================================================================

ROOT      := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
BUILD     ?= $(ROOT)/build/model
VERILATOR ?= verilator
CXX       ?= g++
CXXFLAGS  := -O2 -std=c++17 -Wall -Wextra
JOBS      := 2

RTL_DIR   ?= $(ROOT)/rtl
RTL       := $(sort $(wildcard $(RTL_DIR)/*.sv))
SOURCES   := $(addprefix $(ROOT)/model/,main.cpp fit_file.cpp dco_law.cpp noise.cpp loop.cpp measure.cpp)
HEADERS   := $(wildcard $(ROOT)/model/*.h)
VFLAGS    := --cc --build -j $(JOBS) --no-timing -Wno-fatal \
             -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2"

CTRL_LIB   := $(BUILD)/ctrl/Vtumvane_ctrl__ALL.a
DECODE_LIB := $(BUILD)/decode/Vgain_decode__ALL.a
VROOT       = $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
VINCLUDE    = -isystem $(VROOT)/include -isystem $(VROOT)/include/vltstd

.PHONY: all clean
all: $(BUILD)/tumvane_model $(BUILD)/measure_test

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
# Model and measurement tests
# ----------------------------------------------------------------------------

$(BUILD)/%.o: $(ROOT)/model/%.cpp $(HEADERS) $(CTRL_LIB) $(DECODE_LIB)
	$(CXX) $(CXXFLAGS) $(VINCLUDE) -isystem $(BUILD)/ctrl -isystem $(BUILD)/decode -c $< -o $@

$(BUILD)/tumvane_model: $(patsubst $(ROOT)/model/%.cpp,$(BUILD)/%.o,$(SOURCES))
	$(CXX) $(CXXFLAGS) $^ $(CTRL_LIB) $(DECODE_LIB) $(BUILD)/ctrl/libverilated.a -pthread -o $@

$(BUILD)/measure_test: $(ROOT)/tests/model/measure_test.cpp $(BUILD)/measure.o $(BUILD)/noise.o
	$(CXX) $(CXXFLAGS) -I$(ROOT)/model $^ -o $@

clean:
	rm -rf $(BUILD)
