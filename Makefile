# ============================================================================
# Makefile                  build, views and tests of the slice library
# ============================================================================

VENV     := .venv
PYTHON   := $(VENV)/bin/python
RUN      := PYTHONPATH=pcells $(PYTHON)
CELLS    := slice_inv_x1 slice_tgff_x1 slice_fill
PCELLS   := $(wildcard pcells/hvslice/*.py)
TEMPLATE := template/slice.toml
SIGNOFF  := signoff

GDS      := $(CELLS:%=build/gds/%.gds)
LEF      := $(CELLS:%=build/lef/%.lef)
COMMITTED_LEF := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).lef)
DESCRIPTIONS  := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).toml)
SCHEMATICS    := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).spice)

.PHONY: all cells lef views reports extract test pytest signoff pending env clean
.SECONDEXPANSION:

all: cells lef

# ---------------------------------------------------------------- environment
env: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ---------------------------------------------------------------- layout
cells: $(GDS)

build/gds/%.gds: cells/$$*/$$*.py $(PCELLS) $(TEMPLATE) | $(VENV)/ready
	@mkdir -p $(@D)
	$(RUN) cells/$*/$*.py $@

# ---------------------------------------------------------------- views
# Views are built into build/.  `make views` copies them over the committed
# ones, which signoff compares with each new build.
lef: $(LEF) build/lef/hvslice_site.lef

build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.toml scripts/write_lef.py $(TEMPLATE)
	@mkdir -p $(@D)
	$(RUN) scripts/write_lef.py $< cells/$*/$*.toml $@

build/lef/hvslice_site.lef: $(TEMPLATE) scripts/write_site_lef.py $(PCELLS) | $(VENV)/ready
	@mkdir -p $(@D)
	$(RUN) scripts/write_site_lef.py $(TEMPLATE) $@

views: lef
	for cell in $(CELLS); do cp build/lef/$$cell.lef cells/$$cell/$$cell.lef; done
	cp build/lef/hvslice_site.lef template/hvslice_site.lef

# ---------------------------------------------------------------- reports
reports: reports/area.md reports/transistors.md

reports/area.md: $(COMMITTED_LEF) $(DESCRIPTIONS) scripts/report_area.py | $(VENV)/ready
	$(RUN) scripts/report_area.py $@ $(CELLS)

reports/transistors.md: $(SCHEMATICS) $(DESCRIPTIONS) scripts/count_devices.py | $(VENV)/ready
	$(RUN) scripts/count_devices.py $@ $(CELLS)

extract: cells
	$(SIGNOFF) extract signoff/hvslice.toml $(CELLS)

# ---------------------------------------------------------------- tests
test: pytest signoff pending

pytest: $(VENV)/ready
	@start=$$(date +%s); $(PYTHON) -m pytest -q tests; status=$$?; \
	echo "==== pytest: $$(( $$(date +%s) - start )) s"; exit $$status

signoff: all
	@start=$$(date +%s); $(SIGNOFF) run -j $$(nproc) signoff/hvslice.toml; status=$$?; \
	echo "==== signoff run: $$(( $$(date +%s) - start )) s"; exit $$status

pending:
	@echo "==== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
