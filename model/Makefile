# labon_model and its tests; run from anywhere, e.g. make -C model test

MODEL := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT := $(abspath $(MODEL)/..)
BUILD := $(ROOT)/build/model

CXX ?= g++
CXXFLAGS ?= -O2 -Wall -Wextra -pedantic
STD := -std=c++17
COMMON := -I$(ROOT)/common
EIGEN ?= /usr/include/eigen3
VERILATOR ?= verilator

LIB_SOURCES := parameters.cpp curves.cpp linear.cpp analysis.cpp extract.cpp loop.cpp step.cpp lock.cpp noise.cpp jitter.cpp detector.cpp
LIB_OBJECTS := $(LIB_SOURCES:%.cpp=$(BUILD)/obj/%.o)

# The logic is Verilated when its sources are there; without them lock runs fail plainly
RTL := $(wildcard $(ROOT)/rtl/*.sv)
ifneq ($(wildcard $(ROOT)/rtl/labon_ctrl.sv),)
VERILATED := $(BUILD)/verilated
TABLE := $(BUILD)/verilated_table
LOGIC_OBJECTS := $(BUILD)/obj/logic.o $(VERILATED)/libVlabon_ctrl.a $(TABLE)/libVlabon_icp_table.a \
  $(VERILATED)/libverilated.a
VERILATOR_ROOT := $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
LOGIC_FLAGS := -isystem $(VERILATED) -isystem $(TABLE) -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd
else
LOGIC_OBJECTS := $(BUILD)/obj/no_logic.o
endif

BIN := $(BUILD)/labon_model
TEST_BIN := $(BUILD)/test_model
NOISE_TEST_BIN := $(BUILD)/test_noise
CASES := $(ROOT)/tests/cases/model

.PHONY: all test clean

all: $(BIN)

$(BIN): $(BUILD)/obj/labon_model.o $(LIB_OBJECTS) $(LOGIC_OBJECTS)
	$(CXX) $(CXXFLAGS) $(STD) -o $@ $^ -lpthread

$(TEST_BIN): $(BUILD)/obj/test_model.o $(LIB_OBJECTS) $(LOGIC_OBJECTS)
	$(CXX) $(CXXFLAGS) $(STD) -o $@ $^ -lpthread

$(NOISE_TEST_BIN): $(BUILD)/obj/test_noise.o $(LIB_OBJECTS) $(LOGIC_OBJECTS)
	$(CXX) $(CXXFLAGS) $(STD) -o $@ $^ -lpthread

$(BUILD)/obj/%.o: $(MODEL)/%.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $(STD) $(COMMON) -I$(EIGEN) -MMD -MP -c -o $@ $<

$(BUILD)/obj/test_model.o $(BUILD)/obj/test_noise.o: $(BUILD)/obj/%.o: $(MODEL)/tests/%.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $(STD) -I$(MODEL) -I$(EIGEN) -MMD -MP -c -o $@ $<

# one Verilator run makes both libraries, so under make -j it must run once
$(VERILATED)/libVlabon_ctrl.a $(VERILATED)/libverilated.a &: $(RTL)
	@mkdir -p $(VERILATED)
	$(VERILATOR) --cc --build -j 1 -O2 -Wno-fatal --top-module labon_ctrl --Mdir $(VERILATED) \
	  -CFLAGS "-O2" $(RTL)

$(TABLE)/libVlabon_icp_table.a: $(ROOT)/rtl/labon_icp_table.sv
	@mkdir -p $(TABLE)
	$(VERILATOR) --cc --build -j 1 -O2 -Wno-fatal --top-module labon_icp_table --Mdir $(TABLE) \
	  -CFLAGS "-O2" $<

$(BUILD)/obj/logic.o: $(MODEL)/logic.cpp $(VERILATED)/libVlabon_ctrl.a $(TABLE)/libVlabon_icp_table.a
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $(STD) $(LOGIC_FLAGS) -MMD -MP -c -o $@ $<

test: $(BIN) $(TEST_BIN) $(NOISE_TEST_BIN)
	@rm -rf $(BUILD)/test_work
	@mkdir -p $(BUILD)/test_work
	$(TEST_BIN) $(BIN) $(CASES) $(BUILD)/test_work
	$(NOISE_TEST_BIN) $(BIN) $(CASES) $(BUILD)/test_work

clean:
	rm -rf $(BUILD)

-include $(wildcard $(BUILD)/obj/*.d)
