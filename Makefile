PYTHON := build/venv/bin/python
CONFIG := signoff/laiquad.toml

.PHONY: all venv tables test trim signoff ci crossings clean

all: test signoff

venv: $(PYTHON)

$(PYTHON):
	python3 -m venv build/venv
	$(PYTHON) -m pip install --quiet --no-cache-dir numpy pytest

tables: venv
	$(PYTHON) -m laiquad.tables

test: venv
	$(PYTHON) -m pytest -q tests

trim: venv
	signoff sim $(CONFIG) trim --corner tt

signoff: venv
	signoff run $(CONFIG)

# once, outside CI: the shortest bench of each block at the crossings, written to doc/crossings.md
crossings: venv
	bash bench/crossings.sh

ci: tables test signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build spec
