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

# Every configuration is run whole, then the open items are printed. The channel
# configuration checks the drawn channel, so the layout is written first.
signoff: rtl layout
	@for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done
	@echo "== signoff/pending"; cat signoff/pending

channel: rtl
	$(SIGNOFF) sim signoff/dacq.toml channel --corner $(CORNER)

# LAYOUT
# The channel is drawn flat from its schematics, and the bias block that feeds it in the
# channel bench beside it, for signoff/channel.toml. PYTHON_EXE must have the klayout module.
PYTHON_EXE ?= python3

layout:
	@mkdir -p build/layout
	$(PYTHON_EXE) layout/dacq_channel.py build/layout/dacq_channel.gds
	$(PYTHON_EXE) layout/dacq_channel.py --block dacq_bias build/layout/dacq_bias.gds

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
