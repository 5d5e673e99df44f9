# ----------------------------------------------------------------------------
# Makefile : build, tt loop and checks for GONDO
# ----------------------------------------------------------------------------

BUILD     := build
RTL       := rtl/gondo_logic.sv rtl/gondo_regs.sv rtl/gondo_sequencer.sv \
             rtl/gondo_pi_filter.sv rtl/gondo_sigma_delta.sv rtl/gondo_thermometer.sv
COSIM_TOP := benches/loop_cosim.sv
JOBS      ?= $(shell nproc)

.PHONY: all build meas cosim lint test loop timing behavioural check clean

all: build loop

build: meas cosim lint

# ============================================================================
# Measurement code
# ============================================================================
meas:
	cmake -S meas -B $(BUILD)/meas -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD)/meas -j $(JOBS)

test: meas
	ctest --test-dir $(BUILD)/meas --output-on-failure

# ============================================================================
# Logic for d_cosim
# ============================================================================
cosim: $(BUILD)/cosim/loop_cosim.so

# vlnggen names its library after the first file ending in .v, and there is
# none, so the library it writes is renamed.
$(BUILD)/cosim/loop_cosim.so: $(RTL) $(COSIM_TOP)
	rm -rf $(BUILD)/cosim && mkdir -p $(BUILD)/cosim
	cd $(BUILD)/cosim && ngspice -b vlnggen -- -Wall -Wno-fatal \
	  $(abspath $(COSIM_TOP)) $(abspath $(RTL)) > vlnggen.log 2>&1
	test -f $(BUILD)/cosim/.so || { tail -20 $(BUILD)/cosim/vlnggen.log; exit 1; }
	mv $(BUILD)/cosim/.so $@

lint:
	verilator --lint-only -Wall --top-module gondo_logic $(RTL)

# ============================================================================
# Loop at tt, then the whole check
# ============================================================================
loop: build
	signoff sim signoff/gondo.toml loop --corner tt

behavioural: build
	python3 benches/loop/loop_bench.py --behavioural --dir $(BUILD)/behavioural

timing: build
	signoff sim signoff/gondo.toml timing --corner tt

check: build test
	signoff run signoff/gondo.toml
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
