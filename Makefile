VENV := .venv
PYTHON := $(VENV)/bin/python
BENCHES := ac dcin noise stab loop tran trim
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export TMPDIR := /tmp

.PHONY: typical test signoff pending clean

typical: $(VENV)/done
	@for bench in $(BENCHES); do signoff sim signoff/cortia.toml $$bench --corner tt || exit 1; done

test: $(VENV)/done
	$(PYTHON) -m pytest -q tests

signoff: $(VENV)/done
	@status=0; for config in $(CONFIGS); do signoff run $$config -v || status=1; done; exit $$status

pending:
	@cat signoff/pending

$(VENV)/done: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt
	touch $@

clean:
	rm -rf build spec

BLOCK_BENCHES := integrator_ac integrator_stab integrator_noise differentiator_ac differentiator_stab differentiator_noise differentiator_tg reset_op reset_loop_pm reset_hamp_pm reset_noise

.PHONY: blocks
blocks:
	@for bench in $(BLOCK_BENCHES); do signoff sim signoff/cortia.toml $$bench --corner tt || exit 1; done
