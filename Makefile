PYTHON  ?= $(or $(PYTHON_EXE),python3)
# liberty-parser is installed for python3, not for the kit tools' interpreter
PYTHON_VIEWS ?= python3
JOBS    ?= $(shell nproc)
TEST_JOBS ?= $(JOBS)
CELLS   := amvel_lsconv_1 amvel_lsgate_1 amvel_lsmux2_1
RULES   := tech/sg13g2.rules
CELLGEN := build/cmake/cellgen
CELLCHAR := build/cmake/cellchar
LIMITS  := signoff/amvel.limits.toml
CORNERS := typ slow fast skew_sf skew_fs
CHAR    := cells/amvel_sg13g2.char.toml

GDS    := $(CELLS:%=build/gds/%.gds)
LEF    := $(CELLS:%=build/lef/%.lef) build/lef/amvel_sites.lef
SHAPES := $(CELLS:%=build/shapes/%.shapes)
NETS   := $(CELLS:%=build/extracted/%.spice)
LIBS   := $(CORNERS:%=build/lib/amvel_sg13g2_%.lib)
MODELS := $(CELLS:%=build/verilog/%.v)

# the Verilog specify delays are the typ table entries at this input slew (ns) and load (pF)
SPECIFY_SLEW := 0.0966
SPECIFY_LOAD := 0.01

.PHONY: all tools cells extract lib verilog views test block check pending study clean
.SECONDARY:
.SECONDEXPANSION:

all: cells extract lib verilog

tools: $(CELLGEN) $(CELLCHAR)

$(CELLGEN) $(CELLCHAR) &: CMakeLists.txt $(wildcard tools/*/src/*) $(wildcard tests/cellgen/*) $(wildcard tests/cellchar/*)
	cmake -S . -B build/cmake -DCMAKE_BUILD_TYPE=Release > /dev/null
	cmake --build build/cmake -j $(JOBS)
	@touch $(CELLGEN) $(CELLCHAR)

COMMON := $(wildcard cells/common/*.spice)

build/shapes/%.shapes build/lef/%.lef: cells/$$*/$$*.spice $(COMMON) cells/$$*/$$*.place $(RULES) $(CELLGEN)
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

build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.spice $(COMMON)
	signoff extract signoff/amvel.toml $*

# layout and extraction only, as a planted fault's build
extract: $(NETS)

# every corner comes out of one run, so that the worker count is shared
$(LIBS) &: $(NETS) $(CELLCHAR) $(CHAR) $(LIMITS) $(foreach c,$(CELLS),cells/$c/$c.char.toml) $(CELLS:%=lef/%.lef)
	$(CELLCHAR) --limits $(LIMITS) --library $(CHAR) $(foreach c,$(CELLS),--cell cells/$c/$c.char.toml) \
	  --extracted build/extracted --lef lef --work build/char --out build/lib -j $(JOBS)

lib: $(LIBS)

# from the committed typ library, so that a model changes only when its Liberty does
build/verilog/%.v: lib/amvel_sg13g2_typ.lib cells/$$*/$$*.v scripts/verilog_views.py
	@mkdir -p build/verilog
	$(PYTHON_VIEWS) scripts/verilog_views.py --liberty lib/amvel_sg13g2_typ.lib --cell $* --model cells/$*/$*.v \
	  --slew $(SPECIFY_SLEW) --load $(SPECIFY_LOAD) --out $@

verilog: $(MODELS)

# copy the generated views over the committed ones after a change. The LEF goes first, because
# cellchar reads each cell's area from the committed LEF, and the Liberty before the Verilog,
# whose delays are read from it.
views: cells
	cp $(LEF) lef/
	$(MAKE) lib
	cp $(LIBS) lib/
	$(MAKE) verilog
	mkdir -p verilog
	cp $(MODELS) verilog/

# a test file's cases stay on one worker, so that its module fixtures run once
test: tools extract
	cd build/cmake && ctest --output-on-failure -j $(TEST_JOBS)
	python3 tools/soacheck/soacheck.py $(foreach c,$(CELLS),cells/$c/$c.spice)
	python3 -m pytest -q -n $(TEST_JOBS) --dist loadfile tests --ignore=tests/routed

# the routed test block, from the committed LEF and Liberty and the GDS just built;
# block/Makefile runs tools/domains and tests/routed on its netlist
block: cells
	$(MAKE) -C block

pending:
	@echo "open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending

# The block runs mostly on one thread and the unit tests on two, so both run beside
# characterisation, which takes every core. signoff runs alone after them.
check: tools extract
	$(MAKE) --no-print-directory -j 3 test block lib TEST_JOBS=2
	$(MAKE) --no-print-directory verilog pending
	signoff run signoff/amvel.toml

# the Monte Carlo yield study and the comparisons with the kit and the reference paper;
# every sample is a job of its own, so make shares the cores. The tables are copied over the
# committed ones in doc/study, as make views copies the views.
study: extract
	$(MAKE) --no-print-directory -f study/study.mk -j $(JOBS) CELLS="$(CELLS)" CORNERS="$(CORNERS)"
	mkdir -p doc/study
	cp build/study/yield.rst build/study/second_opinion.rst build/study/comparisons.rst doc/study/

clean:
	rm -rf build
