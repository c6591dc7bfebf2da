# apexcml: cells, extraction, sign-off and tests

SHELL := bash
PYTHON ?= python3
BUILD ?= build
CELLS := cml_buf cml_and2 bias_vcs ecl_nor4 cml_dff abut_array
LOGIC_CELLS := cml_buf cml_and2 ecl_nor4 cml_dff
BLOCKS := abut_array
# cells that something simulates: the blocks are extracted by signoff's own pex check
SIMULATED = $(filter-out $(BLOCKS),$(CELLS))
CONFIG := signoff/apexcml.toml

export PDK_ROOT ?= /opt/pdk

.PHONY: all cells bias-rail bias-groups extract char crosscheck rail paths signoff spread test check demo template-study pending

all: cells

cells:
	@start=$$SECONDS; \
	$(PYTHON) -m apexcml build $(CELLS) --out $(BUILD); \
	status=$$?; echo "stage build: $$((SECONDS - start)) s"; exit $$status

# the bias-rail deck, rules 1 to 4 on every cell, in one klayout session
bias-rail: cells
	@start=$$SECONDS; mkdir -p $(BUILD)/bias_rail; \
	klayout -b -r decks/bias_rail.drc -rd "input=$(CELLS:%=$(BUILD)/gds/%.gds)" \
		-rd report=$(BUILD)/bias_rail/template.lyrdb; \
	status=$$?; echo "stage bias-rail: $$((SECONDS - start)) s"; exit $$status

# design review S1 (one bias_vcs and at most 16 clients on a VCS track), on blocks only
bias-groups: cells
	@start=$$SECONDS; mkdir -p $(BUILD)/bias_rail; \
	klayout -b -r decks/bias_rail.drc -rd checks=groups -rd "input=$(BLOCKS:%=$(BUILD)/gds/%.gds)" \
		-rd report=$(BUILD)/bias_rail/groups.lyrdb; \
	status=$$?; echo "stage bias-groups: $$((SECONDS - start)) s"; exit $$status

extract: cells
	@start=$$SECONDS; \
	signoff extract $(CONFIG) $(SIMULATED); \
	status=$$?; echo "stage extract: $$((SECONDS - start)) s"; exit $$status

# Liberty and datasheet rows, from every logic cell at both corners, and the supply table at bcs
char: extract
	@start=$$SECONDS; \
	$(PYTHON) -m apexcml char $(LOGIC_CELLS) --build $(BUILD) && \
	$(PYTHON) -m apexcml datasheet $(BUILD)/char/datasheet.csv --supply $(BUILD)/char/supply_bcs.csv; \
	status=$$?; echo "stage char: $$((SECONDS - start)) s"; exit $$status

# the second look at the datasheet figures that signoff does not simulate again
crosscheck: char
	@start=$$SECONDS; \
	$(PYTHON) -m apexcml.crosscheck $(BUILD); \
	status=$$?; echo "stage crosscheck: $$((SECONDS - start)) s"; exit $$status

# The rail study on both thick metals at the bound that no sign-off corner reaches: the bcs
# current of doc/supply_bcs.csv and the metal at the hottest corner, judged against its rows.
RAIL := --cells 20 --droop-pct 1 --cell cml_dff --judge
rail:
	@start=$$SECONDS; \
	$(PYTHON) -m apexcml rail $(RAIL) --layer TopMetal2 --run $(BUILD)/rail/TopMetal2 && \
	$(PYTHON) -m apexcml rail $(RAIL) --layer TopMetal1 --run $(BUILD)/rail/TopMetal1; \
	status=$$?; echo "stage rail: $$((SECONDS - start)) s"; exit $$status

# short chains of cells timed by OpenSTA from lib/ and by ngspice on the extracted netlists
paths: extract
	@start=$$SECONDS; \
	$(PYTHON) -m apexcml paths --build $(BUILD); \
	status=$$?; echo "stage paths: $$((SECONDS - start)) s"; exit $$status

# signoff writes under build/signoff whatever BUILD is, so the spread table reads it there
signoff: crosscheck
	@start=$$SECONDS; \
	signoff run $(CONFIG); \
	status=$$?; echo "stage signoff: $$((SECONDS - start)) s"; \
	$(PYTHON) -m apexcml.spread build || status=1; \
	exit $$status

spread:
	@$(PYTHON) -m apexcml.spread build

test:
	@start=$$SECONDS; \
	$(PYTHON) -m pytest -q tests; \
	status=$$?; echo "stage tests: $$((SECONDS - start)) s"; exit $$status

pending:
	@echo "signoff/pending, open items:"; sed 's/^/  /' signoff/pending

# the README's test command
check: test bias-rail rail paths signoff

# Until the demonstrator block is drawn, the demo is three extracted cml_buf in a
# chain fed by an extracted bias_vcs.
demo: extract
	@start=$$SECONDS; run=$(BUILD)/demo; rm -rf $$run; mkdir -p $$run; \
	cp $$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit benches/demo_chain.sp $$run/; \
	(cd $$run && PDK=ihp-sg13g2 ngspice -b demo_chain.sp > demo.log 2> demo.notes); \
	simulated=$$?; \
	if [ $$simulated != 0 ]; then echo "demo: ngspice exited with status $$simulated, see $$run/demo.log and demo.notes"; exit 1; fi; \
	$(PYTHON) -m apexcml.demo $$run/demo.log $$run/demo.notes || { echo "demo: failed, see $$run/demo.log and demo.notes"; false; }; \
	status=$$?; echo "stage demo: $$((SECONDS - start)) s"; exit $$status

template-study:
	TMPDIR=$$(mktemp -d) klayout -b -rm layout/kit.py -r layout/build.rb -rd cells=stack3 -rd out=$(BUILD)/study
	signoff run signoff/template_study.toml --only drc
