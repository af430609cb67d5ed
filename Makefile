SIGNOFF ?= signoff
PYTHON ?= python3
CORNER ?= typical
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test pytest signoff channel layout lvs-klayout crossings top12 powerup clean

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

# The kit's own KLayout LVS deck on the drawn channel, once and outside CI. The sign-off's LVS
# (Magic and netgen) is the one that gates. The deck reads MOS, resistors and capacitors as M, R and C
# elements, so the netlist is written from the schematics in that form.
KIT_LVS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py

lvs-klayout: layout
	@mkdir -p build/lvs_klayout
	$(PYTHON_EXE) layout/lvs_netlist.py dacq_channel build/lvs_klayout/dacq_channel.cdl
	$(PYTHON_EXE) $(KIT_LVS) --layout=build/layout/dacq_channel.gds --netlist=build/lvs_klayout/dacq_channel.cdl \
	  --topcell=dacq_channel --run_dir=build/lvs_klayout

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
