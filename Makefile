SIGNOFF ?= signoff
PYTHON ?= python3
CORNER ?= typical
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test pytest signoff channel layout crossings top12 powerup clean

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

# DRAWN BLOCKS
# The channel is not complete yet, so each drawn block is written alone.
PYTHON_EXE ?= python3
DRAWN := dacq_midrail dacq_stack dacq_comparator dacq_shift_dn

layout:
	@mkdir -p build/layout
	for block in $(DRAWN); do $(PYTHON_EXE) layout/dacq_channel.py --block $$block build/layout/$$block.gds || exit 1; done

# RECORDED RUNS
# Outside CI. Their results are written up in doc/crossings.rst, doc/powerup.rst and
# the README.
CROSSINGS := ff_hot_low,ss_cold_high,ss_fast_passives,ff_slow_passives

crossings: rtl
	$(SIGNOFF) sim benches/recorded.toml channel threshold --corner $(CROSSINGS) --samples 0 --out build/crossings -j 4

powerup:
	$(SIGNOFF) sim benches/recorded.toml powerup powerdown --corner typical,slow_hot,slow_cold,fast_cold --samples 0 --out build/powerup -j 4

top12: rtl
	$(SIGNOFF) sim benches/recorded.toml top12 --corner typical --samples 0 --out build/top12 -j 1

clean:
	rm -rf build

# After all, so that all stays the default goal
include rtl/Makefile.inc
