SIGNOFF ?= signoff
PYTHON ?= python3
CORNER ?= typical
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test pytest signoff channel plots clean

all: rtl
	$(SIGNOFF) sim signoff/dacq.toml top --corner $(CORNER)
	$(SIGNOFF) sim signoff/dacq.toml channel --corner $(CORNER)

test: rtl pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration is run whole, then the open items are printed
signoff: rtl
	@for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== signoff/pending"; cat signoff/pending

channel: rtl
	$(SIGNOFF) sim signoff/dacq.toml channel --corner $(CORNER)

clean:
	rm -rf build

# After all, so that all stays the default goal
include rtl/Makefile.inc
