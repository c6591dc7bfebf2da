# apexcml: cells, extraction, sign-off and tests

SHELL := bash
PYTHON ?= python3
BUILD ?= build
CELLS := cml_buf bias_vcs abut_array
CONFIG := signoff/apexcml.toml

export PDK_ROOT ?= /opt/pdk

.PHONY: all cells extract signoff test check demo template-study pending

all: cells

cells:
	@start=$$SECONDS; \
	$(PYTHON) -m apexcml build $(CELLS) --out $(BUILD); \
	status=$$?; echo "stage build: $$((SECONDS - start)) s"; exit $$status

extract: cells
	@start=$$SECONDS; \
	signoff extract $(CONFIG) $(CELLS); \
	status=$$?; echo "stage extract: $$((SECONDS - start)) s"; exit $$status

signoff: extract
	@start=$$SECONDS; \
	signoff run $(CONFIG); \
	status=$$?; echo "stage signoff: $$((SECONDS - start)) s"; exit $$status

test:
	@start=$$SECONDS; \
	$(PYTHON) -m pytest -q tests; \
	status=$$?; echo "stage tests: $$((SECONDS - start)) s"; exit $$status

pending:
	@echo "signoff/pending, open items:"; sed 's/^/  /' signoff/pending

# the README's test command
check: test signoff

demo: extract
	@start=$$SECONDS; \
	PDK=ihp-sg13g2 $(PYTHON) benches/demo.py $(BUILD); \
	status=$$?; echo "stage demo: $$((SECONDS - start)) s"; exit $$status

template-study:
	klayout -b -rm layout/kit.py -r layout/build.rb -rd cells=stack3 -rd out=$(BUILD)/study
	signoff run signoff/template_study.toml --only drc
