SHELL := /bin/bash
VENV := .venv
BIN := $(VENV)/bin
KITS := $(patsubst signoff/%.toml,%,$(filter-out %.limits.toml,$(wildcard signoff/*.toml)))

.PHONY: all build test pending clean

all: build

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

build: $(VENV)/installed
	time $(BIN)/flatnetdrive build

test: build
	time $(BIN)/flatnetdrive outcap
	time $(BIN)/python -m pytest -q
	for kit in $(KITS); do time signoff run signoff/$$kit.toml || exit 1; done

pending: $(VENV)/installed
	$(BIN)/flatnetdrive pending

clean:
	rm -rf build
