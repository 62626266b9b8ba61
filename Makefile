# ============================================================================
# Makefile                  build, views and tests of the slice library
# ============================================================================

VENV     := .venv
PYTHON   := $(VENV)/bin/python
RUN      := PYTHONPATH=pcells $(PYTHON)
CELLS    := slice_inv_x1 slice_buf_x2 slice_nand2 slice_tgff_x1 slice_frff_x1 slice_dfrff_x1 slice_ggff_x1 slice_tie \
            slice_fill slice_tap
LOGIC    := slice_inv_x1 slice_buf_x2 slice_nand2 slice_tgff_x1 slice_frff_x1 slice_dfrff_x1 slice_ggff_x1 \
            slice_tie
MODELLED := $(LOGIC) slice_fill slice_tap
BANK     := regbank8_dfrff
CHAR     := $(wildcard char/*.py)
LIBS     := hvslice_typ_3p30V_25C hvslice_slow_3p00V_125C
PCELLS   := $(wildcard pcells/hvslice/*.py)
TEMPLATE := template/slice.toml
SIGNOFF  := signoff

GDS      := $(CELLS:%=build/gds/%.gds)
LEF      := $(CELLS:%=build/lef/%.lef)
COMMITTED_LEF := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).lef)
DESCRIPTIONS  := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).toml)
SCHEMATICS    := $(foreach cell,$(CELLS),cells/$(cell)/$(cell).spice)
EXTRACTED     := $(LOGIC:%=build/extracted/%.spice)
FIGURES       := $(foreach cell,$(LOGIC),build/char/$(cell).tt.json build/char/$(cell).ss.json)
LIBERTY       := $(LIBS:%=build/lib/%.lib)
VERILOG       := $(MODELLED:%=build/verilog/%.v) build/verilog/$(BANK).v
DATASHEETS    := $(MODELLED:%=build/datasheet/%.md) build/datasheet/$(BANK).md
BANK_FIGURES  := build/char/$(BANK).tt.json build/char/$(BANK).ss.json

.PHONY: all cells lef extract char char-slices bank-sta bank-energy spacing libdiff compare qload search-times upset sweep hardening verilog datasheets block views reports test pytest \
        pcell-sweep signoff pending env clean
.SECONDEXPANSION:

all: cells lef char compare verilog datasheets block

# ---------------------------------------------------------------- environment
env: $(VENV)/ready

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ---------------------------------------------------------------- layout
cells: $(GDS) build/gds/$(BANK).gds

build/gds/%.gds: cells/$$*/$$*.py $(PCELLS) $(TEMPLATE) | $(VENV)/ready
	@mkdir -p $(@D)
	$(RUN) cells/$*/$*.py $@

# the bank is tiled from the slices' GDS and committed LEF
build/gds/$(BANK).gds: bank/tile_bank.py $(GDS) $(COMMITTED_LEF) $(PCELLS) $(TEMPLATE)
	$(RUN) bank/tile_bank.py $@

# ---------------------------------------------------------------- abstracts
lef: $(LEF) build/lef/hvslice_site.lef build/lef/$(BANK).lef

build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.toml scripts/write_lef.py $(TEMPLATE)
	@mkdir -p $(@D)
	$(RUN) scripts/write_lef.py $< cells/$*/$*.toml $@

build/lef/$(BANK).lef: build/gds/$(BANK).gds bank/$(BANK).toml scripts/write_lef.py $(TEMPLATE)
	@mkdir -p $(@D)
	$(RUN) scripts/write_lef.py $< bank/$(BANK).toml $@

build/lef/hvslice_site.lef: $(TEMPLATE) scripts/write_site_lef.py $(PCELLS) | $(VENV)/ready
	@mkdir -p $(@D)
	$(RUN) scripts/write_site_lef.py $(TEMPLATE) $@

# ---------------------------------------------------------------- models
# The characteriser simulates the netlists that signoff extract writes, the
# same ones that signoff simulates again in its arcs check.
extract: $(EXTRACTED) build/extracted/$(BANK).spice

$(EXTRACTED) &: $(LOGIC:%=build/gds/%.gds) $(foreach cell,$(LOGIC),cells/$(cell)/$(cell).spice) \
                 signoff/hvslice.toml
	$(SIGNOFF) extract signoff/hvslice.toml $(LOGIC)

build/extracted/$(BANK).spice: build/gds/$(BANK).gds bank/$(BANK).spice $(SCHEMATICS) signoff/hvslice.toml
	$(SIGNOFF) extract signoff/hvslice.toml $(BANK)

# The slices are characterised first: the bank's searches start from the
# DFRFF's answers moved by the buffer's delay.
char-slices: $(FIGURES)
	$(PYTHON) -m char.times $(LOGIC)

char: $(LIBERTY)
	$(PYTHON) -m char.times $(LOGIC) $(BANK)
	$(PYTHON) -m char.bank_model report $(BANK) build/bank_model/bank_model.md "make char"

build/char/%.tt.json build/char/%.ss.json: build/extracted/%.spice $(CHAR) signoff/hvslice.limits.toml
	@mkdir -p $(@D)
	$(PYTHON) -m char $*

# The bank's delay tables and the centres of its setup and hold searches come
# from OpenSTA's timing models of its structural netlist on the slices' figures.
BANK_MODEL := build/char/$(BANK).model.tt.json build/char/$(BANK).model.ss.json

bank/$(BANK)_struct.v: bank/tile_bank.py bank/$(BANK).toml $(COMMITTED_LEF) $(PCELLS) $(TEMPLATE) \
                       | $(VENV)/ready
	$(RUN) bank/tile_bank.py --netlist $@

$(BANK_MODEL) &: bank/$(BANK)_struct.v bank/model_bank.tcl $(CHAR) bank/$(BANK).toml \
                 build/char/slice_dfrff_x1.tt.json build/char/slice_dfrff_x1.ss.json \
                 build/char/slice_buf_x2.tt.json build/char/slice_buf_x2.ss.json
	$(PYTHON) -m char.bank_model $(BANK)

$(BANK_FIGURES) &: build/extracted/$(BANK).spice $(CHAR) signoff/hvslice.limits.toml \
                   build/char/slice_dfrff_x1.tt.json build/char/slice_dfrff_x1.ss.json \
                   build/char/slice_buf_x2.tt.json build/char/slice_buf_x2.ss.json \
                   $(BANK_MODEL) bank/$(BANK).toml cells/slice_buf_x2/slice_buf_x2.toml
	$(PYTHON) -m char $(BANK)

$(LIBERTY) &: $(FIGURES) $(BANK_FIGURES) $(CHAR) $(COMMITTED_LEF) $(DESCRIPTIONS) \
              bank/$(BANK).lef bank/$(BANK).toml
	$(PYTHON) -m char.liberty "make char" $(MODELLED) $(BANK)

# The Liberty files of commit BASE against the ones just built, table by table;
# exit status 1 when a value moves past its bound
BASE ?= fa8a0cf

libdiff: $(LIBERTY)
	@mkdir -p build/libdiff/$(BASE)
	@status=0; for lib in $(LIBS); do \
	    git show $(BASE):lib/$$lib.lib > build/libdiff/$(BASE)/$$lib.lib || exit 2; \
	    $(PYTHON) -m char.libdiff build/libdiff/$(BASE)/$$lib.lib build/lib/$$lib.lib || status=$$?; \
	    echo; \
	done; exit $$status

# D-Q delay and power of the flip-flops at tt, beside the TGFF and the paper
COMPARED := slice_tgff_x1 slice_frff_x1 slice_dfrff_x1 slice_ggff_x1

compare: build/compare/compare.md

build/compare/compare.md: $(COMPARED:%=build/extracted/%.spice) \
                          $(foreach cell,$(COMPARED),cells/$(cell)/$(cell).toml) $(CHAR)
	@mkdir -p $(@D)
	$(PYTHON) -m char.compare $@ "make compare" $(COMPARED)

# The load study of the DFRFF's Q: clock widths, setup and the write window
# against the load on Q, none of which may move now that qd has its own
# inverter pair.  It took 13 CPU-minutes in repair R5, so it is run by hand
# when the cell changes, not by all.  It runs up to the 0.08 pF of Q's
# max_capacitance, which a trial can settle since it watches Q for the
# whole settling time after its last edge.
QLOADS := 0.0005 0.005 0.01 0.02 0.04 0.08

qload: build/extracted/slice_dfrff_x1.spice $(CHAR) cells/slice_dfrff_x1/slice_dfrff_x1_window.sp
	$(PYTHON) -m char.qload slice_dfrff_x1 $(QLOADS) > build/dfrff_qload.md
	mv build/dfrff_qload.md reports/dfrff_qload.md

verilog: $(VERILOG)

build/verilog/%.v: cells/$$*/$$*.toml build/lib/hvslice_typ_3p30V_25C.lib scripts/write_verilog.py
	@mkdir -p $(@D)
	$(PYTHON) scripts/write_verilog.py $< build/lib/hvslice_typ_3p30V_25C.lib $@

build/verilog/$(BANK).v: bank/$(BANK).toml build/lib/hvslice_typ_3p30V_25C.lib scripts/write_verilog.py
	@mkdir -p $(@D)
	$(PYTHON) scripts/write_verilog.py $< build/lib/hvslice_typ_3p30V_25C.lib $@

datasheets: $(DATASHEETS)

# Figures that a datasheet quotes from a bench come from signoff sim, so the
# sheet prints what signoff run judges.
SHEET_BENCHES := dfrff_window
SHEET_DECKS   := cells/slice_dfrff_x1/slice_dfrff_x1_window.sp

build/spec/values.csv: $(SHEET_DECKS) build/gds/slice_dfrff_x1.gds signoff/hvslice.toml
	@mkdir -p $(@D)
	for bench in $(SHEET_BENCHES); do $(SIGNOFF) sim signoff/hvslice.toml $$bench || exit 1; done
	awk 'FNR > 1 || NR == 1' $(SHEET_BENCHES:%=build/signoff/hvslice.sim.%/spec/values.csv) > $@

build/datasheet/%.md: cells/$$*/$$*.toml $(LIBERTY) build/gds/%.gds build/spec/values.csv \
                      scripts/write_datasheet.py $(TEMPLATE)
	@mkdir -p $(@D)
	$(RUN) scripts/write_datasheet.py --values build/spec/values.csv $< $(LIBERTY) \
	    build/gds/$*.gds $@ build/datasheet/$*.png

build/datasheet/$(BANK).md: bank/$(BANK).toml $(LIBERTY) build/gds/$(BANK).gds bank/$(BANK).lef \
                            cells/slice_dfrff_x1/slice_dfrff_x1.lef scripts/write_datasheet.py
	@mkdir -p $(@D)
	$(RUN) scripts/write_datasheet.py --lef bank/$(BANK).lef \
	    --lef cells/slice_dfrff_x1/slice_dfrff_x1.lef $< $(LIBERTY) build/gds/$(BANK).gds $@ \
	    build/datasheet/$(BANK).png

# ---------------------------------------------------------------- bank timing
# OpenSTA reads the bank's committed Liberty at each corner and reports a
# clock-to-Q path and a hold path with the clock propagated through the buffer.
bank-sta: build/bank/sta_tt.rpt build/bank/sta_ss.rpt

build/bank/sta_%.rpt: bank/sta_bank.tcl bank/sta_top.v $(LIBS:%=lib/%.lib)
	@mkdir -p $(@D)
	BANK_CORNER=$* sta -no_init -no_splash -exit bank/sta_bank.tcl

# One bank bit's D moved alone with CLK low against the Liberty's per-bit D
# energy, which signoff's arcs check cannot reach in the bank (signoff/pending).
bank-energy: build/extracted/$(BANK).spice lib/hvslice_typ_3p30V_25C.lib lib/hvslice_slow_3p00V_125C.lib
	$(PYTHON) -m char.bit_energy $(BANK) 1

# ---------------------------------------------------------------- block
# hk_regs is placed and routed from the committed views, as a user of the
# library would, in its own run folder build/block with its own log.
BLOCK_OUT := build/block/hk_regs.odb build/block/hk_regs.def build/block/hk_regs.v \
             build/block/figures.txt build/block/clock_tt.rpt build/block/clock_ss.rpt

block: build/block/hk_regs.gds build/block/block.md

build/block/hk_regs.synth.v: block/hk_regs.v block/synth.ys block/cells_map.v \
                             lib/hvslice_typ_3p30V_25C.lib
	@mkdir -p $(@D)
	yosys -q -l build/block/synth.log block/synth.ys

build/block/template.tcl: $(TEMPLATE) block/template_tcl.py | $(VENV)/ready
	@mkdir -p $(@D)
	$(RUN) block/template_tcl.py $(TEMPLATE) $@

$(BLOCK_OUT) &: block/flow.tcl block/hk_regs.sdc build/block/hk_regs.synth.v \
                build/block/template.tcl $(COMMITTED_LEF) template/hvslice_site.lef \
                $(LIBS:%=lib/%.lib)
	@start=$$(date +%s); \
	openroad -no_init -no_splash -exit -log build/block/flow.log block/flow.tcl \
	    > /dev/null; status=$$?; \
	echo "==== block flow: $$(( $$(date +%s) - start )) s (budget 5 min on 8 cores)"; \
	exit $$status

build/block/block.md: build/block/figures.txt build/block/clock_tt.rpt build/block/clock_ss.rpt \
                      scripts/report_block.py $(COMMITTED_LEF) | $(VENV)/ready
	$(RUN) scripts/report_block.py $< $@ "make block"

build/block/hk_regs.gds: build/block/hk_regs.def block/def2gds.py $(GDS)
	$(RUN) block/def2gds.py build/block/hk_regs.def $@ \
	    --lef $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef \
	    --lef template/hvslice_site.lef $(COMMITTED_LEF:%=--lef %) $(GDS:%=--gds %) \
	    --map $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map

# ---------------------------------------------------------------- upset study
# The strike benches run under signoff run.  One search on each of two cells
# is timed here from the history's state and from power-up, and the traced
# runs and reports/upset.md are made from the last signoff run, so make upset
# comes after make test.
search-times: build/seu/times.txt

build/seu/times.txt: build/extracted/slice_tgff_x1.spice build/extracted/slice_dfrff_x1.spice \
                     seu/qcrit.py $(CHAR)
	@mkdir -p $(@D)
	rm -f $@
	$(PYTHON) -m seu.qcrit time slice_tgff_x1 cn $@
	$(PYTHON) -m seu.qcrit time slice_dfrff_x1 cn $@

# Drain spacing of every pair of storage and clock nodes of the flip-flops,
# n+ and p+ apart, from the built GDS
spacing: $(foreach cell,$(COMPARED),build/gds/$(cell).gds)
	$(RUN) -m seu.spacing $(COMPARED)

upset: build/seu/times.txt
	$(PYTHON) -m seu.trace build/signoff/hvslice/spec/upset_map/tt build/seu/traces.csv
	$(PYTHON) -m seu.report_upset build/signoff/hvslice/spec build/seu/traces.csv $< \
	    reports/upset.md "make test, make search-times and make upset"

# The sizing sweep scores every point of the grid of the three flip-flops on
# their schematics at tt.  It takes about an hour on 8 cores, so it is run by
# hand when the grid or a schematic changes, and its report after make test.
# Each point keeps its score beside its netlist in build/sweep, and a run
# again after a failure scores only the new ones: remove build/sweep when
# the scoring code changes.
sweep: | $(VENV)/ready
	$(RUN) -m seu.sweep_sizes run build/sweep/points.csv
	mv build/sweep/points.csv reports/sweep_points.csv

hardening:
	$(RUN) -m seu.sweep_sizes report build/signoff/hvslice/spec reports/hardening.md \
	    "make sweep and make test"

# ---------------------------------------------------------------- PCell sweep
# One cell for each set of sweep/sweep.toml in one GDS, and a netlist for
# each written from its parameters; signoff/pcells.toml judges them.
SWEEP_NETLISTS := build/sweep_pcells/.written

pcell-sweep: build/gds/pcell_sweep.gds $(SWEEP_NETLISTS)

build/gds/pcell_sweep.gds: sweep/sweep.toml sweep/batch.py $(PCELLS) $(TEMPLATE) | $(VENV)/ready
	@mkdir -p $(@D)
	$(RUN) sweep/batch.py --gds $@

$(SWEEP_NETLISTS): sweep/sweep.toml sweep/batch.py $(PCELLS) $(TEMPLATE) | $(VENV)/ready
	$(RUN) sweep/batch.py --netlists $(@D)
	touch $@

# ---------------------------------------------------------------- views
# Views are built into build/.  `make views` copies them over the committed
# ones, which signoff compares with each new build.
views: lef char compare verilog datasheets block
	for cell in $(CELLS); do cp build/lef/$$cell.lef cells/$$cell/; done
	cp build/lef/$(BANK).lef build/verilog/$(BANK).v build/datasheet/$(BANK).md \
	   build/datasheet/$(BANK).png bank/
	for cell in $(MODELLED); do \
	    cp build/verilog/$$cell.v build/datasheet/$$cell.md build/datasheet/$$cell.png \
	       cells/$$cell/; \
	done
	cp build/lef/hvslice_site.lef template/hvslice_site.lef
	cp $(LIBERTY) lib/
	cp build/block/block.md reports/block.md
	cp build/compare/compare.md reports/compare.md
	cp build/bank_model/bank_model.md reports/bank_model.md

# ---------------------------------------------------------------- reports
reports: reports/area.md reports/transistors.md

reports/area.md: $(COMMITTED_LEF) $(DESCRIPTIONS) scripts/report_area.py | $(VENV)/ready
	$(RUN) scripts/report_area.py $@ $(CELLS)

reports/transistors.md: $(SCHEMATICS) $(DESCRIPTIONS) scripts/count_devices.py | $(VENV)/ready
	$(RUN) scripts/count_devices.py $@ $(CELLS)


# ---------------------------------------------------------------- tests
test: pytest signoff pending

pytest: $(VENV)/ready extract build/block/figures.txt
	@start=$$(date +%s); $(PYTHON) -m pytest -q tests; status=$$?; \
	echo "==== pytest: $$(( $$(date +%s) - start )) s"; exit $$status

signoff: all pcell-sweep
	@start=$$(date +%s); $(SIGNOFF) run -j $$(nproc) signoff/hvslice.toml; status=$$?; \
	echo "==== signoff run: $$(( $$(date +%s) - start )) s"; \
	start=$$(date +%s); $(SIGNOFF) run -j $$(nproc) signoff/pcells.toml; pcells=$$?; \
	echo "==== signoff run pcells: $$(( $$(date +%s) - start )) s"; \
	[ $$status -eq 0 ] && [ $$pcells -eq 0 ]

pending:
	@echo "==== signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
