# Artivo voltage-to-current converter

SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUTS := $(patsubst layout/%.py,build/gds/%.gds,$(wildcard layout/vic_*.py))

SIGNOFF_RUNS := $(patsubst signoff/%.toml,signoff-%,$(CONFIGS))

.PHONY: $(SIGNOFF_RUNS) test tt signoff blocks crossings records layout picture plots rules clean

# Unit tests of the measurement package
test:
	python3 -m pytest -q tests

# The macro at the typical corner: the input staircase after a PD release
tt: layout
	signoff sim signoff/vic.toml func --corner tt

# Every configuration, whole; fails on SIGNOFF FAIL or ERROR. Each
# configuration is a target of its own, so `make -j` runs the drawn cells'
# configurations beside the macro's, whose longest transients leave cores idle.
signoff: $(SIGNOFF_RUNS)

$(SIGNOFF_RUNS): signoff-%: layout
	@echo "== signoff run signoff/$*.toml"
	signoff run signoff/$*.toml

# Block benches at tt on the drawn cells, outside signoff
blocks: layout
	for bench in bias rconv mirror ccii ota; do \
		signoff sim benches/blocks.toml $$bench --corner tt || exit 1; \
	done

# Every bench of benches/blocks.toml at the crossings of the specification's
# ranges, on the drawn cells and on the schematic, once before the corners are
# called closed; writes build/crossings/table.md
crossings: layout
	python3 benches/crossings.py

# The model's long records (THD against frequency at tt and slow, with
# transistor THD points beside them; THD against amplitude, linearity and
# noise spectrum at tt); writes build/records/. MODEL_RUN=FOLDER takes the
# output folder of an earlier run (build/signoff/vic) in place of new model
# bench runs.
records: layout
	python3 benches/records.py $(MODEL_RUN)

# GDS of every drawn cell, from the kit's PCells
layout: $(LAYOUTS)

# The scripts read their devices' sizes from the cell's netlist.
build/gds/%.gds: layout/%.py cells/%.spice
	mkdir -p $(@D)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -rd output=$@ -r $<

# The core places the four drawn cells as they are built.
build/gds/vic_core.gds: $(filter-out build/gds/vic_core.gds,$(LAYOUTS))

# The committed picture of the core, doc/vic_core.png
picture: build/gds/vic_core.gds
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/picture.py

# Datasheet figures in doc/ from the last signoff run (build/signoff/vic)
plots:
	python3 -m artivo.plots

# The project's own LU.b and wide-metal spacing checks on every drawn GDS
rules:
	@shopt -s nullglob; files=(build/gds/*.gds); \
	if [ $${#files[@]} -eq 0 ]; then echo "error: no GDS in build/gds" >&2; exit 1; fi; \
	python3 -m artivo.rules "$${files[@]}"

clean:
	rm -rf build
