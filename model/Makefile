# ==============================================================================
# Makefile -- measurement tools and their tests
# ==============================================================================

MAKEFLAGS += --no-print-directory

ROOT      := $(abspath ..)
BUILD     := $(ROOT)/build
BIN_DIR   := $(BUILD)/bin
TEST_DIR  := $(BUILD)/tests
OBJ_DIR   := $(BUILD)/obj/model

CXX       := g++
CXXFLAGS  := -std=c++17 -O2 -Wall -Wextra -pedantic
CPPFLAGS  := -Isrc -MMD -MP

LIB_SRC   := $(wildcard src/*.cpp)
TOOL_SRC  := $(wildcard tools/*.cpp)
TEST_SRC  := $(wildcard tests/test_*.cpp)

LIB_OBJ   := $(LIB_SRC:%.cpp=$(OBJ_DIR)/%.o)
TOOLS     := $(TOOL_SRC:tools/%.cpp=$(BIN_DIR)/%)
TESTS     := $(TEST_SRC:tests/%.cpp=$(TEST_DIR)/%)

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
	rm -rf $(OBJ_DIR) $(TOOLS) $(TESTS)

-include $(shell find $(OBJ_DIR) -name '*.d' 2>/dev/null)
