VENV := .venv
PYTHON := $(VENV)/bin/python
BENCHES := ac dcin noise stab loop tran trim idle psr recovery_powerup recovery_pos recovery_neg recovery_zero recovery_supply
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR := /tmp
PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
CELLS := overload integrator reset_loop

.PHONY: typical test signoff pending clean layout picture yield

typical: $(VENV)/done layout
	@for bench in $(BENCHES); do signoff sim signoff/cortia.toml $$bench --corner tt || exit 1; done

test: $(VENV)/done
	$(PYTHON) -m pytest -q tests

signoff: $(VENV)/done layout
	@status=0; for config in $(CONFIGS); do signoff run $$config -v || status=1; done; exit $$status

pending:
	@cat signoff/pending

$(VENV)/done: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt
	touch $@

clean:
	rm -rf build spec

# the model bench at tt, then the trim yield of its mismatch samples on the parameters it wrote
yield: $(VENV)/done layout
	signoff sim signoff/cortia.toml model --corner tt --out build/yield
	$(PYTHON) -m model.trim_yield build/yield/spec/model/tt/model_params.json

# drawn cells, each from its own Magic script
layout: $(CELLS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p build/layout
	$(MAGIC) $< > build/layout/$*.log 2>&1
	@test -s $@ || { tail -5 build/layout/$*.log; exit 1; }

build/layout/integrator.gds: build/layout/overload.gds

picture: layout
	@for cell in $(CELLS); do $(PYTHON_EXE) layout/picture.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; done

BLOCK_BENCHES := integrator_ac integrator_stab integrator_noise differentiator_ac differentiator_stab differentiator_noise differentiator_tg reset_op reset_loop_pm reset_hamp_pm reset_noise bias_ref a2_bias overload

.PHONY: blocks
blocks: layout
	@for bench in $(BLOCK_BENCHES); do signoff sim signoff/cortia.toml $$bench --corner tt || exit 1; done

# the crossings of the specification's ranges, run once and recorded, not in CI
.PHONY: crossings
crossings: $(VENV)/done layout
	signoff run crossings/crossings.toml -v

# the channel's return without the host, over 200 s after a +5 nA step at tt, ss and ff, run once and recorded, not in CI
.PHONY: hostless
hostless: $(VENV)/done layout
	signoff run hostless/hostless.toml -v

# trim logic, its testbenches and its route through the stock flow
.PHONY: logic flow
logic:
	signoff sim signoff/cortia.toml logic --corner tt

flow:
	signoff sim signoff/cortia.toml flow --corner tt

# the datasheet's curves at tt, ss and ff, then its plots and tables from the latest whole run, not in CI.
# The recovery traces are those that the whole run's recovery decks wrote.
DATASHEET_BENCHES := datasheet_ac datasheet_noise
COMMIT ?= $(shell git describe --always --dirty)
WHOLE_RUN := build/signoff/cortia

.PHONY: datasheet
datasheet: $(VENV)/done layout
	@test -f $(WHOLE_RUN)/report.json || { echo "no whole run in $(WHOLE_RUN)"; exit 1; }
	@for bench in $(DATASHEET_BENCHES); do signoff sim signoff/cortia.toml $$bench --corner tt,ss,ff -j 2 || exit 1; done
	@if grep -q '^name = "model"$$' signoff/cortia.toml; then signoff sim signoff/cortia.toml model --corner tt -j 2 || exit 1; fi
	@status=0; \
	$(PYTHON) doc/plots.py --commit $(COMMIT) --run $(WHOLE_RUN) || status=1; \
	$(PYTHON) doc/figures.py --commit $(COMMIT) --date $$(date -u -r $(WHOLE_RUN)/report.json +%Y-%m-%d) --run $(WHOLE_RUN) || status=1; \
	exit $$status
