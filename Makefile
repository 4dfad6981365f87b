# ==============================================================
# Makefile  Lugatherm set-up, tests and sign-off
# ==============================================================
SHELL   := /bin/bash
VENV    := build/venv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
TABLE   := build/signoff/lugatherm/spec/table.md

# Benches start python3 by name, so the project's environment goes first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PIP_NO_CACHE_DIR := 1
export PIP_DISABLE_PIP_VERSION_CHECK := 1

.PHONY: all signoff test pytest sim layout layout-png ripple-half-step pending clean

# Main job: sign-off run of the channel, then its specification table
all: signoff

signoff: $(VENV)/ready layout
	@status=0; signoff run signoff/lugatherm.toml || status=$$?; \
	if [ -f $(TABLE) ]; then cat $(TABLE); fi; \
	exit $$status

# Tests: measurement code first, then every configuration
test: pytest layout
	@status=0; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	if [ -f $(TABLE) ]; then cat $(TABLE); fi; \
	exit $$status

pytest: $(VENV)/ready layout
	python3 -m pytest -q tests

# Python packages the measurement code and benches import
$(VENV)/ready:
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q numpy scipy pytest
	touch $@

# Drawn blocks, one Magic script each, written under build/layout
DRAWN      := $(filter-out draw,$(basename $(notdir $(wildcard layout/*.tcl))))
LAYOUT_GDS := $(DRAWN:%=build/layout/%.gds)
layout: $(LAYOUT_GDS)

build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	LAYOUT_OUT=build/layout magic -dnull -noconsole \
		-rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< > build/layout/$*.log 2>&1 </dev/null
	@grep '^$*: ' build/layout/$*.log || { tail -20 build/layout/$*.log; rm -f $@; exit 1; }

# Pictures of the drawn blocks for the datasheet, committed
layout-png: $(LAYOUT_GDS)
	for cell in $(DRAWN); do \
		$(PYTHON_EXE) layout/plot_layout.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

# One bench at one corner while designing: make sim BENCH=trim CORNER=ss_cold
sim: $(VENV)/ready layout
	signoff sim signoff/lugatherm.toml $(BENCH) --corner $(CORNER)

# Convergence check of the ripple figure, outside CI: the same bench at half its time step
ripple-half-step: $(VENV)/ready layout
	signoff sim signoff/lugatherm.toml ripple --corner $(CORNER) --at step_div=2 --out build/ripple_half_step_$(CORNER)

pending:
	@cat signoff/pending

clean:
	rm -rf build

# ==============================================================
# Records outside CI: 200-seed offset and corner crossings
# ==============================================================
.PHONY: offset-200 crossings conversion-512 channel-ramp-1ms channel-35c channel-duty-45
RECORD_JOBS  ?= 2
CROSSINGS    := ss_cold_vmax,ff_hot_vmin,ss_cold_rc_low,ff_hot_rc_high
CROSSING_TOP ?= release

# The offset bench over 200 seeds at tt, then its spread and the samples
# that the working-branch guard retried or failed
offset-200: $(VENV)/ready layout
	@status=0; \
	signoff sim signoff/lugatherm.toml offset --corner tt --samples 200 -j $(RECORD_JOBS) --out build/offset_200 || status=1; \
	python3 benches/mismatch_spread.py build/offset_200/spec/offset --figure vos_mv || status=1; \
	exit $$status

# The whole channel with the counter from its own reset on a 1 ms supply
# ramp at ss_cold, where the start-up has the least headroom
channel-ramp-1ms: $(VENV)/ready layout
	signoff sim signoff/lugatherm.toml channel --corner ss_cold --at ramp_t=1e-3 --out build/channel_ramp_1ms

# A 512-clock conversion of the whole channel at ss_cold, where vcm and
# vhold carry the idle Iref longest; 512 is no window of the counter, so
# the bench drives rst itself
conversion-512: $(VENV)/ready layout
	signoff sim signoff/lugatherm.toml channel --corner ss_cold --at count_n=512 --out build/conversion_512

# The whole channel at ss, 1.62 V and 35.000 C, where the first transient
# stops at a clock edge and the bench runs it again with Gear integration
channel-35c: $(VENV)/ready layout
	signoff sim signoff/lugatherm.toml channel --corner ss_cold --at temp=35 --out build/channel_35c

# The whole channel with a clock high 45 % of the period, at tt and
# ss_cold; the model decides at the same rising edge, so every bit matches
channel-duty-45: $(VENV)/ready layout
	signoff sim signoff/lugatherm.toml channel --corner tt,ss_cold --at clk_duty=0.45 -j $(RECORD_JOBS) \
		--out build/channel_duty_45

# Each block's shortest bench at the crossings of benches/records.toml;
# CROSSING_TOP names the shortest top-level bench, for the integrator, comparator and logic
crossings: $(VENV)/ready layout
	signoff sim benches/records.toml trim supply offset ptat_lg ctat_lg startup $(CROSSING_TOP) \
		--corner $(CROSSINGS) -j $(RECORD_JOBS) --out build/crossings

# ==============================================================
# Start-up through a dip of the source, outside CI
# ==============================================================
.PHONY: startup-dip

# The source dips to 0.8 V for 5 us at each corner, and the bench prints
# the time until the currents are back within 1 % of their DC values
startup-dip: $(VENV)/ready layout
	signoff sim signoff/lugatherm.toml startup_dip --corner tt,ss_cold,ff_hot -j 2 --out build/startup_dip

# ==============================================================
# Datasheet curves
# ==============================================================
.PHONY: plots
PLOT_RUNS    := build/plots
PLOT_CORNERS := ss_cold,tt,ff_hot
PLOT_JOBS    ?= 2

# Only doc/plots.py imports matplotlib, so it has a stamp of its own and
# CI's environment goes without it
$(VENV)/plots-ready: $(VENV)/ready
	$(VENV)/bin/pip install -q matplotlib
	touch $@

# The ratio over temperature and the start-up on the extracted bias cell,
# then the model's trimmed error and noise spectrum
plots: $(VENV)/plots-ready layout model-trim-4096 model-noise
	signoff sim signoff/lugatherm.toml trim --corner $(PLOT_CORNERS) --samples 0 -j $(PLOT_JOBS) --out $(PLOT_RUNS)/trim
	signoff sim signoff/lugatherm.toml startup_curve --corner $(PLOT_CORNERS) -j $(PLOT_JOBS) --out $(PLOT_RUNS)/startup
	python3 doc/plots.py --trim $(PLOT_RUNS)/trim/spec/trim --startup $(PLOT_RUNS)/startup/spec/startup_curve \
		--model-trim build/model_trim_4096 --noise build/model_noise/spec/model/tt/noise_spectrum.csv --out doc

# ==============================================================
# Model records outside CI
# ==============================================================
.PHONY: model-trim-4096 model-trim-16384 missing-clock model-noise counter-power
MODEL_CORNERS := tt,ss_cold,ff_hot
MODEL_TEMPS   := 0,10,20,30,40,50,60,70
MODEL_JOBS    ?= 2

# The 4096-clock trimmed error over temperature at each corner's process
# and supply, the model's parameters simulated at every point
model-trim-4096: $(VENV)/ready layout
	signoff sim signoff/lugatherm.toml model_reading --corner $(MODEL_CORNERS) --at temp=$(MODEL_TEMPS) \
		-j $(MODEL_JOBS) --out build/model_trim_4096/runs
	python3 benches/model_records.py trim build/model_trim_4096/runs/spec/model_reading \
		--corners $(MODEL_CORNERS) --out build/model_trim_4096

# The same for the 16384-clock reading, from runs of their own
model-trim-16384: $(VENV)/ready layout
	signoff sim signoff/lugatherm.toml model_reading --corner $(MODEL_CORNERS) --at temp=$(MODEL_TEMPS) \
		-j $(MODEL_JOBS) --out build/model_trim_16384/runs
	python3 benches/model_records.py trim build/model_trim_16384/runs/spec/model_reading \
		--corners $(MODEL_CORNERS) --clocks 16384 --out build/model_trim_16384

# The counter's power through a reading, which the channel bench's energy
# reads; the flow bench fails once it no longer matches the flow
counter-power: $(VENV)/ready
	signoff sim signoff/lugatherm.toml flow --out build/counter_power
	python3 benches/flow.py --record build/counter_power/spec/flow/tt/command.log flow/counter_power.toml

# Counts that a reader's pause of 1 to 10 us adds, at each corner
missing-clock: $(VENV)/ready layout
	signoff sim signoff/lugatherm.toml model_reading --corner $(MODEL_CORNERS) -j $(MODEL_JOBS) --out build/missing_clock
	python3 benches/model_records.py pause build/missing_clock/spec/model_reading --corners $(MODEL_CORNERS)

# The model bench at tt, whose noise_spectrum.csv the datasheet plots
model-noise: $(VENV)/ready layout
	signoff sim signoff/lugatherm.toml model --corner tt --out build/model_noise
