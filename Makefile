VLNGGEN := /usr/local/share/ngspice/scripts/vlnggen
COSIM_TOP := coptiq_encoder_cosim
COSIM_SOURCES := rtl/coptiq_encoder_cosim.sv rtl/coptiq_encoder.sv
COSIM_WORK := build/cosim/work
COSIM_LIBRARY := build/cosim/$(COSIM_TOP).so
COSIM_PARAMS := build/cosim/encoder_params.inc
RESET_DIR ?= build/reset
RESET_BENCH := $(RESET_DIR)/encoder_reset.vvp

# ngspice spends most of a channel run evaluating the MOS models of the delay line, and
# transparent huge pages for its heap cut that run's CPU time by 9%
export GLIBC_TUNABLES := glibc.malloc.hugetlb=1

# Input order that benches/encoder_cosim.inc wires its bridges in
COSIM_INPUTS := control therm_high therm_low
COSIM_OUTPUTS := dout

.PHONY: all deps pytest test channel reset clean review-crossed plots

all: $(COSIM_LIBRARY) $(COSIM_PARAMS)

# vlnggen names its library after the first *.v source, which leaves .so for
# SystemVerilog sources. ngspice exits 0 even when Verilator fails, so the
# library and its port order are checked here.
$(COSIM_LIBRARY): $(COSIM_SOURCES)
	rm -rf $(COSIM_WORK)
	mkdir -p $(COSIM_WORK)
	cd $(COSIM_WORK) && ngspice -b $(VLNGGEN) -- --top-module $(COSIM_TOP) \
		$(addprefix $(CURDIR)/,$(COSIM_SOURCES)) > vlnggen.log 2>&1
	@test -f $(COSIM_WORK)/.so || { tail -20 $(COSIM_WORK)/vlnggen.log; echo "vlnggen built no library"; exit 1; }
	@test "$$(sed -n 's/^VL_DATA([0-9]*,\([a-z_]*\),.*/\1/p' $(COSIM_WORK)/_obj_dir/inputs.h | xargs)" = "$(COSIM_INPUTS)" \
		|| { echo "cosim input order is not: $(COSIM_INPUTS)"; exit 1; }
	@test "$$(sed -n 's/^VL_DATA([0-9]*,\([a-z_]*\),.*/\1/p' $(COSIM_WORK)/_obj_dir/outputs.h | xargs)" = "$(COSIM_OUTPUTS)" \
		|| { echo "cosim output order is not: $(COSIM_OUTPUTS)"; exit 1; }
	mv $(COSIM_WORK)/.so $@

# The benches take the latency from the RTL through this file
$(COSIM_PARAMS): rtl/coptiq_encoder.sv $(wildcard coptiq/*.py)
	mkdir -p $(dir $@)
	python3 -m coptiq spice-params > $@.tmp
	mv $@.tmp $@

deps:
	python3 -m pip install --quiet --disable-pip-version-check -r requirements.txt

pytest: deps
	python3 -m pytest tests

# The tests of the project: the pytest suite, then every sign-off check
test: all pytest
	signoff run -j 6 signoff/coptiq.toml

# The whole channel at tt on the 64-sample ramp
channel: all deps
	signoff sim signoff/coptiq.toml channel --corner tt

# Icarus reset test, prints unknown_outputs = N
reset: $(RESET_BENCH)
	vvp -n $(RESET_BENCH)

$(RESET_BENCH): tests/encoder_reset_tb.sv rtl/coptiq_encoder.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -Wno-timescale -o $@ $^

clean:
	rm -rf build/cosim build/reset

# Encoder place and route, timed at the kit's slow and fast corners
FLOW_OUT ?= build/encoder_flow

.PHONY: encoder-flow
encoder-flow:
	bash flow/encoder/run_flow.sh $(FLOW_OUT)

# Each block's shortest bench at the crossed corners of signoff/crossed.toml, outside the sign-off
CROSSED_CORNERS := ss_cold_bcs,ff_hot_low,ff_hot_wcs,sf_cold_low,sf_hot_high,fs_cold_low,fs_hot_high
CROSSED_BENCHES := bias_op clockgen sampler_ron sampler_boost vtc vernier_stage
review-crossed:
	status=0; \
	for bench in $(CROSSED_BENCHES); do \
		signoff sim signoff/crossed.toml $$bench --corner $(CROSSED_CORNERS) -j $(UNIT_JOBS) --out build/crossed/$$bench || status=1; \
	done; \
	exit $$status

# Datasheet plots from the last signoff runs of vtc and channel (matplotlib is needed here only)
PLOT_RUNS ?= build/signoff/coptiq/spec
plots:
	python3 -m pip install --quiet --disable-pip-version-check matplotlib
	python3 -m coptiq.plots tt=$(PLOT_RUNS)/vtc/tt,ss_cold=$(PLOT_RUNS)/vtc/ss_cold,ff_hot=$(PLOT_RUNS)/vtc/ff_hot $(PLOT_RUNS)/channel/tt doc/plots

# Benches with no row yet, each run at every corner into build/unit/BENCH
UNIT_BENCHES := sampler_boost vernier_stage
UNIT_CORNERS := tt,ss_cold,ff_hot
UNIT_JOBS ?= 3

.PHONY: unit-benches $(addprefix unit-,$(UNIT_BENCHES))
unit-benches: $(addprefix unit-,$(UNIT_BENCHES))

$(addprefix unit-,$(UNIT_BENCHES)): unit-%:
	signoff sim signoff/coptiq.toml $* --corner $(UNIT_CORNERS) -j $(UNIT_JOBS) --out build/unit/$*

# The wake after 40 ns of power-down from the running state, at every corner, two at a time
.PHONY: wake-short
wake-short: all deps
	signoff sim signoff/coptiq.toml wake_short --corner $(UNIT_CORNERS) -j 2 --out build/unit/wake_short

# Step and arbiter offset spread: 30 mismatch samples of the stage and of the arbiter at tt
# and ss_cold, each sample's figures in build/unit/mismatch_BENCH/spec/values.csv
MISMATCH_BENCHES := vernier_stage arbiter

.PHONY: stage-mismatch
stage-mismatch:
	for bench in $(MISMATCH_BENCHES); do \
		signoff sim signoff/coptiq.toml $$bench --corner tt,ss_cold --samples 30 -j $(UNIT_JOBS) --out build/unit/mismatch_$$bench || exit 1; \
	done
