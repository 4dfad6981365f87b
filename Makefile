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

.PHONY: all signoff test pytest sim ripple-half-step pending clean

# Main job: sign-off run of the channel, then its specification table
all: signoff

signoff: $(VENV)/ready
	@status=0; signoff run signoff/lugatherm.toml || status=$$?; \
	if [ -f $(TABLE) ]; then cat $(TABLE); fi; \
	exit $$status

# Tests: measurement code first, then every configuration
test: pytest
	@status=0; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	if [ -f $(TABLE) ]; then cat $(TABLE); fi; \
	exit $$status

pytest: $(VENV)/ready
	python3 -m pytest -q tests

# Python packages the measurement code and benches import
$(VENV)/ready:
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q numpy scipy pytest
	touch $@

# One bench at one corner while designing: make sim BENCH=trim CORNER=ss_cold
sim: $(VENV)/ready
	signoff sim signoff/lugatherm.toml $(BENCH) --corner $(CORNER)

# Convergence check of the ripple figure, outside CI: the same bench at half its time step
ripple-half-step: $(VENV)/ready
	signoff sim signoff/lugatherm.toml ripple --corner $(CORNER) --at step_div=2 --out build/ripple_half_step_$(CORNER)

pending:
	@cat signoff/pending

clean:
	rm -rf build
