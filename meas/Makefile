CXX := g++
CXXFLAGS := -O2 -std=c++17 -Wall -Wextra -Werror

BUILD := $(abspath ../build)
OBJ := $(BUILD)/meas
BIN := $(BUILD)/bin/meas
TEST_BIN := $(OBJ)/test_meas
CASES := $(abspath ../tests/cases/meas)

LIBRARY := $(OBJ)/wave.o $(OBJ)/measure.o $(OBJ)/cli.o

all: $(BIN)

$(BIN): $(LIBRARY) $(OBJ)/main.o | $(BUILD)/bin
	$(CXX) $(CXXFLAGS) -o $@ $^

$(TEST_BIN): $(LIBRARY) $(OBJ)/test_meas.o
	$(CXX) $(CXXFLAGS) -o $@ $^

$(OBJ)/%.o: %.cpp *.h | $(OBJ)
	$(CXX) $(CXXFLAGS) -c -o $@ $<

$(OBJ)/test_meas.o: tests/test_meas.cpp *.h | $(OBJ)
	$(CXX) $(CXXFLAGS) -I. -c -o $@ $<

$(OBJ) $(BUILD)/bin:
	mkdir -p $@

test: $(BIN) $(TEST_BIN)
	$(TEST_BIN) $(BIN) $(CASES)

clean:
	rm -rf $(OBJ) $(BIN)

.PHONY: all test clean
