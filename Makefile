# gallerycells build

PYTHON ?= python3
JOBS ?= $(shell nproc)
VENV := .venv
export PYTHONPATH := $(CURDIR)/src

.PHONY: all layout symbols test signoff clean

all: layout

# Build every cell of the block tables into build/
layout:
	$(PYTHON) -m gallerycells.build --out build -j $(JOBS)

# Refresh the committed symbols from the last build
symbols: layout
	cp build/xschem/*.sym xschem/primitives/

$(VENV)/done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --upgrade pip
	$(VENV)/bin/python -m pip install --quiet -e .
	touch $@

test: $(VENV)/done
	$(VENV)/bin/python -m pytest -q

signoff: $(VENV)/done layout
	signoff run signoff/gc_qmeter.toml -j $(JOBS)

clean:
	rm -rf build
