PYTHON ?= python3
TIMED = /usr/bin/time -f "time $(1): %e s"
CELLS := brenka_inv_1 brenka_nand2_1
GDS := $(CELLS:%=build/gds/%.gds)
BUILD_LEF := $(CELLS:%=build/lef/%.lef) build/lef/brenka_site.lef

.PHONY: all requirements cells lef verilog extract unit test signoff clean

all: requirements cells lef verilog extract

# PYTHON PACKAGES
requirements: build/.requirements

build/.requirements: requirements.txt
	@mkdir -p build
	$(PYTHON) -c "import pytest, numpy, scipy, networkx, liberty, jinja2, klayout" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet -r requirements.txt
	@touch $@

# VIEWS
cells: $(GDS)

build/gds/%.gds: brenka/*.py brenka/pcells/*.py brenka/recipes/*.py | requirements
	$(call TIMED,cell $*) $(PYTHON) -m brenka.build --out build/gds $*

lef: $(BUILD_LEF)

build/lef/%.lef: build/gds/%.gds brenka/views/lef.py brenka/catalog.py
	$(PYTHON) -m brenka.views.lef --gds build/gds --out build/lef $*

build/lef/brenka_site.lef: brenka/views/lef.py brenka/tech.py
	$(PYTHON) -m brenka.views.lef --gds build/gds --out build/lef --site-only

verilog: $(CELLS:%=build/verilog/%.v)

build/verilog/%.v: brenka/catalog.py brenka/views/verilog.py
	$(PYTHON) -m brenka.views.verilog --out build/verilog $*

extract: $(GDS) $(BUILD_LEF)
	$(call TIMED,extract) signoff extract signoff/brenka.toml

# CHECKS
unit: requirements
	$(call TIMED,pytest) $(PYTHON) -m pytest -q tests

signoff: all
	$(call TIMED,signoff brenka) signoff run signoff/brenka.toml
	$(call TIMED,signoff pcells) signoff run signoff/pcells.toml

test: unit signoff

clean:
	rm -rf build
