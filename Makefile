# ipamdqslice: every target does its own set-up on a fresh machine (a virtual environment in .venv).
PY      := .venv/bin/python
CONFIG  := signoff/ipamdqslice.toml
CORNER  ?= tt_0p70V_25C
export PATH := $(CURDIR)/.venv/bin:$(PATH)

.PHONY: all check lane signoff wireloads datasheet parents decks channel standins plots venv clean junctions synth \
        flow layout-plot datasheet-benches port-note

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
# While signoff runs (in the background), tools/progress.py prints from its run folder every stage line of the
# bench as it is written (command.log) and, every LANE_POLL x 6 seconds, the lane transient's simulated time
# against its end (the lane's lane.sp and lane_ngspice.log); the whole output follows at the end, as before.
LANE_LOG  = build/lane.$(CORNER).txt
LANE_DIR  = build/signoff/$(basename $(notdir $(CONFIG))).sim.lane/spec/lane/$(CORNER)
LANE_POLL ?= 5
lane: $(PY)
	@mkdir -p build
	@echo "make lane: signoff sim $(CONFIG) lane --corner $(CORNER) > $(LANE_LOG) 2>&1 (printed at the end)"
	@echo "make lane: run folder $(LANE_DIR) (the bench's output as it runs: command.log there; the lane: lane/)"
	@since=$$(date +%s.%N); \
	 signoff sim $(CONFIG) lane --corner $(CORNER) > $(LANE_LOG) 2>&1 & pid=$$!; \
	 trap 'kill -TERM $$pid 2>/dev/null' INT TERM HUP; \
	 $(PY) tools/progress.py --dir $(LANE_DIR) --pid $$pid --since $$since --interval $(LANE_POLL) || \
	  echo "make lane: the progress watcher stopped (exit $$?); signoff goes on, its output follows at its end"; \
	 wait $$pid; rc=$$?; \
	 [ $$rc -eq 0 ] || echo "make lane: signoff sim exited $$rc (ignored, as before: the verdict is the lane's PRBS rows)"
	@cat $(LANE_LOG)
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

# docs/datasheet.md (docs/make_datasheet.py) from a sign-off run's output folder RUN_DIR, named RUN_NAME; with
# RELEASE_LOG (the output of `signoff run ... --release`, named RELEASE_NAME), BENCH_RUN (`make datasheet-benches`,
# named BENCH_RUN_NAME) and the wire-load study's page where they are given.
RUN_DIR  ?= build/signoff/ipamdqslice
RUN_NAME ?= signoff run of the work tree
RELEASE_LOG    ?=
RELEASE_NAME   ?=
BENCH_RUN      ?=
BENCH_RUN_NAME ?=
WIRELOADS_PAGE ?= docs/wire-loads.md
datasheet: $(PY)
	$(PY) docs/make_datasheet.py --run $(RUN_DIR) --run-name "$(RUN_NAME)" --wireloads $(WIRELOADS_PAGE) \
	  $(if $(RELEASE_LOG),--release-log $(RELEASE_LOG) --release-name "$(RELEASE_NAME)") \
	  $(if $(BENCH_RUN),--bench-run $(BENCH_RUN) --bench-run-name "$(BENCH_RUN_NAME)")

# The block benches whose figures the datasheet's known limitations quote (tx_ser4to1's UI widths and edge spread
# over PRBS7, tx_driver's supply peak on 3 -> 0) at every corner, in build/datasheet-benches (outside CI; about a
# CPU minute).
datasheet-benches: $(PY)
	@mkdir -p build
	-signoff sim $(CONFIG) tx_ser4to1 tx_driver --corner tt_0p70V_25C,ss_0p665V_100C,ff_0p735V_0C \
	  --out build/datasheet-benches > build/datasheet-benches.txt 2>&1
	@test -f build/datasheet-benches/spec/values.csv || { cat build/datasheet-benches.txt; exit 1; }
	@echo "make datasheet-benches: build/datasheet-benches (log build/datasheet-benches.txt)"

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

# The port note's figures (docs/port-note-figures.md, read by docs/port-note.md): bench port_note
# (blocks/port_note.py, no row names it) at the three corners side by side, each in its own folder under
# PN_DIR (one ngspice run at a time in each, so at most three at once), timed by GNU time; then
# docs/make_port_note_figures.py writes the table, naming the runs PN_NAME (default: the work tree or the commit,
# and the date). Fails when any corner's run fails. About 35 to 40 s of wall (signoff sim of 2026-12-23).
PN_CORNERS := tt_0p70V_25C ss_0p665V_100C ff_0p735V_0C
PN_DIR     ?= build/port_note
PN_NAME    ?=
port-note: $(PY)
	signoff validate $(CONFIG)
	@mkdir -p $(PN_DIR)
	@for c in $(PN_CORNERS); do \
	  ( /usr/bin/time -v signoff sim $(CONFIG) port_note --corner $$c --out $(PN_DIR)/$$c \
	      > $(PN_DIR)/$$c.txt 2> $(PN_DIR)/$$c.time; echo $$? > $(PN_DIR)/$$c.rc ) & \
	done; wait
	@ok=1; for c in $(PN_CORNERS); do cat $(PN_DIR)/$$c.txt; \
	  if [ "$$(cat $(PN_DIR)/$$c.rc)" != 0 ]; then ok=0; echo "make port-note: the run at $$c failed (see $(PN_DIR)/$$c.time and $(PN_DIR)/$$c)"; fi; \
	done; [ $$ok = 1 ]
	$(PY) docs/make_port_note_figures.py --dir $(PN_DIR) $(if $(PN_NAME),--run-name "$(PN_NAME)")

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
