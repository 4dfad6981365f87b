# ==============================================================
# Makefile  Lugatherm build, tests and sign-off
# ==============================================================
SHELL   := /bin/bash
PYTHON  ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt

.PHONY: all signoff test pytest sim pending clean

# Main job: sign-off run of the channel, printing the specification table
all: signoff

signoff:
	signoff run signoff/lugatherm.toml

# Tests: measurement code first, then every configuration
test: pytest
	@status=0; \
	for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	exit $$status

pytest:
	$(PYTHON) -m pytest -q tests

# One bench at one corner while designing: make sim BENCH=trim CORNER=ss_cold
sim:
	signoff sim signoff/lugatherm.toml $(BENCH) --corner $(CORNER)

pending:
	@cat signoff/pending

clean:
	rm -rf build
