# forge-slices: the single entry point.
#   make setup   install everything on a fresh machine (idempotent)
#   make         build every lab's reference, grade it, regenerate its views, print the table
#   make test    the landing check (pytest)
#   make grade LAB=lab01 GDS=student.gds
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
	@test -n "$(LAB)" -a -n "$(GDS)" || { echo "usage: make grade LAB=lab01 GDS=path/to/student.gds"; exit 2; }
	$(PY) labs/$(LAB)_*/checker.py "$(abspath $(GDS))"

clean:
	rm -rf build
