# ==============================================================================
# Makefile -- link model, measurement tools and their tests
# ==============================================================================

MAKEFLAGS += --no-print-directory

ROOT      := $(abspath ..)
BUILD     := $(ROOT)/build
BIN_DIR   := $(BUILD)/bin
TEST_DIR  := $(BUILD)/tests
OBJ_DIR   := $(BUILD)/obj/model

CXX       := g++
CXXFLAGS  := -std=c++17 -O2 -Wall -Wextra -pedantic
CPPFLAGS  := -Isrc -Iverilated -MMD -MP

LIB_SRC   := $(wildcard src/*.cpp)
TOOL_SRC  := $(wildcard tools/*.cpp)
TEST_SRC  := $(wildcard tests/test_*.cpp)

LIB_OBJ   := $(LIB_SRC:%.cpp=$(OBJ_DIR)/%.o)
TOOLS     := $(TOOL_SRC:tools/%.cpp=$(BIN_DIR)/%)
TESTS     := $(TEST_SRC:tests/%.cpp=$(TEST_DIR)/%)

# Tools that run the Verilated logic
LOGIC_TOOLS := $(BIN_DIR)/link_model $(BIN_DIR)/logic_bench
RTL_SRC     := $(sort $(wildcard $(ROOT)/rtl/*.sv))
VL_ROOT     := $(shell verilator --getenv VERILATOR_ROOT 2>/dev/null)
VL_DIR      := $(BUILD)/obj/verilated
VL_LIBS     := $(VL_DIR)/Vphy_ctrl__ALL.a $(VL_DIR)/libverilated.a
VL_FLAGS    := -isystem $(VL_DIR) -isystem $(VL_ROOT)/include -isystem $(VL_ROOT)/include/vltstd
HARNESS_OBJ := $(OBJ_DIR)/verilated/link_harness.o

# Test binaries find the tools and the committed cases by absolute path.
TEST_DEFS := -DTOOL_DIR='"$(BIN_DIR)"' -DCASES_DIR='"$(ROOT)/tests/cases"'

.PHONY: all tests test clean
.SECONDARY:

all: $(TOOLS)

tests: $(TOOLS) $(TESTS)

# ------------------------------------------------------------------------------
# build
# ------------------------------------------------------------------------------

$(OBJ_DIR)/src/%.o: src/%.cpp
	@mkdir -p $(@D)
	$(CXX) $(CPPFLAGS) $(CXXFLAGS) -c $< -o $@

$(OBJ_DIR)/tools/%.o: tools/%.cpp
	@mkdir -p $(@D)
	$(CXX) $(CPPFLAGS) $(CXXFLAGS) -c $< -o $@

$(OBJ_DIR)/tests/%.o: tests/%.cpp Makefile
	@mkdir -p $(@D)
	$(CXX) $(CPPFLAGS) -Itests $(TEST_DEFS) $(CXXFLAGS) -c $< -o $@

$(BIN_DIR)/%: $(OBJ_DIR)/tools/%.o $(LIB_OBJ)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -o $@

# ------------------------------------------------------------------------------
# Verilated logic
# ------------------------------------------------------------------------------

$(VL_DIR)/Vphy_ctrl.mk: $(RTL_SRC)
	@test -n "$(VL_ROOT)" || { echo "verilator not found" >&2; exit 1; }
	@test -n "$(RTL_SRC)" || { echo "no rtl/*.sv to verilate" >&2; exit 1; }
	@mkdir -p $(@D)
	verilator --cc --top-module phy_ctrl -Wno-fatal -Mdir $(VL_DIR) $(RTL_SRC)

# The generated makefile builds both libraries; -O2 throughout.
$(VL_DIR)/libverilated.a: $(VL_DIR)/Vphy_ctrl__ALL.a
$(VL_DIR)/Vphy_ctrl__ALL.a: $(VL_DIR)/Vphy_ctrl.mk
	$(MAKE) -C $(VL_DIR) -f Vphy_ctrl.mk OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2 Vphy_ctrl__ALL.a libverilated.a

$(HARNESS_OBJ): verilated/link_harness.cpp $(VL_DIR)/Vphy_ctrl__ALL.a
	@mkdir -p $(@D)
	$(CXX) $(CPPFLAGS) $(VL_FLAGS) $(CXXFLAGS) -c $< -o $@

$(LOGIC_TOOLS): $(BIN_DIR)/%: $(OBJ_DIR)/tools/%.o $(HARNESS_OBJ) $(LIB_OBJ) $(VL_LIBS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -pthread -latomic -o $@

$(TEST_DIR)/%: $(OBJ_DIR)/tests/%.o $(LIB_OBJ)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $^ -o $@

# ------------------------------------------------------------------------------
# test
# ------------------------------------------------------------------------------

# Each binary prints "ok NAME" or "FAIL NAME: why" a case. A binary that
# exits non-zero without a FAIL line counts as one failure.
test: tests
	@passed=0; failed=0; \
	for binary in $(TESTS); do \
	    output=$$($$binary 2>&1); status=$$?; \
	    printf '%s\n' "$$output"; \
	    ok=$$(printf '%s\n' "$$output" | grep -c '^ok '); \
	    bad=$$(printf '%s\n' "$$output" | grep -c '^FAIL '); \
	    if [ $$status -ne 0 ] && [ $$bad -eq 0 ]; then \
	        echo "FAIL $$(basename $$binary): exit status $$status"; bad=1; \
	    fi; \
	    passed=$$((passed + ok)); failed=$$((failed + bad)); \
	done; \
	echo "$$passed passed, $$failed failed"; \
	[ $$failed -eq 0 ]

clean:
	rm -rf $(OBJ_DIR) $(VL_DIR) $(TOOLS) $(TESTS)

-include $(shell find $(OBJ_DIR) -name '*.d' 2>/dev/null)
