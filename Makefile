SHELL := /bin/bash
PYTHON_BASE ?= python3
VENV := build/venv
PYTHON := $(VENV)/bin/python
EMBERLIB := PYTHONPATH=$(CURDIR) $(PYTHON) -m emberlib
export PDK := ihp-sg13g2

SAMPLE_CELLS := sg13g2_dlhq_1 sg13g2_dfrbp_2
SAMPLE_CORNERS := slow_1p08V_125C slow_1p08V_150C
# CI builds the latch afresh at the extrapolated corner and judges the committed files of the other three sample
# pairs as they are (design review R47)
FRESH_CELLS ?= sg13g2_dlhq_1
FRESH_CORNER := slow_1p08V_150C
# the cells built so far, all at the two sample corners; the CI sample is the first two
RELEASE_CELLS := $(SAMPLE_CELLS) sg13g2_dllrq_1 sg13g2_lgcp_1 sg13g2_sdfbbp_1
# the cells in the written library today (sg13g2_sdfbbp_1 waits for its build on refined indices)
LIBRARY_CELLS := $(SAMPLE_CELLS) sg13g2_dllrq_1 sg13g2_lgcp_1
FIRST_CORNER := slow_1p08V_150C
cells = $(foreach cell,$(1),--cell $(cell))
corners = $(foreach corner,$(1),--corner $(corner))

.PHONY: all setup liberty sample merge check map test unit signoff report pending fault-leakage fault-delay clean \
	release-check release-signoff refinement-study refinement-report held-out history-study verdict kit-comparison \
	step-study bench-step

# the first build goes under build/, so that a fresh clone keeps its committed files unchanged
all: setup
	$(EMBERLIB) characterise $(call cells,sg13g2_dlhq_1) --corner $(FIRST_CORNER) --out build/liberty

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON_BASE) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(PYTHON) -c 'import tomllib; p = tomllib.load(open("pyproject.toml", "rb"))["project"]; \
	    print("\n".join(p["dependencies"] + p["optional-dependencies"]["test"]))' > build/requirements.txt
	$(VENV)/bin/pip install --quiet -r build/requirements.txt
	touch $@

# the release build: every cell built so far at both sample corners, each table's committed index checked once more
# (from the kit's where none is committed), and the Liberty and refined index files written under liberty/; point
# EMBERLIB_CACHE outside the work tree so that a build stopped midway resumes in another one
liberty: setup
	$(EMBERLIB) characterise $(call cells,$(RELEASE_CELLS)) $(call corners,$(SAMPLE_CORNERS)) --refine production \
	    --from-index --out liberty

# both histories at the grid corners and centre of every table at the shipped sample corner; not part of CI
# the cells of the release out of the written library are studied on the kit's own index
STUDY_ON_KIT := $(filter-out $(LIBRARY_CELLS),$(RELEASE_CELLS))
history-study: setup
	$(EMBERLIB) history-study $(call cells,$(LIBRARY_CELLS)) --corner slow_1p08V_125C
	$(if $(STUDY_ON_KIT),$(EMBERLIB) history-study $(call cells,$(STUDY_ON_KIT)) --corner slow_1p08V_125C --index kit)
	$(EMBERLIB) report-history $(foreach cell,$(RELEASE_CELLS),--study build/study/history-$(cell)-slow_1p08V_125C.json) \
	    --commit $$(git rev-parse --short HEAD) --out reports/history-study.md

# the worst temperature of every table of the library's cells at each supply, from the committed files, with a
# picture a supply under build/reports/; not part of CI
verdict: setup
	$(EMBERLIB) verdict $(call cells,$(LIBRARY_CELLS)) --liberty liberty --history reports/history-study.md \
	    --pictures build/reports --out reports/verdict.md

# the time-step study: every deck of the committed list at the four extreme corners, at the 0.1 ps reference, the
# fixed step and the capped one, in two runs side by side; not part of CI
STEP_WORKERS ?= 4
step-study: setup
	$(EMBERLIB) step-study --part decks --workers $(STEP_WORKERS) --out build/step-study/decks.json & \
	$(EMBERLIB) step-study --part trials --workers $(STEP_WORKERS) --out build/step-study/trials.json; \
	status=$$?; wait $$! && [ $$status -eq 0 ]
	$(EMBERLIB) report-step --record build/step-study/decks.json --record build/step-study/trials.json \
	    --commit $$(git rev-parse --short HEAD) --out reports/timestep-study.md

# the study's decks at the fixed step and at each template's adopted setting, alternating in one run with an empty
# cache, and the ratio of their core-seconds per template; not part of CI
bench-step: setup
	$(EMBERLIB) bench-step --out build/reports/bench-step.txt

# every interval midpoint and cell centre of one flop and one latch, recorded for the replay of the check sets
refinement-study: setup
	$(EMBERLIB) characterise $(call cells,$(SAMPLE_CELLS)) --corner slow_1p08V_125C --refine dense --out build/study \
	    --tables build/study-tables --record "tests/cases/refinement/{cell}-{corner}-dense.json"

# points added and misses left, from the committed index files; not part of CI
refinement-report: setup
	$(EMBERLIB) report-refinement $(call cells,$(LIBRARY_CELLS)) $(call corners,$(SAMPLE_CORNERS)) \
	    --commit $$(git rev-parse --short HEAD) --out reports/index-refinement.md

# delay and slew at the points between grid points where the kit's index missed; not part of CI
held-out: setup
	$(EMBERLIB) probe --points tests/cases/held-out-points.toml --liberty liberty --report reports/held-out.md

# the CI sample: FRESH_CELLS built afresh under build/ at FRESH_CORNER, and the committed files of every other
# sample cell and corner copied beside it unchanged, so that signoff and the own checks judge all four
sample: setup
	rm -rf build/liberty build/lib build/tables
	$(EMBERLIB) characterise $(call cells,$(FRESH_CELLS)) --corner $(FRESH_CORNER) --out build/liberty
	@for corner in $(SAMPLE_CORNERS); do for cell in $(SAMPLE_CELLS); do \
	    if [ ! -e build/liberty/$$corner/$$cell.lib ]; then \
	        echo "copied, not rebuilt: liberty/$$corner/$$cell.lib"; \
	        mkdir -p build/liberty/$$corner && cp liberty/$$corner/$$cell.lib build/liberty/$$corner/ || exit 1; \
	    fi; \
	done; done
	$(MAKE) --no-print-directory merge

merge: setup
	$(EMBERLIB) merge $(call corners,$(SAMPLE_CORNERS)) --source build/liberty --out build/lib

# a planted fault's copy remakes only what its catch reads: the latch's leakage, or its GATE to Q tables
FAULT_ONLY_leakage := leakage
FAULT_ONLY_delay := GATE-Q
fault-leakage fault-delay: fault-%:
	$(EMBERLIB) characterise --cell sg13g2_dlhq_1 --corner slow_1p08V_150C --only $(FAULT_ONLY_$*) --out build/liberty
	$(EMBERLIB) merge --corner slow_1p08V_150C --source build/liberty --out build/lib

# own accuracy checks of pin capacitance and constraints on the sample just built, and one constraint table a
# sample cell searched from the ordinary start against its committed lattice values
check: setup
	$(EMBERLIB) check-capacitance $(call cells,$(SAMPLE_CELLS)) $(call corners,$(SAMPLE_CORNERS)) \
	    --liberty build/liberty --report build/reports/capacitance-check.md
	$(EMBERLIB) check-constraints $(call cells,$(SAMPLE_CELLS)) $(call corners,$(SAMPLE_CORNERS)) \
	    --liberty build/liberty --index liberty --points tests/cases/between-points.toml \
	    --report build/reports/constraint-check.md
	$(EMBERLIB) check-lattice --table sg13g2_dlhq_1/GATE-min_pulse_width/rise \
	    --table sg13g2_dfrbp_2/D-hold_rising/rise --corner $(FRESH_CORNER) --liberty liberty --index liberty \
	    --report build/reports/lattice-check.md

# Yosys maps a latch stage and a register with reset onto every merged sample library
map: setup
	$(EMBERLIB) map --design designs/latch_stage.v --top latch_stage --expect sg13g2_dlhq_1=2 \
	    $(foreach corner,$(SAMPLE_CORNERS),--liberty build/lib/$(corner)/emberlib_$(corner).lib)
	$(EMBERLIB) map --design designs/reset_register.v --top reset_register --expect sg13g2_dfrbp_2=2 \
	    $(foreach corner,$(SAMPLE_CORNERS),--liberty build/lib/$(corner)/emberlib_$(corner).lib)

# own accuracy checks on the committed files of every cell in the library; not part of CI
release-check: setup
	$(EMBERLIB) check-capacitance $(call cells,$(LIBRARY_CELLS)) $(call corners,$(SAMPLE_CORNERS)) \
	    --liberty liberty --report reports/release-capacitance-check.md
	$(EMBERLIB) check-constraints $(call cells,$(LIBRARY_CELLS)) $(call corners,$(SAMPLE_CORNERS)) \
	    --liberty liberty --index liberty --points tests/cases/between-points.toml \
	    --report reports/release-constraint-check.md

# signoff of the release configuration on the committed files, and its summary; not part of CI
release-signoff: setup
	signoff run signoff/emberlib.toml
	$(EMBERLIB) report-signoff --report build/signoff/emberlib/report.json --commit $$(git rev-parse --short HEAD) \
	    --title "Signoff of the release configuration" --out reports/signoff-emberlib.md

# our tables against the kit's shipped Liberty per arc class, from the files of the last make release-signoff,
# with a picture a corner under build/reports/; not part of CI
KIT_CORNERS := slow_1p08V_125C
kit-comparison: setup
	$(EMBERLIB) kit-comparison $(call corners,$(KIT_CORNERS)) --signoff build/signoff/emberlib \
	    --pictures build/reports --out reports/kit-comparison.md

unit: setup
	PYTHONPATH=$(CURDIR) $(PYTHON) -m pytest -q

signoff:
	signoff run signoff/sample.toml

# the committed summary of the last signoff run; not part of CI
report:
	$(EMBERLIB) report-signoff --commit $$(git rev-parse --short HEAD) --out reports/signoff-sample.md

pending:
	@echo "signoff/pending (what is not built or not met yet):"
	@sed 's/^/  /' signoff/pending

# the pending list is printed first, so CI shows it whatever fails later
test: setup
	@for stage in pending unit sample check map signoff; do \
	    echo "[$$(date +%T)] make $$stage"; \
	    $(MAKE) --no-print-directory $$stage || exit 1; \
	done; echo "[$$(date +%T)] make test done"

clean:
	rm -rf build
