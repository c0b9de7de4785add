# RAFTER: the project's make targets.
#   make lane     the typical-corner lane through signoff (table, figures, eye and training plots)
#   make test     the project's pytest tests beside the sign-off run, then the open list
#   make signoff  the sign-off run alone
#   make behavioural  the lane on the behavioural stand-ins at tt (bench bring-up)
#   make ibis     regenerate ibis/rafter.ibs, rafter.ami and ibis/ami_test/ from ngspice at the
#                 three corners (ibis/generate.py; the files are committed)
#   make reach-frontend  the model's eye against the transistors' (front end only) at several
#                 lengths of the bench channel at tt (bench/reach_frontend.py; not in CI)
#   make flow     the logic's OpenROAD flow alone (flow/flow.py in build/flow: figures, layout),
#                 its layout PNG to doc/layout.png
#   make equiv    the logic's equivalence alone (flow/equiv.py in build/equiv: the flow's
#                 synthesis with its modules kept, each module proved against the RTL)
#   make mutants  the logic bench on each mutant of tests/mutants/ (not in CI; the datasheet's table, The logic bench)
SHELL := /bin/bash
PY ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
VPY := $(VENV)/bin/python
# one setting: `--corner tt` alone also runs the rows' `at` settings (tt with wire_th = 2)
LANE_DIR := build/signoff/rafter.sim.lane/spec/lane/tt_wire_th_1.0

.PHONY: venv lane test signoff behavioural ibis pytest flow clean

# a stamp file, not .venv/bin/python: that is a link, and make would read its target's age
STAMP := $(VENV)/.installed

$(STAMP): requirements.txt
	$(PY) -m venv $(VENV)
	$(VPY) -m pip install -q --upgrade pip
	$(VPY) -m pip install -q -r requirements.txt
	touch $(STAMP)

venv: $(STAMP)

# signoff sim ends non-zero while rows of parts not built yet (model_eye and the rest of
# signoff/pending) are not measured; the job fails if the lane printed no figures or plots
lane: $(STAMP)
	$(VPY) bench/progress_watch.py build/signoff/rafter.sim.lane --pid $$$$ & signoff sim signoff/rafter.toml lane --corner tt --at wire_th=1 || echo "== signoff sim: some rows not met or not measured (see above and signoff/pending)"
	grep -E '^(errors|bits|eye_mv|model_eye_error_pct|margin_mv|energy_pj_bit|train_clocks|cpu_s_per_bit) = ' $(LANE_DIR)/command.log
	cp $(LANE_DIR)/eye_tt.png doc/eye_tt.png
	cp $(LANE_DIR)/training_tt.png doc/training_tt.png
	cp $(LANE_DIR)/channel/channel_loss.png doc/channel_loss.png
	@echo "== signoff sim's table: every row whose figure the lane bench prints, each judged at this run's one"
	@echo "   setting (tt, wire_th = 1.0), the rows of the slow corner with doubled wires among them: their"
	@echo "   'met' here is this setting's figure, not theirs; signoff run judges them at ss, wire_th = 2"
	@echo "   (signoff/pending, sim_table_settings)"
	cat build/signoff/rafter.sim.lane/spec/table.md

behavioural: $(STAMP)
	$(VPY) bench/rafter_bench.py lane --behavioural --corner tt

ibis: $(STAMP)
	$(VPY) ibis/generate.py

# the table of doc/reach.md: at most two ngspice runs at once
.PHONY: reach-frontend
reach-frontend: $(STAMP)
	$(VPY) bench/reach_frontend.py --corner tt --out build/reach --jobs 2

# the flow needs no venv: flow/flow.py uses the standard library, its PNG step $PYTHON_EXE
flow:
	$(PY) flow/flow.py run --out build/flow
	cp build/flow/layout.png doc/layout.png

# the equivalence needs no venv either: flow/equiv.py uses the standard library and the flow's Yosys
.PHONY: equiv
equiv:
	$(PY) flow/equiv.py run --out build/equiv

pytest: $(STAMP)
	$(VPY) -m pytest -q tests

# signoff prints a bench's output only when its run ends: the watcher prints the lanes'
# progress lines from their command.log every two minutes meanwhile
signoff: $(STAMP)
	$(VPY) bench/progress_watch.py build/signoff/rafter --pid $$$$ & signoff run signoff/rafter.toml

# the tests and the sign-off are independent: they run side by side (the sign-off's lane runs
# take most of the time), and either failing fails the target
test: $(STAMP)
	$(MAKE) --no-print-directory -j2 pytest signoff
	@echo "== signoff/pending (open items)"
	@cat signoff/pending

clean:
	rm -rf build

# The mismatch bench at other seeds than CI's eight, outside CI, at one corner (make
# mismatch-seeds SEEDS="9 10 11 12 13 14 15 16" CORNER=tt): bench/mismatch_bench.py reads the
# list from RAFTER_MISMATCH_SEEDS; the fit is still seed 1's. About 25 CPU minutes at tt for
# eight seeds, two ngspice runs at a time. Its figures print at the end; the run folder is
# build/signoff/rafter.sim.mismatch (offsets.txt, offsets_CORNER.png). signoff judges the
# mismatch rows on it too: a list of fewer than eight seeds misses mismatch_samples (at least
# 112 comparators) and the target ends non-zero. doc/sweeps.md keeps the runs made.
SEEDS ?= 9 10 11 12 13 14 15 16
CORNER ?= tt
.PHONY: mismatch-seeds datasheet-rows spirals
mismatch-seeds: $(STAMP)
	RAFTER_MISMATCH_SEEDS="$(SEEDS)" signoff sim signoff/rafter.toml mismatch --corner $(CORNER)

# The datasheet's table of every specification row at every corner (doc/rows.py) from a
# sign-off run's report: make datasheet-rows RUN="CI run of <commit>"
# [REPORT=build/signoff/rafter/report.json]
REPORT ?= build/signoff/rafter/report.json
datasheet-rows:
	@test -n "$(RUN)" || { echo 'datasheet-rows: give RUN="CI run of <commit>"'; exit 2; }
	$(PY) doc/rows.py --report $(REPORT) --run "$(RUN)"

# The datasheet's table of the equaliser's inductors as spirals on the kit's top metals
# (doc/spirals.py: an estimate on paper from the kit's metal stack, no simulation)
spirals: $(STAMP)
	$(VPY) doc/spirals.py

# the model's reach (doc/reach.md, its last section; bench/reach_model.py; not in CI): the
# committed models' eye and error rate against the bench channel's loss by its number of
# sections, at each corner, in both modes of the flash (the first mode; the second, placed by
# model/flash2.py on each comparator's curve; the aligned least-squares 2-tap DFE beside them)
# with the reaches by log10 BER <= -12 and by the decision eye >= 40 mV and >= 0 mV; the run's
# table is written into doc/reach.md with the commit it ran (a failed count is a row of the
# table and makes the target fail); at most two ngspice runs at once
CORNERS ?= tt ss ff
SECTIONS ?= 0 2 5 10 15 20 25 30 35 40
.PHONY: reach-model
reach-model: $(STAMP)
	$(VPY) bench/reach_model.py --corners $(CORNERS) --sections $(SECTIONS) --out build/reach_model --jobs 2 --doc doc/reach.md

# The logic bench's mutant run (tests/mutants/run.py, not in CI: about 23 CPU minutes): each
# deliberate test bug of tests/mutants/ applied to a copy of rtl/ and the logic bench run on
# it, one at a time (Verilator -j 2); prints caught / not caught with the failing checks and
# writes the table to build/mutants/table.md (the datasheet's table in The logic bench is from such a run); it fails on a
# mutant not caught unless that is a listed miss (run.py's EXPECTED_MISS, with its reason). The
# patches are written against main's RTL at d1c530e.
.PHONY: mutants
mutants: $(STAMP)
	$(VPY) tests/mutants/run.py --out build/mutants --table build/mutants/table.md
