# ipamdqslice: every target does its own set-up on a fresh machine (a virtual environment in .venv).
PY      := .venv/bin/python
CONFIG  := signoff/ipamdqslice.toml
CORNER  ?= tt_0p70V_25C
export PATH := $(CURDIR)/.venv/bin:$(PATH)

.PHONY: all check lane signoff wireloads datasheet parents decks channel standins plots venv clean junctions synth \
        flow layout-plot

all: check

$(PY):
	python3 -m venv .venv
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q numpy scipy matplotlib pytest cocotb

venv: $(PY)

# The tests (what .ci/run calls).
check: $(PY)
	$(PY) -m pytest -q tests

# The bench lane at one corner (typical unless CORNER is given): block simulations, the model, training on the
# model, the driver at the ZQ codes (Zout, RLM) and the model's sub-eye width, then the transistor lane with the
# codes it found: symbols, errors, eye height, energy, the model's agreement. signoff sim exits non-zero while any row of the lane bench is unmet (signoff/pending lists those), so
# the target keeps what it printed and succeeds only when the lane's own PRBS rows (errors and symbols compared,
# at every corner) are met at this corner.
lane: $(PY)
	@mkdir -p build
	-signoff sim $(CONFIG) lane --corner $(CORNER) > build/lane.$(CORNER).txt 2>&1
	@cat build/lane.$(CORNER).txt
	@grep -q "^row prbs_errors_corners, met" build/lane.$(CORNER).txt && \
	 grep -q "^row prbs_symbols_corners, met" build/lane.$(CORNER).txt && \
	 echo "make lane: the lane's PRBS rows are met at $(CORNER)" || \
	 { echo "make lane: the lane's PRBS rows are not met at $(CORNER) (see build/lane.$(CORNER).txt)"; exit 1; }

# The whole sign-off run; its last line is the verdict.
signoff: $(PY)
	signoff run $(CONFIG)

# The wire-load study (outside CI): every bench that a row names, at every corner, with wload = 2, and
# docs/wire-loads.md (wireloads/report.py) against the sign-off run in BASE (its output folder), named BASE_NAME.
BASE      ?= build/signoff/ipamdqslice
BASE_NAME ?= signoff run of the work tree
JOBS      ?= $(shell nproc)
wireloads: $(PY)
	$(PY) wireloads/run.py --base $(BASE) --base-name "$(BASE_NAME)" -j $(JOBS)

# The logic's synthesis for asap7 and its timing without wires (synth/run.py): yosys (read_slang) on the kit's slow
# Liberty, OpenSTA at the slow and fast Liberty with synth/ipam_logic.sdc (5 % derate); the cells by module, each
# clock's worst setup and hold slack and the three slowest paths. NDQ DQs (8, the slice's). About 6 minutes.
NDQ ?= 8
synth: $(PY)
	$(PY) synth/run.py --ndq $(NDQ)

# docs/datasheet.md (docs/make_datasheet.py) from a sign-off run's output folder RUN_DIR, named RUN_NAME.
RUN_DIR  ?= build/signoff/ipamdqslice
RUN_NAME ?= signoff run of the work tree
datasheet: $(PY)
	$(PY) docs/make_datasheet.py --run $(RUN_DIR) --run-name "$(RUN_NAME)"

# The logic through the kit's stock OpenROAD flow (flow/run.py, the bench flow's script): one DQ hardened, placed
# NDQ times under the top, both at the slow and fast corners with a 5 % derate; the worst slack of both levels, the
# router's violations and the cells by module. Works in build/flow.
flow: $(PY)
	$(PY) flow/run.py --dir build/flow

# docs/layout-logic.png (docs/plot_layout.py, KLayout's Python module in $$PYTHON_EXE) from a flow's work folder
# FLOW_DIR, named FLOW_RUN.
FLOW_DIR ?= build/flow
FLOW_RUN ?= make flow of the work tree
layout-plot:
	$${PYTHON_EXE:?PYTHON_EXE (with the klayout module) is not set} docs/plot_layout.py --flow $(FLOW_DIR) \
	  --run "$(FLOW_RUN)" --out docs/layout-logic.png

# Generated sources, each from its committed generator.
parents: $(PY)
	$(PY) lane/make_parents.py
decks: $(PY)
	for g in benches/make_*.py; do $(PY) $$g || exit 1; done
channel: $(PY)
	$(PY) channel/make_channel.py
standins: $(PY)
	$(PY) benches/behavioural/make_standins.py

# Junction areas and perimeters (docs/interfaces.md, Junction areas) on every transistor line of cells/*.sp and of the
# hand-written bench decks; the generated decks and the lane's parents get them from their generators (make decks,
# make parents).
junctions: $(PY)
	$(PY) tools/junctions.py cells/*.sp $$(for d in benches/*.sp; do \
	  [ -f benches/make_$$(basename $$d .sp).py ] || echo $$d; done)

# Plots in docs/, each from a named run: the lane's eye and the training trace at CORNER, the model's bathtub at the
# slow corner (from `make lane` or `signoff sim ... lane` and `signoff sim ... blocks --corner ss_0p665V_100C`).
RUN ?= signoff sim of the work tree
plots: $(PY)
	$(PY) docs/plot_channel_loss.py
	$(PY) docs/plot_eye.py build/signoff/ipamdqslice.sim.lane/spec/lane/$(CORNER)/lane
	$(PY) docs/plot_training.py build/signoff/ipamdqslice.sim.lane/spec/lane/$(CORNER)
	$(PY) docs/plot_bathtub.py build/signoff/ipamdqslice.sim.blocks/spec/blocks/ss_0p665V_100C/params.json \
	  docs/bathtub.png --run "$(RUN), blocks, ss_0p665V_100C"

clean:
	rm -rf build
