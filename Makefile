PYTHON ?= python3
TIMED = /usr/bin/time -f "time $(1): %e s"
CELLS := brenka_inv_1 brenka_inv_2 brenka_buf_1 brenka_buf_2 brenka_nand2_1 brenka_nand2_2 \
	brenka_nor2_1 brenka_nor2_2 brenka_a21oi_1 brenka_a21oi_2 brenka_tiehi brenka_tielo
SEQ_CELLS := brenka_dfsp_1
FILL := brenka_fill_1 brenka_fill_2 brenka_fill_4
KIT_CELLS := sg13g2_inv_1 sg13g2_inv_2 sg13g2_buf_1 sg13g2_buf_2 sg13g2_nand2_1 sg13g2_nand2_2 \
	sg13g2_nor2_1 sg13g2_nor2_2 sg13g2_a21oi_1 sg13g2_a21oi_2 sg13g2_dfrbp_1 sg13g2_dfrbpq_1
GDS := $(CELLS:%=build/gds/%.gds) $(FILL:%=build/gds/%.gds)
BUILD_LEF := $(CELLS:%=build/lef/%.lef) $(FILL:%=build/lef/%.lef) build/lef/brenka_site.lef
SEQ_GDS := $(SEQ_CELLS:%=build/gds/%.gds)
SEQ_LEF := $(SEQ_CELLS:%=build/lef/%.lef)
LIBS := build/lib/brenka_tt_1p20V_25C.lib build/lib/brenka_ss_1p08V_125C.lib
CHAR_SOURCES := brenka/char/*.py brenka/char/templates/* brenka/catalog.py signoff/brenka.toml

.PHONY: all requirements cells lef extract char liberty verilog block block-sta compare seu-compare study-dfsp study-dfdnu char-dfdnu unit \
	test signoff checks clean

all: requirements cells lef verilog block block-sta

# PYTHON PACKAGES
requirements: build/.requirements

build/.requirements: requirements.txt
	@mkdir -p build
	$(PYTHON) -c "import pytest, numpy, scipy, networkx, liberty, jinja2, klayout" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet -r requirements.txt
	@touch $@

# LAYOUT AND LEF
# Each cell builds in its own process, so the cells run side by side on every core.
CELL_JOBS ?= $(shell nproc)

cells: | requirements
	$(MAKE) --no-print-directory -j$(CELL_JOBS) $(GDS) $(SEQ_GDS)

build/gds/%.gds: brenka/*.py brenka/pcells/*.py brenka/recipes/*.py | requirements
	$(call TIMED,cell $*) $(PYTHON) -m brenka.build --out build/gds $*

lef: $(BUILD_LEF) $(SEQ_LEF)

build/lef/%.lef: build/gds/%.gds brenka/views/lef.py brenka/catalog.py
	$(PYTHON) -m brenka.views.lef --gds build/gds --out build/lef $*

build/lef/brenka_site.lef: brenka/views/lef.py brenka/tech.py
	$(PYTHON) -m brenka.views.lef --gds build/gds --out build/lef --site-only

# EXTRACTION AND CHARACTERISATION
extract: build/extracted/.done

build/extracted/.done: $(GDS) $(SEQ_GDS) $(BUILD_LEF) $(SEQ_LEF) schematics/*.cdl
	$(call TIMED,extract) signoff extract signoff/brenka.toml
	@touch $@

char: build/char/.done

build/char/.done: build/extracted/.done $(CHAR_SOURCES)
	$(call TIMED,characterisation) $(PYTHON) -m brenka.char.run --out build/char $(CELLS) $(SEQ_CELLS)
	@touch $@

liberty: $(LIBS)

$(LIBS) &: build/char/.done brenka/views/liberty.py
	$(PYTHON) -m brenka.views.liberty --char build/char --out build/lib

verilog: $(CELLS:%=build/verilog/%.v) $(SEQ_CELLS:%=build/verilog/%.v) $(FILL:%=build/verilog/%.v)

build/verilog/%.v: build/lib/brenka_tt_1p20V_25C.lib brenka/catalog.py brenka/views/verilog.py
	$(PYTHON) -m brenka.views.verilog --lib build/lib/brenka_tt_1p20V_25C.lib --out build/verilog $*

# ROUTED BLOCK
BLOCK_RESULTS := build/block/results/ihp-sg13g2/brenka_block/base

block: $(BLOCK_RESULTS)/6_final.gds

BLOCK_SOURCES := $(filter-out block/sta.tcl,$(wildcard block/*))

$(BLOCK_RESULTS)/6_final.gds: $(GDS) $(SEQ_GDS) $(BUILD_LEF) $(SEQ_LEF) $(LIBS) $(BLOCK_SOURCES)
	rm -rf build/platform build/block
	cp -r $(FLOW_HOME)/platforms/ihp-sg13g2 build/platform
	cp block/platform.mk build/platform/config.mk
	mkdir -p build/block
	$(call TIMED,block) $(MAKE) -C build/block -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
		BRENKA=$(CURDIR) WORK_HOME=$(CURDIR)/build/block NUM_CORES=$$(nproc) > build/block.log 2>&1 || \
		{ tail -40 build/block.log; exit 1; }
	@grep "^time block" build/block.log
	test -s $@

# BLOCK TIMING
BLOCK_STA := build/block/sta

block-sta: $(BLOCK_STA)/tt.rpt $(BLOCK_STA)/ss.rpt

$(BLOCK_STA)/%.rpt: $(BLOCK_RESULTS)/6_final.gds block/sta.tcl $(LIBS)
	mkdir -p $(BLOCK_STA)
	STA_CORNER=$* STA_REPORT=$@ sta -no_init -exit block/sta.tcl > $(BLOCK_STA)/$*.log 2>&1 || \
		{ tail -20 $(BLOCK_STA)/$*.log; exit 1; }

# KIT COMPARISON
compare: build/extracted/.done
	signoff extract signoff/brenka.toml $(KIT_CELLS)
	$(PYTHON) -m brenka.char.run --out build/char_compare $(filter-out brenka_tie%,$(CELLS)) $(SEQ_CELLS) $(KIT_CELLS)
	$(PYTHON) -m brenka.char.compare --char build/char_compare

# UPSET COMPARISON
SEU_CELLS := brenka_dfsp_1 sg13g2_dfrbp_1

seu-compare: build/extracted/.done
	signoff extract signoff/brenka.toml sg13g2_dfrbp_1
	rm -rf build/seu_compare && mkdir -p build/seu_compare
	for cell in $(SEU_CELLS); do \
		$(call TIMED,upsets $$cell) $(PYTHON) -m brenka.study.upset --cell $$cell --vdd 1.2 \
			--netlist build/extracted/$$cell.spice --out build/seu_compare/$$cell \
			--table build/seu_compare/$$cell.csv -j $(CELL_JOBS) > build/seu_compare/$$cell.txt || exit 1; \
		grep -v "^# Q" build/seu_compare/$$cell.txt; \
	done
	$(PYTHON) -m brenka.study.upset --report $(SEU_CELLS:%=build/seu_compare/%.csv)

# CIRCUIT STUDY
study-dfsp: requirements
	$(call TIMED,dfsp study) $(PYTHON) -m benches.dfsp_study.study --out build/dfsp_study/schematic

study-dfdnu: requirements
	$(call TIMED,dfdnu study) $(PYTHON) -m benches.dfdnu_study.study --out build/dfdnu_study -j $(CELL_JOBS)

# The hardened flip-flop's characterisation on its schematic, to time it before its layout exists
char-dfdnu: requirements
	mkdir -p build/dfdnu_char
	$(PYTHON) -c "from brenka.study.flops import spice_netlist; \
		spice_netlist('schematics/brenka_dfdnu_1.cdl', 'brenka_dfdnu_1', 'build/dfdnu_char', 'brenka_dfdnu_1.spice')"
	$(call TIMED,dfdnu characterisation) $(PYTHON) -m brenka.char.run --extracted build/dfdnu_char \
		--out build/dfdnu_char/char brenka_dfdnu_1

# CHECKS
unit: requirements
	$(call TIMED,pytest) $(PYTHON) -m pytest -q tests

signoff: all
	$(call TIMED,signoff brenka) signoff run signoff/brenka.toml
	$(call TIMED,signoff pcells) signoff run signoff/pcells.toml
	$(call TIMED,signoff clocking) signoff run signoff/clocking.toml

# Spec rows that signoff cannot judge yet (signoff/pending): pin access and the block's pin access and timing
checks: all
	$(PYTHON) -m brenka.access --lef-dir build/lef --limits signoff/brenka.limits.toml
	$(PYTHON) -m brenka.route_log --limits signoff/brenka.limits.toml
	$(PYTHON) -m brenka.block_sta --limits signoff/brenka.limits.toml

test: unit signoff checks

clean:
	rm -rf build
