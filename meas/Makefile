# labon_measure and its tests; run from anywhere, e.g. make -C meas test

MEAS := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT := $(abspath $(MEAS)/..)
BUILD := $(ROOT)/build/meas

CXX ?= g++
CXXFLAGS ?= -O2 -Wall -Wextra -pedantic
STD := -std=c++17
COMMON := -I$(ROOT)/common

LIB_SOURCES := waveform.cpp figures.cpp
LIB_OBJECTS := $(LIB_SOURCES:%.cpp=$(BUILD)/obj/%.o)

BIN := $(BUILD)/labon_measure
TEST_BIN := $(BUILD)/test_measure
CASES := $(ROOT)/tests/cases/meas

.PHONY: all test clean

all: $(BIN)

$(BIN): $(BUILD)/obj/labon_measure.o $(LIB_OBJECTS)
	$(CXX) $(CXXFLAGS) $(STD) -o $@ $^

$(TEST_BIN): $(BUILD)/obj/test_measure.o $(LIB_OBJECTS)
	$(CXX) $(CXXFLAGS) $(STD) -o $@ $^

$(BUILD)/obj/%.o: $(MEAS)/%.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $(STD) $(COMMON) -MMD -MP -c -o $@ $<

$(BUILD)/obj/test_measure.o: $(MEAS)/tests/test_measure.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $(STD) -I$(MEAS) -MMD -MP -c -o $@ $<

test: $(BIN) $(TEST_BIN)
	@rm -rf $(BUILD)/test_work
	@mkdir -p $(BUILD)/test_work
	$(TEST_BIN) $(BIN) $(CASES) $(BUILD)/test_work

clean:
	rm -rf $(BUILD)

-include $(wildcard $(BUILD)/obj/*.d)
