# forge-slices: the single entry point.
#   make setup   install everything on a fresh machine (idempotent)
#   make         build every lab's reference, grade it, regenerate its views, print the table
#                (a run of all labs also rebuilds the library views in lib/)
#   make libviews  rebuild lib/ (one Liberty per corner, one LEF, one Verilog) from the committed per-cell views
#   make test    the landing check (pytest)
#   make grade CELL=fs_c2mos_n GDS=student.gds   (or LAB=lab02_c2mos/fs_c2mos_n, or LAB=lab01: a prefix naming one cell)
#              [ARGS="--report DIR --gradescope results.json --keep DIR --json"]
#   make grade-all CELL=fs_c2mos_n DIR=submissions/   grade a folder of student GDS files (grades.csv)
#   make release VERSION=x.y.z   tag a release (refused while `make unmet` lists anything)
#   make unmet   the computed list: docs/unmet.md's measured rows, the specification not yet built, stale rows
#   make handout LAB=lab02   what a student is handed (build/handout/<lab>/); make handouts for all
#   make schematics          redraw every cell's xschem schematic and symbol from its CDL and check them
VENV := .venv
PY := $(VENV)/bin/python

.PHONY: all setup test libviews grade grade-all release unmet handout handouts schematics pcellfit clean
all: $(PY)
	$(PY) -m forge.build $(LABS)

setup:
	bash scripts/setup.sh

$(PY):
	bash scripts/setup.sh

test: $(PY)
	$(PY) -m pytest -q -rA tests

libviews: $(PY)
	$(PY) -m forge.libviews

grade: $(PY)
	@test -n "$(LAB)$(CELL)" -a -n "$(GDS)" || { echo "usage: make grade CELL=fs_c2mos_n GDS=path/to/student.gds (or LAB=lab02_c2mos/fs_c2mos_n)"; exit 2; }
	@$(PY) -m forge.grading "$(or $(CELL),$(LAB))" "$(abspath $(GDS))" $(ARGS)

grade-all: $(PY)
	@test -n "$(LAB)" -a -n "$(DIR)" || { echo "usage: make grade-all CELL=fs_c2mos_n DIR=submissions/ [OUT=dir] [SLURM=1]"; exit 2; }
	$(PY) -m forge.gradeall "$(LAB)" "$(abspath $(DIR))" $(if $(OUT),--out "$(abspath $(OUT))") $(if $(SLURM),--slurm)

unmet: $(PY)
	@$(PY) -m forge.unmet

release: $(PY)
	@test -n "$(VERSION)" || { echo "usage: make release VERSION=x.y.z"; exit 2; }
	@$(PY) -m forge.unmet --require-empty
	@git diff --quiet && git diff --cached --quiet || { echo "release refused: uncommitted changes" >&2; exit 1; }
	$(if $(DRY_RUN),@echo "would tag v$(VERSION)",git tag -a "v$(VERSION)" -m "forge-slices $(VERSION)")

handout: $(PY)
	@test -n "$(LAB)" || { echo "usage: make handout LAB=lab02 (a lab name prefix)"; exit 2; }
	$(PY) -m forge.handout $(if $(HANDOUT_OUT),--out $(HANDOUT_OUT)) $(LAB)

handouts: $(PY)
	$(PY) -m forge.handout $(if $(HANDOUT_OUT),--out $(HANDOUT_OUT))

schematics: $(PY)
	$(PY) -m forge.schematic

pcellfit: $(PY)
	$(PY) -m forge.pcellfit

clean:
	rm -rf build
