# ==============================================================
# Makefile  Regenerates the wrdata test cases with ngspice
# ==============================================================
DECKS := $(wildcard */*.sp)

all: $(DECKS:.sp=.log)

%.log: %.sp
	cd $(dir $<) && ngspice -b $(notdir $<) > $(notdir $@) 2>&1

clean:
	rm -f */*.log

.PHONY: all clean
