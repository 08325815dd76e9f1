# make -f study/study.mk, from the project's root, by way of make study

PYTHON3 ?= python3
CELLS   ?= amvel_lsconv_1 amvel_lsgate_1 amvel_lsmux2_1
CORNERS ?= typ slow fast skew_sf skew_fs
LIMITS  := signoff/amvel.limits.toml

# stated before the run in the yield study document
STUDY_SAMPLES ?= 300

OUT   := build/study
LABEL := make study at $(shell git describe --always --dirty 2>/dev/null || echo "a tree outside git")
SEEDS := $(shell seq 1 $(STUDY_SAMPLES))

# the suffix of each cell's benches
KEY_amvel_lsconv_1 := lsconv1
KEY_amvel_lsgate_1 := lsgate1
KEY_amvel_lsmux2_1 := lsmux2
key  = $(or $(KEY_$1),$(error no bench suffix for $1))
part = $(word $1,$(subst /, ,$2))

RECORDS := $(foreach c,$(CELLS),$(foreach k,$(CORNERS),$(SEEDS:%=$(OUT)/samples/$c/$k/%.json)))
JOBS_COMPARE := $(shell $(PYTHON3) study/comparisons.py --list)
COMPARE := $(JOBS_COMPARE:%=$(OUT)/compare/%.json)

.PHONY: all samples
.SECONDEXPANSION:
.DELETE_ON_ERROR:

all: $(OUT)/yield.rst $(OUT)/comparisons.rst $(OUT)/second_opinion.rst

samples: $(RECORDS)

$(OUT)/samples/%.json: build/extracted/$$(call part,1,$$*).spice study/samples.py study/spice.py $(LIMITS) $(wildcard benches/*)
	@$(PYTHON3) study/samples.py --cell $(call part,1,$*) --key $(call key,$(call part,1,$*)) \
	  --corner $(call part,2,$*) --seed $(call part,3,$*) --netlist $< --work $(OUT)/work/$* --out $@

$(OUT)/yield.rst: $(RECORDS) study/report.py study/yieldstats.py
	$(PYTHON3) study/report.py --records $(OUT)/samples --cells $(CELLS) --corners $(CORNERS) \
	  --samples $(STUDY_SAMPLES) --out $(OUT) --label "$(LABEL)"

$(OUT)/compare/%.json: study/comparisons.py study/spice.py $(LIMITS) $(foreach c,$(CELLS),build/extracted/$c.spice lef/$c.lef)
	$(PYTHON3) study/comparisons.py --job $* --work $(OUT)/work/compare/$* --out $@

$(OUT)/comparisons.rst: $(COMPARE) study/comparisons.py
	$(PYTHON3) study/comparisons.py --report --records $(OUT)/compare --out $(OUT) --label "$(LABEL)"

# signoff's own bench runs of one seed, against the study's records of that seed
$(OUT)/second_opinion.rst: study/second_opinion.py $(foreach c,$(CELLS),$(OUT)/samples/$c/skew_sf/1.json)
	$(PYTHON3) study/second_opinion.py --records $(OUT)/samples --cells $(CELLS) --corner skew_sf --seed 1 --out $@ \
	  --label "$(LABEL)"
