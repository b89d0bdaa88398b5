# forge-slices: the single entry point.
#   make setup   install everything on a fresh machine (idempotent)
#   make         build every lab's reference, grade it, regenerate its views, print the table
#   make test    the landing check (pytest)
#   make grade LAB=lab01 GDS=student.gds
#   make handout LAB=lab02   what a student is handed (build/handout/<lab>/); make handouts for all
#   make schematics          redraw every cell's xschem schematic and symbol from its CDL and check them
VENV := .venv
PY := $(VENV)/bin/python

.PHONY: all setup test grade handout handouts schematics pcellfit clean
all: $(PY)
	$(PY) -m forge.build $(LABS)

setup:
	bash scripts/setup.sh

$(PY):
	bash scripts/setup.sh

test: $(PY)
	$(PY) -m pytest -q -rA tests

grade: $(PY)
	@test -n "$(LAB)" -a -n "$(GDS)" || { echo "usage: make grade LAB=lab01 GDS=path/to/student.gds"; exit 2; }
	$(PY) labs/$(LAB)_*/checker.py "$(abspath $(GDS))"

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
