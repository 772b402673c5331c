# ----------------------------------------------------------------------------
# Makefile
# Views, tests and sign-off of arlen-sizer
# ----------------------------------------------------------------------------

VENV     := .venv
BIN      := $(VENV)/bin
CONFIG   := signoff/lowgm_ota.toml

export PDK      := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk

.PHONY: views update-views pictures characterise tables compare-tables table-slice table-report compare model-corners model-bench study-tables study bias-candidates nominal yield signoff check clean

# ---------------------------------------------------------------- environment
$(BIN)/arlen-sizer: pyproject.toml
	python3 -m venv $(VENV)
	$(BIN)/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# ---------------------------------------------------------------- views
views: $(BIN)/arlen-sizer
	$(BIN)/arlen-sizer views --build build

update-views: views
	cp build/views/spice/*.spice views/spice/
	cp build/views/lef/*.lef views/lef/
	cp build/views/design.inc benches/design.inc

# ---------------------------------------------------------------- pictures
pictures: views
	$(BIN)/arlen-sizer pictures --build build --out doc

# ---------------------------------------------------------------- characterisation
characterise: $(BIN)/arlen-sizer
	$(BIN)/arlen-sizer characterise --build build --out doc

# ---------------------------------------------------------------- device tables
tables: $(BIN)/arlen-sizer
	$(BIN)/arlen-sizer tables --build build

compare-tables: $(BIN)/arlen-sizer
	$(BIN)/arlen-sizer tables --design designs/lowgm_ota.toml --build build

table-slice: $(BIN)/arlen-sizer
	$(BIN)/arlen-sizer tables --slice --build build --out tests/cases/tables

build/tables/manifest.json: | $(BIN)/arlen-sizer
	$(MAKE) tables

table-report: build/tables/manifest.json
	$(BIN)/arlen-sizer table-report --tables build/tables --build build --out doc

# ---------------------------------------------------------------- model compare
compare: $(BIN)/arlen-sizer
	$(BIN)/arlen-sizer compare --build build

model-corners: $(BIN)/arlen-sizer
	$(BIN)/arlen-sizer model --corner all --build build

# the model before it became a package, timed by the same bench copied into its tree
MODEL_BEFORE := 58b7615

model-bench: $(BIN)/arlen-sizer
	rm -rf build/model-before && mkdir -p build/model-before
	git archive $(MODEL_BEFORE) src signoff | tar -x -C build/model-before
	cp src/arlen_sizer/model_bench.py build/model-before/src/arlen_sizer/
	PYTHONPATH=build/model-before/src $(BIN)/python -m arlen_sizer.model_bench --label "before, $(MODEL_BEFORE)" \
		--repeats 3 --out build/model-bench/before.txt
	$(BIN)/python -m arlen_sizer.model_bench --label "after, $$(git rev-parse --short HEAD)" \
		--out build/model-bench/after.txt

# ---------------------------------------------------------------- sizing study
# the study's larger units are 1 um wide, which the design grid does not hold
study-tables: $(BIN)/arlen-sizer
	$(BIN)/arlen-sizer tables --design designs/lowgm_ota.toml --width "1 um" --out build/study-tables --build build

study: study-tables
	$(BIN)/arlen-sizer study --tables build/study-tables --build build --out doc

# ---------------------------------------------------------------- cascode bias candidates
bias-candidates: $(BIN)/arlen-sizer
	for form in diode supply source; do BIN=$(BIN) sh scripts/bias_candidate.sh $$form || exit 1; done

# ---------------------------------------------------------------- nominal and yield
nominal: $(BIN)/arlen-sizer
	$(BIN)/arlen-sizer nominal --build build --root .

yield: $(BIN)/arlen-sizer
	$(BIN)/arlen-sizer yield --samples 500 --build build --out doc

# ---------------------------------------------------------------- sign-off
signoff: views
	signoff run $(CONFIG)

# each step prints its time, and the sign-off's bench times follow its verdict whatever it is
TIMED := sh scripts/timed.sh

check: $(BIN)/arlen-sizer
	@$(TIMED) tests $(BIN)/pytest -q
	@$(TIMED) views $(MAKE) views
	@$(TIMED) "compare tables" $(MAKE) compare-tables
	@$(TIMED) compare $(MAKE) compare
	@$(TIMED) "model at every corner" $(MAKE) model-corners
	@$(TIMED) signoff sh -c 'signoff run $(CONFIG); status=$$?; \
		$(BIN)/arlen-sizer bench-times --signoff build/signoff/$(notdir $(basename $(CONFIG))) || status=1; exit $$status'
	@echo "==== check done at $$(date +%T)"

clean:
	rm -rf build
