# ============================================================================
# Makefile : bracedclock benches, logic build and tests
# ============================================================================
CONFIG  := signoff/bracedclock.toml
CORNER  ?= tt
BLOCK   ?= dco
PYTHON  ?= python3
STEPS   ?= 50

# make block BLOCK=div runs bench div, BLOCK=buf bench buf
BENCH_dco       := dco
BENCH_dcostart  := dcostart
BENCH_dcoswing  := dcoswing
BENCH_drift     := drift
BENCH_ldo       := ldo
BENCH_bbpd      := bbpd
BENCH_dac       := dac
BENCH_div       := div
BENCH_buf       := buf
BENCH_bufripple := bufripple
BENCH_ldoc      := ldoc
BENCH_tailstep  := tailstep

.PHONY: all requirements loop loop-steps loop-full loop-behav block cosim lint synth test signoff clean model

all: cosim test

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------
loop:
	LOOP_STEPS_PER_CYCLE=$(STEPS) signoff sim $(CONFIG) loop --corner $(CORNER) \
	  --out build/signoff/loop_$(CORNER)_$(STEPS)

# Integration check: the transistor run again at finer fixed steps, from the state that
# make loop settled at this corner
loop-steps:
	for steps in 200 400; do \
	  LOOP_STAGES=transistor LOOP_STEPS_PER_CYCLE=$$steps \
	  LOOP_STATE=$(CURDIR)/build/signoff/loop_$(CORNER)_50/spec/loop/$(CORNER)/settled_state.json \
	  signoff sim $(CONFIG) loop --corner $(CORNER) --out build/signoff/loop_steps_$(CORNER)_$$steps || exit 1; \
	done

# Settle of the whole transistor deck from a phase error, outside CI
loop-full:
	LOOP_MODE=full signoff sim $(CONFIG) loop --corner $(CORNER) --out build/signoff/loop_full_$(CORNER)

# Settling run alone: phase-domain DCO and dividers around the real logic
loop-behav:
	LOOP_STAGES=settle signoff sim $(CONFIG) loop --corner $(CORNER) --out build/signoff/loop_behav_$(CORNER)

# Real-number model around the logic, fitted to the blocks at CORNER
model:
	signoff sim $(CONFIG) model --corner $(CORNER)

block:
	@test -n "$(BENCH_$(BLOCK))" || { echo "unknown BLOCK $(BLOCK): dco dcostart dcoswing drift ldo ldoc bbpd dac div buf bufripple tailstep"; exit 2; }
	signoff sim $(CONFIG) $(BENCH_$(BLOCK)) --corner $(CORNER)

# ----------------------------------------------------------------------------
# Logic
# ----------------------------------------------------------------------------
cosim:
	bash rtl/build_cosim.sh build/cosim

# Logic bench around the plant, and the reset test
.PHONY: rtl
rtl:
	signoff sim $(CONFIG) rtl --corner tt

lint:
	verilator --lint-only -Wall --top-module bc_top -f rtl/bc_files.f
	verilator --lint-only -Wall --top-module bc_cosim -f rtl/bc_files.f rtl/bc_cosim.sv

synth:
	mkdir -p build/synth
	yosys -q -l build/synth/yosys.log -p "read_slang $$(tr '\n' ' ' < rtl/bc_files.f); synth -top bc_top; stat"

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
# pinned Python packages of the benches and tests
requirements:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: requirements lint synth
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
