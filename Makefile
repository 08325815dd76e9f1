PYTHON  ?= $(or $(PYTHON_EXE),python3)
JOBS    ?= $(shell nproc)
CELLS   := amvel_lsconv_1
RULES   := tech/sg13g2.rules
CELLGEN := build/cmake/cellgen

GDS    := $(CELLS:%=build/gds/%.gds)
LEF    := $(CELLS:%=build/lef/%.lef) build/lef/amvel_sites.lef
SHAPES := $(CELLS:%=build/shapes/%.shapes)

.PHONY: all tools cells extract views test check pending clean
.SECONDARY:
.SECONDEXPANSION:

all: cells

tools: $(CELLGEN)

$(CELLGEN): CMakeLists.txt $(wildcard tools/cellgen/src/*) $(wildcard tests/cellgen/*)
	cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build build/cmake -j $(JOBS)

build/shapes/%.shapes build/lef/%.lef: cells/$$*/$$*.spice cells/$$*/$$*.place $(RULES) $(CELLGEN)
	@mkdir -p build/shapes build/lef
	$(CELLGEN) --rules $(RULES) --schematic cells/$*/$*.spice --recipe cells/$*/$*.place \
	  --shapes build/shapes/$*.shapes --lef build/lef/$*.lef

build/lef/amvel_sites.lef: $(RULES) $(CELLGEN)
	@mkdir -p build/lef
	$(CELLGEN) --rules $(RULES) --site-lef $@

build/gds/%.gds: build/shapes/%.shapes scripts/emit_gds.py
	@mkdir -p build/gds
	$(PYTHON) scripts/emit_gds.py $< $@

cells: $(GDS) $(LEF)

# layout and extraction only, as a planted fault's build
extract: cells
	signoff extract signoff/amvel.toml

# copy the generated abstracts over the committed ones after a layout change
views: cells
	cp $(LEF) lef/

test: $(CELLGEN)
	cd build/cmake && ctest --output-on-failure
	python3 -m pytest -q tests

pending:
	@echo "open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending

check: test cells pending
	signoff run signoff/amvel.toml

clean:
	rm -rf build
