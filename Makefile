# forge-slices: the single entry point.
#   make setup   install everything on a fresh machine (idempotent)
#   make         build every lab's reference, grade it, regenerate its views, print the table
#   make test    the landing check (pytest)
#   make grade CELL=fs_c2mos_n GDS=student.gds   (or LAB=lab02_c2mos/fs_c2mos_n, or LAB=lab01: a prefix naming one cell)
#              [ARGS="--report DIR --gradescope results.json --keep DIR --json"]
VENV := .venv
PY := $(VENV)/bin/python

.PHONY: all setup test grade clean
all: $(PY)
	$(PY) -m forge.build $(LABS)

setup:
	bash scripts/setup.sh

$(PY):
	bash scripts/setup.sh

test: $(PY)
	$(PY) -m pytest -q -rA tests

grade: $(PY)
	@test -n "$(LAB)$(CELL)" -a -n "$(GDS)" || { echo "usage: make grade CELL=fs_c2mos_n GDS=path/to/student.gds (or LAB=lab02_c2mos/fs_c2mos_n)"; exit 2; }
	@$(PY) -m forge.grading "$(or $(CELL),$(LAB))" "$(abspath $(GDS))" $(ARGS)

clean:
	rm -rf build
