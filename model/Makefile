CXX := g++
CXXFLAGS := -O2 -std=c++17 -Wall -Wextra -Werror
VERILATOR ?= verilator

ROOT := $(abspath ..)
BUILD := $(ROOT)/build
OBJ := $(BUILD)/model
LOGIC := $(OBJ)/verilated
BIN := $(BUILD)/bin
RTL := $(sort $(wildcard $(ROOT)/rtl/*.sv))

ANALOG := $(OBJ)/analog.o $(OBJ)/params.o $(OBJ)/linear.o $(OBJ)/held.o $(OBJ)/fit.o
LIBRARY := $(OBJ)/libelk.a
MEAS := $(BUILD)/meas/wave.o $(BUILD)/meas/measure.o

all: $(LIBRARY) $(BIN)/elkmodel $(BIN)/jitter

# verilated logic, built by verilator's own makefile
$(LOGIC)/stamp: $(RTL) Makefile | $(OBJ)
	@test -n "$(RTL)" || { echo "model: no rtl/*.sv to verilate" >&2; exit 1; }
	rm -rf $(LOGIC)
	$(VERILATOR) --cc --build -j 1 -O2 --top-module elkdroopclock_ctrl --public-ignore \
		-Wno-fatal --Mdir $(LOGIC) $(RTL) > $(OBJ)/verilator.log 2>&1 \
		|| { tail -20 $(OBJ)/verilator.log >&2; exit 1; }
	touch $@

VERILATOR_ROOT_DIR = $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
LOGIC_FLAGS = -I$(LOGIC) -isystem $(VERILATOR_ROOT_DIR)/include -isystem $(VERILATOR_ROOT_DIR)/include/vltstd

$(OBJ)/loop.o: loop.cpp *.h $(LOGIC)/stamp
	$(CXX) $(CXXFLAGS) -Wno-unused-parameter $(LOGIC_FLAGS) -c -o $@ $<

$(OBJ)/%.o: %.cpp *.h | $(OBJ)
	$(CXX) $(CXXFLAGS) -c -o $@ $<

# one archive holds the model and the verilated logic, so a bench links a single file
$(LIBRARY): $(ANALOG) $(OBJ)/loop.o $(LOGIC)/stamp
	rm -f $@
	ar rcs $@ $(ANALOG) $(OBJ)/loop.o $(filter-out %__main.o,$(wildcard $(LOGIC)/*.o))

$(BIN)/elkmodel: $(OBJ)/main.o $(LIBRARY) $(MEAS) | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $(OBJ)/main.o $(LIBRARY) $(MEAS) -pthread

$(OBJ)/main.o: main.cpp *.h | $(OBJ)
	$(CXX) $(CXXFLAGS) -I$(ROOT)/meas -c -o $@ $<

$(MEAS):
	$(MAKE) -C $(ROOT)/meas

$(BIN)/jitter: jitter.cpp | $(BIN)
	$(CXX) $(CXXFLAGS) -o $@ $<

$(OBJ)/test_analog: $(OBJ)/test_analog.o $(ANALOG)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(OBJ)/test_analog.o: tests/test_analog.cpp *.h tests/*.h | $(OBJ)
	$(CXX) $(CXXFLAGS) -I. -c -o $@ $<

$(OBJ)/test_loop: $(OBJ)/test_loop.o $(LIBRARY)
	$(CXX) $(CXXFLAGS) -o $@ $^ -pthread

$(OBJ)/test_loop.o: tests/test_loop.cpp *.h tests/*.h | $(OBJ)
	$(CXX) $(CXXFLAGS) -I. -c -o $@ $<

$(OBJ)/test_held: $(OBJ)/test_held.o $(ANALOG)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(OBJ)/test_held.o: tests/test_held.cpp *.h tests/*.h | $(OBJ)
	$(CXX) $(CXXFLAGS) -I. -c -o $@ $<

test: $(OBJ)/test_analog $(OBJ)/test_loop $(OBJ)/test_held $(BIN)/elkmodel
	$(OBJ)/test_analog $(ROOT)/tests/cases/clock_tree
	$(OBJ)/test_loop
	$(OBJ)/test_held
	bash tests/test_refit.sh $(BIN)/elkmodel

$(OBJ) $(BIN):
	mkdir -p $@

clean:
	rm -rf $(OBJ) $(BIN)/elkmodel $(BIN)/jitter

.PHONY: all test clean
