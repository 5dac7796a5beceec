# Upconverter macro: benches, tables and tests

SIGNOFF ?= signoff
CONFIG := signoff/upconverter.toml
CORNER ?= tt

include rtl/rtl.mk

.PHONY: all test pytest signoff conv bench flow plots tables mismatch mismatch-split crossings compress-cold step-compare gds layout-png clean

all: rtl

# Conversion bench at one corner
conv: rtl model
	$(SIGNOFF) sim $(CONFIG) conv --corner $(CORNER) --samples 0

# Any bench at one corner: make bench BENCH=wake CORNER=ss_cold
bench: rtl model
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

pytest:
	python3 -m pytest -q tests

# The open items are printed after the verdicts, whether or not the runs pass,
# and the target keeps the status of the first run that failed.
signoff: rtl gds model
	status=0; \
	$(SIGNOFF) run signoff/core.toml && $(SIGNOFF) run $(CONFIG) || status=$$?; \
	echo "Open items (signoff/pending):"; \
	cat signoff/pending || { [ $$status -ne 0 ] || status=1; }; \
	exit $$status

test: pytest signoff plots

# Behavioural model, compiled for ngspice
.PHONY: model
model: build/model/upconverter.osdi

build/model/upconverter.osdi: model/upconverter.va
	mkdir -p build/model
	openvaf $< -o $@

# Wake-up timer through the OpenROAD flow scripts, in build/flow
flow:
	bash flow/run.sh

# Datasheet plots from the last signoff run, into build/plots
plots:
	python3 tools/plots.py --run build/signoff/upconverter/spec --out build/plots

# Layout of the drawn core, and its picture for the docs
gds:
	python3 layout/core.py

layout-png: gds
	klayout -zz -r layout/plot.py

# Generated gm/IC and fT tables of the npn13G2 unit
tables:
	python3 tools/hbt_table.py --out doc/tables/npn13g2_unit.csv

# Studies kept out of CI, each recorded in doc/runs.md
mismatch: rtl gds model
	$(SIGNOFF) sim $(CONFIG) conv --corner ff_hot --samples 20

mismatch-split: rtl model
	python3 studies/mismatch_split.py t12
	python3 studies/mismatch_split.py t34
	python3 studies/mismatch_split.py rest

# Each block's shortest bench at the crossings of the supply, temperature and process ranges,
# and every bench at the cold end with high supply
crossings: rtl gds model
	for corner in ff_hot_lowv active_fast_passive_slow active_slow_passive_fast; do \
		$(SIGNOFF) sim studies/crossings.toml conv loop cascode --corner $$corner --samples 0; \
	done
	$(SIGNOFF) sim studies/crossings.toml sweep wake compress model pdn trap ports conv loop cascode \
		--corner cold_highv_slow_n,cold_highv_fast_n,ff_cold_highv --samples 0 --out build/signoff/crossings_cold

compress-cold: rtl model
	$(SIGNOFF) sim $(CONFIG) compress --corner ss_cold --samples 0

step-compare: rtl model
	$(SIGNOFF) sim $(CONFIG) conv --corner tt --samples 0
	STEADY_MAXSTEP=0.2p $(SIGNOFF) sim $(CONFIG) conv --corner tt --samples 0

clean:
	rm -rf build
