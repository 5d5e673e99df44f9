# ----------------------------------------------------------------------------
# Makefile : build, tt loop and checks for GONDO
# ----------------------------------------------------------------------------

BUILD     := build
RTL       := rtl/gondo_logic.sv rtl/gondo_regs.sv rtl/gondo_sequencer.sv \
             rtl/gondo_arithmetic.sv rtl/gondo_band_counter.sv \
             rtl/gondo_synchroniser.sv rtl/gondo_slip_detector.sv \
             rtl/gondo_balance_window.sv rtl/gondo_gear_gains.sv \
             rtl/gondo_pi_filter.sv rtl/gondo_sigma_delta.sv rtl/gondo_thermometer.sv
COSIM_TOP := benches/loop_cosim.sv
JOBS      ?= $(shell nproc)

.PHONY: all setup build meas cosim lint test loop timing behavioural check clean

all: build loop

setup:
	bash tools/setup.sh

build: setup meas cosim lint

# ============================================================================
# Measurement code
# ============================================================================
meas: setup
	cmake -S meas -B $(BUILD)/meas -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD)/meas -j $(JOBS)

test: meas
	ctest --test-dir $(BUILD)/meas --output-on-failure

# ============================================================================
# Logic
# ============================================================================
lint:
	verilator --lint-only -Wall --top-module gondo_logic $(RTL)

.PHONY: reset_test
reset_test:
	bash benches/logic/reset_test.sh

# ============================================================================
# Model
# ============================================================================
.PHONY: model model-test slots-test
build: model
test: model-test slots-test

slots-test:
	python3 tests/slots_test.py

model: setup
	cmake -S model -B $(BUILD)/model -DCMAKE_BUILD_TYPE=Release
	cmake --build $(BUILD)/model -j $(JOBS)

model-test: model
	ctest --test-dir $(BUILD)/model --output-on-failure

# Fit file of the model's test cases, from the model stage at tt
.PHONY: cases
# signoff sim exits 1 while a row of the bench (jitter) has no value, so
# the stage's own end line and its fit decide
CASES_RUN := $(BUILD)/signoff/cases/spec/model/tt
cases: build
	-signoff sim signoff/gondo.toml model --corner tt --out $(BUILD)/signoff/cases -j 2
	grep -q "^model_stage_wall_s = " $(CASES_RUN)/command.log
	test -s $(CASES_RUN)/model/gondo.fit
	mkdir -p tests/cases/model
	{ echo "# copied by make cases from the run folder of bench model at tt"; \
	  cat $(CASES_RUN)/model/gondo.fit; } > tests/cases/model/tt.fit

# ============================================================================
# Loop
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

loop: build
	signoff sim signoff/gondo.toml loop --corner tt

behavioural: build
	python3 benches/loop/loop_bench.py --behavioural --dir $(BUILD)/behavioural

timing: build
	signoff sim signoff/gondo.toml timing --corner tt

# The tt loop with 300 tracking cycles, outside CI. The 75 cycles more than
# CI's 225 take longer than the loop bench's 90-minute limit allows, so the
# run reads a copy of the configuration, generated here, whose loop bench has
# 130 minutes (more than 90 scaled by 300/225); nothing else differs.
# Gives the loop bench (the first bench, minutes = 90) of configuration $(1)
# 130 minutes, and fails if that line is not there
loop_minutes_130 = sed -i '0,/^minutes = 90$$/s//minutes = 130/' $(1) && \
  grep -q '^minutes = 130$$' $(1)
loop-long: build
	cp signoff/gondo.toml $(BUILD)/loop_long.toml
	$(call loop_minutes_130,$(BUILD)/loop_long.toml)
	LOOP_TRACK_CYCLES=300 signoff sim $(BUILD)/loop_long.toml loop --corner tt \
	  --out $(BUILD)/signoff/loop_long

# Copy $(1) of the tree without build and .git, with patch $(2) applied
patched_copy = rm -rf $(1) && mkdir -p $(1) && \
  tar -c -f - --exclude=./build --exclude=./.git . | tar -x -f - -C $(1) && \
  (cd $(1) && patch -p1 < $(2))

# The tt loop of a copy whose captured decision alternates every cycle,
# outside CI. It must print locked = 0.
ALTERNATE := $(BUILD)/alternate
loop-alternate: build
	$(call patched_copy,$(ALTERNATE),tests/faults/alternate_decisions.patch)
	# Beside another loop run 210 cycles took more than the loop bench's
	# 90 minutes (stopped after cycle 200 on commit 627cd52), so this
	# copy's loop bench has 130, as loop-long's
	$(call loop_minutes_130,$(ALTERNATE)/signoff/gondo.toml)
	$(MAKE) -C $(ALTERNATE) meas cosim JOBS=$(JOBS)
	# The model stage needs the unpatched logic to find its start codes
	mkdir -p $(ALTERNATE)/$(BUILD)/model && cp $(BUILD)/model/gondo_model $(ALTERNATE)/$(BUILD)/model/
	# signoff sim exits 1 on the rows this copy misses; the bench's own
	# locked line below decides, and a bench that printed none fails there
	cd $(ALTERNATE) && { signoff sim signoff/gondo.toml \
	  loop --corner tt --out $(BUILD)/signoff/loop || true; }
	cat $(ALTERNATE)/$(BUILD)/signoff/loop/spec/loop/tt/command.log
	grep -qx "locked = 0" $(ALTERNATE)/$(BUILD)/signoff/loop/spec/loop/tt/command.log

# The loop bench at ss on a copy that closes two fine LSB above the preset's
# zero (tests/faults/ten_preset_two_lsb.patch), outside CI. The ten
# transistor cycles must print ten_held = 0.
TEN_OFF := $(BUILD)/ten_off
loop-ten-off: build
	$(call patched_copy,$(TEN_OFF),tests/faults/ten_preset_two_lsb.patch)
	mkdir -p $(TEN_OFF)/$(BUILD)
	cp -r $(BUILD)/meas $(BUILD)/cosim $(BUILD)/model $(TEN_OFF)/$(BUILD)/
	# signoff sim exits 1 on the rows this copy misses; the bench's own
	# ten_held line below decides, and a bench that printed none fails there
	cd $(TEN_OFF) && { signoff sim signoff/gondo.toml \
	  loop --corner ss --out $(BUILD)/signoff/loop || true; }
	cat $(TEN_OFF)/$(BUILD)/signoff/loop/spec/loop/ss/command.log
	grep -qx "ten_held = 0" $(TEN_OFF)/$(BUILD)/signoff/loop/spec/loop/ss/command.log

# The loop bench on a copy whose START register resets to 20 cycles
# (tests/faults/start_reset_short.patch), outside CI. The bench writes no
# START and writes the start codes 15 cycles before START's expected end, so
# the short reset value is simulated and must stop the bench at its START
# check.
START_SHORT := $(BUILD)/start_short
loop-start-short: build
	$(call patched_copy,$(START_SHORT),tests/faults/start_reset_short.patch)
	$(MAKE) -C $(START_SHORT) meas cosim model JOBS=$(JOBS)
	# signoff sim exits 1 when the bench fails; its message below decides
	cd $(START_SHORT) && { signoff sim signoff/gondo.toml \
	  loop --corner tt --out $(BUILD)/signoff/loop || true; }
	cat $(START_SHORT)/$(BUILD)/signoff/loop/spec/loop/tt/command.log
	grep -q "START ended before" $(START_SHORT)/$(BUILD)/signoff/loop/spec/loop/tt/command.log

# The loop bench at tt on a copy whose tail filter is the earlier 1 Mohm and
# 20 pF (tests/faults/tail_filter_slow.patch), outside CI. The tail current's
# drift over the end windows must exceed the 2 uA of supply_settled.
LOOP_SLOW_TAIL := $(BUILD)/loop_slow_tail
loop-tail-slow: build
	$(call patched_copy,$(LOOP_SLOW_TAIL),tests/faults/tail_filter_slow.patch)
	$(MAKE) -C $(LOOP_SLOW_TAIL) meas cosim model JOBS=$(JOBS)
	# signoff sim exits 1 on the rows this copy misses; the figure below decides
	cd $(LOOP_SLOW_TAIL) && { signoff sim signoff/gondo.toml \
	  loop --corner tt --out $(BUILD)/signoff/loop || true; }
	cat $(LOOP_SLOW_TAIL)/$(BUILD)/signoff/loop/spec/loop/tt/command.log
	awk '$$1 == "tail_drift_ua" { found = 1; missed = ($$3 > 2) } \
	  END { exit !(found && missed) }' \
	  $(LOOP_SLOW_TAIL)/$(BUILD)/signoff/loop/spec/loop/tt/command.log

.PHONY: loop-start-short loop-tail-slow

# The lock transient of the last loop-long run, transistors against the
# model, plotted to doc/lock_transient.png (needs matplotlib)
lock-plot:
	python3 benches/loop/plot_lock.py $(BUILD)/signoff/loop_long/spec/loop/tt

.PHONY: loop-long loop-alternate loop-ten-off lock-plot

# ============================================================================
# Tuning curves
# ============================================================================
# The tuning bench at tt, plotted to doc/tuning_curves.png. The plot needs
# matplotlib, which CI does not use.
.PHONY: tuning-plot
tuning-plot: build
	signoff sim signoff/gondo.toml tuning --corner tt --out $(BUILD)/signoff/tuning_plot
	python3 benches/tuning/plot_tuning.py $(BUILD)/signoff/tuning_plot/spec/tuning/tt/tuning_curves.csv

# The drift bench at tt on a copy whose tail filter is the earlier 1 Mohm and
# 20 pF (tests/faults/tail_filter_slow.patch), outside CI. It must miss
# tail_drift.
SLOW_TAIL := $(BUILD)/slow_tail
drift-broken: meas
	$(call patched_copy,$(SLOW_TAIL),tests/faults/tail_filter_slow.patch)
	mkdir -p $(SLOW_TAIL)/$(BUILD)/meas && cp $(BUILD)/meas/gondo_meas $(SLOW_TAIL)/$(BUILD)/meas/
	# signoff sim exits 1 on the row this copy misses; the figure below decides
	cd $(SLOW_TAIL) && { signoff sim signoff/gondo.toml \
	  drift --corner tt --out $(BUILD)/signoff/drift || true; }
	cat $(SLOW_TAIL)/$(BUILD)/signoff/drift/spec/drift/tt/command.log
	awk '$$1 == "drift_lsb_per_us" { found = 1; missed = ($$3 > 0.02) } \
	  END { exit !(found && missed) }' \
	  $(SLOW_TAIL)/$(BUILD)/signoff/drift/spec/drift/tt/command.log

.PHONY: drift-broken

# ============================================================================
# Output buffer
# ============================================================================
# Running tank figures at every corner, which buffer_bench.py holds as its
# source's constants
.PHONY: buffer-tank buffer-dco buffer-broken
buffer-tank:
	signoff sim signoff/gondo.toml buffer_tank --corner tt,ss,ff --samples 0 \
	  -j 1 --out $(BUILD)/signoff/buffer_tank

# The buffer at tt with the running DCO in front, outside CI. Its duty must
# lie within 0.5% of the source-driven figure of the same run.
BUFFER_DCO_LOG := $(BUILD)/signoff/buffer_dco/spec/buffer_dco/tt/command.log
buffer-dco:
	signoff sim signoff/gondo.toml buffer_dco --corner tt --samples 0 -j 1 \
	  --out $(BUILD)/signoff/buffer_dco
	awk '$$1 == "dco_duty_difference_pct" { found = 1; near = ($$3 <= 0.5 && $$3 >= -0.5) } \
	  END { exit !(found && near) }' $(BUFFER_DCO_LOG)

# The buffer bench at tt on a copy whose spine pull-up is at half width
# (tests/faults/buffer_spine_pullup_half.patch), outside CI. Its duty must
# fall outside 47 to 53%.
HALF_PULLUP := $(BUILD)/half_pullup
buffer-broken:
	$(call patched_copy,$(HALF_PULLUP),tests/faults/buffer_spine_pullup_half.patch)
	# signoff sim exits 1 on the row this copy misses; the figure below decides
	cd $(HALF_PULLUP) && { signoff sim signoff/gondo.toml \
	  buffer --corner tt --samples 0 -j 1 --out $(BUILD)/signoff/buffer || true; }
	cat $(HALF_PULLUP)/$(BUILD)/signoff/buffer/spec/buffer/tt/command.log
	awk '$$1 == "duty_pct" { found = 1; missed = ($$3 < 47 || $$3 > 53) } \
	  END { exit !(found && missed) }' \
	  $(HALF_PULLUP)/$(BUILD)/signoff/buffer/spec/buffer/tt/command.log

# ============================================================================
# Corner crossings
# ============================================================================
# Each block's shortest bench at the crossings of the supply and temperature
# ranges that CI's three corners leave out, outside CI. The runs read a copy of
# the configuration, generated here, with four more corners; nothing else
# differs. The four model runs go one at a time, because the model stage runs
# two simulators side by side. The eight drift and stress runs then go two at a
# time, in the order of CROSSING_SINGLE. A run that fails or misses a row does
# not stop the others. The table printed at the end gives signoff's own
# verdict of each row at each crossing ("missed" or "no verdict" where it
# printed no pass), and the target then exits non-zero.
CROSSINGS        := $(BUILD)/crossings.toml
CROSSING_RUNS    := $(BUILD)/signoff/crossings
CROSSING_CORNERS := ss_cold ff_hot ff_rc_high ss_rc_low
CROSSING_MODEL   := $(foreach corner,$(CROSSING_CORNERS),model@$(corner))
CROSSING_SINGLE  := $(foreach bench,drift stress,$(foreach corner,$(CROSSING_CORNERS),$(bench)@$(corner)))

# Appends the four crossings to configuration $(1)
define crossing_corners
	printf '%s\n' '' \
	  '[[corner]]' 'name    = "ss_cold"'    'process = "ss"' 'vdd     = 1.71' \
	  'temp    = -40' 'res     = "high"' 'cap     = "high"' '' \
	  '[[corner]]' 'name    = "ff_hot"'     'process = "ff"' 'vdd     = 1.71' \
	  'temp    = 125' 'res     = "low"'  'cap     = "low"'  '' \
	  '[[corner]]' 'name    = "ff_rc_high"' 'process = "ff"' 'vdd     = 1.89' \
	  'temp    = -40' 'res     = "high"' 'cap     = "high"' '' \
	  '[[corner]]' 'name    = "ss_rc_low"'  'process = "ss"' 'vdd     = 1.71' \
	  'temp    = 125' 'res     = "low"'  'cap     = "low"' >> $(1)
endef

# Runs bench $(1) at crossing $(2) with $(3) cores into its own folder, and
# keeps its exit status and wall time beside it
define crossing_run
	mkdir -p $(CROSSING_RUNS)/status
	start=$$(date +%s); \
	signoff sim $(CROSSINGS) $(1) --corner $(2) -j $(3) \
	  --out $(CROSSING_RUNS)/$(1)_$(2) > $(CROSSING_RUNS)/status/$(1)_$(2).log 2>&1; \
	echo "exit = $$?" > $(CROSSING_RUNS)/status/$(1)_$(2).status; \
	echo "wall_s = $$(( $$(date +%s) - start ))" >> $(CROSSING_RUNS)/status/$(1)_$(2).status
endef

crossings: build
	rm -rf $(CROSSING_RUNS)
	cp signoff/gondo.toml $(CROSSINGS)
	$(call crossing_corners,$(CROSSINGS))
	signoff validate $(CROSSINGS)
	$(MAKE) -j 1 $(CROSSING_MODEL)
	$(MAKE) -j 2 $(CROSSING_SINGLE)
	$(MAKE) crossings-table

# The model bench gets two cores, the others one
crossing_bench  = $(word 1,$(subst @, ,$(1)))
crossing_corner = $(word 2,$(subst @, ,$(1)))
$(CROSSING_MODEL) $(CROSSING_SINGLE):
	$(call crossing_run,$(call crossing_bench,$@),$(call crossing_corner,$@),$(if $(filter model,$(call crossing_bench,$@)),2,1))

# The table of the last crossings run
crossings-table:
	python3 benches/crossings/crossings_table.py $(CROSSING_RUNS) $(CROSSING_CORNERS)

.PHONY: crossings crossings-table $(CROSSING_MODEL) $(CROSSING_SINGLE)

# ============================================================================
# Phase noise
# ============================================================================
# The phase-noise bench at tt, plotted to doc/phase_noise.png by
# benches/phase_noise/plot_phase_noise.py. The plot needs matplotlib, which
# CI does not use.
.PHONY: phase-noise-plot phase-noise-broken
phase-noise-plot:
	signoff sim signoff/gondo.toml phase_noise --corner tt --out $(BUILD)/signoff/phase_noise_plot
	python3 benches/phase_noise/plot_phase_noise.py \
	  $(BUILD)/signoff/phase_noise_plot/spec/phase_noise/tt/phase_noise.csv doc/phase_noise.png

# The phase-noise bench at tt on a copy whose trap capacitor C2 is tiny
# (tests/faults/dht_trap_capacitor_tiny.patch), outside CI. The second
# harmonic is no longer shorted, so the common-mode minimum must move more
# than 10% from twice the DCO frequency.
NO_TRAP := $(BUILD)/no_trap
phase-noise-broken:
	$(call patched_copy,$(NO_TRAP),tests/faults/dht_trap_capacitor_tiny.patch)
	# signoff sim exits 1 on the stretch row this copy may miss; the figure
	# below decides
	cd $(NO_TRAP) && { signoff sim signoff/gondo.toml \
	  phase_noise --corner tt --out $(BUILD)/signoff/phase_noise || true; }
	cat $(NO_TRAP)/$(BUILD)/signoff/phase_noise/spec/phase_noise/tt/command.log
	awk '$$1 == "cm_min_over_2f0" { found = 1; moved = ($$3 > 1.1 || $$3 < 0.9) } \
	  END { exit !(found && moved) }' \
	  $(NO_TRAP)/$(BUILD)/signoff/phase_noise/spec/phase_noise/tt/command.log

# The jitter estimate at ss with the DCO's white FM 20 dB above its fitted
# level, outside CI: the model's transfer on a copy of the ss fit of a model
# run (signoff sim signoff/gondo.toml model --corner ss --out
# $(BUILD)/signoff/model). jitter_est_ps must exceed the 2 ps of row jitter.
JITTER_FIT  := $(BUILD)/signoff/model/spec/model/ss/model/gondo.fit
NOISY_FIT   := $(BUILD)/noisy_dco.fit
.PHONY: jitter-noisy-dco
jitter-noisy-dco: model
	test -f $(JITTER_FIT) || { echo "no ss fit at $(JITTER_FIT); run the model bench at ss first"; exit 1; }
	awk '$$1 == "dco_white_fm_dbc_1mhz" && $$3 != "none" { $$3 = sprintf("%.2f", $$3 + 20); found = 1 } \
	  { print } END { exit !found }' $(JITTER_FIT) > $(NOISY_FIT)
	$(BUILD)/model/gondo_model transfer --fit $(NOISY_FIT) | tee $(BUILD)/noisy_dco.out
	awk '$$1 == "jitter_est_ps" { found = 1; missed = ($$3 > 2) } \
	  END { exit !(found && missed) }' $(BUILD)/noisy_dco.out

# ============================================================================
# Whole check
# ============================================================================
# signoff starts its bench runs in the order of the rows, the specification's
# first, so the tt loop, CI's longest run, comes tenth. Twelve runs at once
# start it and the other two loops at the outset, and give each of the four
# faults three, one for each corner. The benches' priorities share the cores.
# GONDO_SLOTS holds every simulator to one a core across the benches and the
# faults' copies (benches/slots.py).
check: build test
	slots=$$(mktemp -d) && status=0 && \
	  { GONDO_SLOTS=$$slots signoff run -j 12 signoff/gondo.toml || status=$$?; } && \
	  rm -rf $$slots && exit $$status
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
