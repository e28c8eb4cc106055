VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
RTL := $(wildcard rtl/*.sv)
BENCHES := lane model blocks stream leakage offset centring trim ring pd buffer latch retimer divider demux xor_and clock_buffer gm comparator

.PHONY: venv test unit lint signoff pending channel logic plots wires $(BENCHES)

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# UNIT TESTS, LINT, SIGN-OFF, OPEN ITEMS
test: unit lint signoff pending

unit: venv
	$(PYTHON) -m pytest -q tests

# Any warning of Verilator or Yosys fails. slang's own warnings reach Yosys only as errors.
lint:
	verilator --lint-only -Wall --top-module rx_logic $(RTL)
	TMPDIR=/tmp yosys -q -e ".*" -p "read_slang -Werror $(RTL) --top rx_logic; synth -top rx_logic"

signoff: venv
	@set -e; for config in $(SIGNOFF_CONFIGS); do signoff run $$config; done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# ONE BENCH AT THE TYPICAL CORNER
$(BENCHES): venv
	signoff sim signoff/caulix.toml $@ --corner tt

channel logic: venv
	signoff sim signoff/caulix.toml $@

# DATASHEET PLOTS
plots: venv
	signoff sim signoff/caulix.toml channel
	cp build/signoff/caulix.sim.channel/spec/channel/tt/channel_loss.png doc/
	signoff sim signoff/caulix.toml model --corner tt
	cp build/signoff/caulix.sim.model/spec/model/tt/training.png doc/training_tt.png
	cp build/signoff/caulix.sim.model/spec/model/tt/bathtub.png doc/bathtub_tt.png
	cp build/signoff/caulix.sim.model/spec/model/tt/jitter_tolerance.png doc/jitter_tolerance_tt.png
	signoff sim signoff/caulix.toml lane --corner tt
	cp build/signoff/caulix.sim.lane/spec/lane/tt/eye.png doc/lane_eye_tt.png

# MARGIN RUN AT DOUBLED WIRE LOADS
# Compares with the sign-off run of the same commit in build/signoff/caulix, so run make signoff
# first. A row missed at 0.30 fF is recorded in doc/margins.rst rather than stopping the target.
# The planted faults are left out, as they judge the design rather than its margin.
WIRES_RUNS = sign-off runs of commit $(shell git rev-parse --short HEAD) with wire_load single (whole) and doubled (rows only)

wires: venv
	-signoff run signoff/caulix.toml -D wire_load=doubled --only spec --out build/signoff/caulix-wires
	$(PYTHON) -m caulix.margins build/signoff/caulix/spec/values.csv build/signoff/caulix-wires/spec/values.csv "$(WIRES_RUNS)"

# CROSSED CORNERS
# Each block's shortest bench, outside CI, at the crossings of process, supply, temperature and
# passives that the specification's ranges allow beyond the locked corners, and at the nearest
# locked ones. signoff sim --at refuses rscale and cscale for a deck that does not name them, so a
# development configuration adds four corners to the project's own. Run with make -j2 crossed.
CROSSED_DIR := build/crossed
CROSSED_BENCHES := buffer latch retimer divider demux xor_and clock_buffer gm centring offset leakage ring
CROSSED_CORNERS := ss_hot ss_cold ss_fast_passives ff_cold ff_hot ff_slow_passives
CROSSED_RUNS := $(foreach bench,$(CROSSED_BENCHES),$(foreach corner,$(CROSSED_CORNERS),crossed/$(bench)/$(corner)))

# name:process:vdd:temp:rscale:cscale
CROSSED_POINTS := ss_cold:ss:0.665:-40:1.15:1.10 ff_hot:ff:0.665:105:0.85:0.90 \
  ss_fast_passives:ss:0.665:105:0.85:0.90 ff_slow_passives:ff:0.735:-40:1.15:1.10

define CROSSED_CORNER

[[corner]]
name = "$(word 1,$1)"
process = "$(word 2,$1)"
vdd = $(word 3,$1)
temp = $(word 4,$1)
params = {rscale = $(word 5,$1), cscale = $(word 6,$1)}
endef

.PHONY: crossed
crossed: $(CROSSED_RUNS)

$(CROSSED_DIR):
	mkdir -p $@

$(CROSSED_DIR)/crossed.toml: signoff/caulix.toml | venv $(CROSSED_DIR)
	$(file >$@,include = "signoff/caulix.toml")
	$(foreach point,$(CROSSED_POINTS),$(file >>$@,$(call CROSSED_CORNER,$(subst :, ,$(point)))))

# A missed row or a failed run is recorded in its log and does not stop the others.
crossed/%: $(CROSSED_DIR)/crossed.toml
	-signoff sim $< $(patsubst %/,%,$(dir $*)) --corner $(notdir $*) -j 1 --out $(CROSSED_DIR)/$(subst /,_,$*) \
	  > $(CROSSED_DIR)/$(subst /,_,$*).txt 2>&1
