VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: venv test unit signoff lane channel ring pd divider demux plots pending

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# UNIT TESTS, SIGN-OFF, OPEN ITEMS
test: unit signoff pending

unit: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	@set -e; for config in $(SIGNOFF_CONFIGS); do signoff run $$config; done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# ONE BENCH AT THE TYPICAL CORNER
lane ring pd divider demux channel: venv
	signoff sim signoff/caulix.toml $@ --corner tt

# DATASHEET PLOTS
plots: venv
	signoff sim signoff/caulix.toml channel --corner tt
	cp build/signoff/caulix.sim.channel/spec/channel/tt/channel_loss.png doc/
	signoff sim signoff/caulix.toml lane --corner tt
	cp build/signoff/caulix.sim.lane/spec/lane/tt/eye.png doc/lane_eye_tt.png
