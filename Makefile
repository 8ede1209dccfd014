PYTHON := build/venv/bin/python
CONFIG := signoff/laiquad.toml
ARRAY_CONFIG := signoff/trim_array.toml

.PHONY: all venv tables test trim layout extracted signoff ci crossings running samples plots datasheet iip2 iip2_controlled clean

all: test signoff

venv: $(PYTHON)

$(PYTHON):
	python3 -m venv build/venv
	$(PYTHON) -m pip install --quiet --no-cache-dir numpy pytest gdstk matplotlib

tables: venv
	$(PYTHON) -m laiquad.tables

test: venv
	$(PYTHON) -m pytest -q tests

trim: venv
	signoff sim $(CONFIG) trim --corner tt

layout: venv
	$(PYTHON) layout/trim_array.py

extracted: layout
	signoff extract signoff/trim_array.toml laiquad_trim_array -D merged=
	$(PYTHON) -m laiquad.merge_fingers build/extracted/laiquad_trim_array.spice \
		build/extracted/laiquad_trim_array_merged.spice

signoff: venv extracted
	signoff run $(ARRAY_CONFIG)
	signoff run $(CONFIG)

# once, outside CI: the shortest bench of each block and the ripple bench at the crossings, written to doc/crossings.md
crossings: venv build/extracted/laiquad_trim_array_merged.spice
	bash bench/crossings.sh

# once, outside CI: the trim's short records against a long one at ss_cold, written to doc/running.md
running: venv extracted
	bash bench/running.sh

# once, outside CI: the trim bench over many fixed-seed samples at tt, written to doc/samples.md
SAMPLES := 100
JOBS := 4
SAMPLES_RUN := build/samples
SAMPLES_COMMAND = signoff sim $(CONFIG) trim --corner tt --samples $(SAMPLES) -j $(JOBS) --out $(SAMPLES_RUN)

samples: venv build/extracted/laiquad_trim_array_merged.spice
	$(SAMPLES_COMMAND) > $(SAMPLES_RUN).log 2>&1; echo "exit status $$?" >> $(SAMPLES_RUN).log
	$(PYTHON) -m laiquad.samples $(SAMPLES_RUN) --count $(SAMPLES) --log $(SAMPLES_RUN).log \
		--commit $$(git describe --always --dirty --abbrev=7) --command "$(SAMPLES_COMMAND)"

build/extracted/laiquad_trim_array_merged.spice:
	$(MAKE) extracted

build/gds/laiquad_trim_array.gds:
	$(MAKE) layout

# the short runs the plots need go to build/plots, or PLOTS_RUN names a folder that holds them
PLOTS_RUN :=
plots: venv build/gds/laiquad_trim_array.gds build/extracted/laiquad_trim_array_merged.spice
	$(PYTHON) layout/plot_trim_array.py
	$(PYTHON) -m laiquad.plots $(if $(PLOTS_RUN),--run $(PLOTS_RUN)) --samples $(SAMPLES_RUN)

# RUN holds spec/values.csv, or folders that do (build/signoff after signoff run), made on COMMIT
datasheet: venv
	@test -n "$(RUN)" -a -n "$(COMMIT)" || { echo "make datasheet RUN=folder COMMIT=hash" >&2; exit 1; }
	$(PYTHON) -m laiquad.datasheet --commit $(COMMIT) $(if $(ABOUT),--about "$(ABOUT)") $(RUN)

# once, outside CI: two-tone iip2 of one mismatch sample on transistors beside the model, written to doc/iip2.md
iip2: venv extracted
	bash bench/iip2.sh sample

# once, outside CI: two-tone iip2 of the controlled cases (floor, code steps, the load's mismatch alone), written to doc/iip2_controlled.md
iip2_controlled: venv extracted
	bash bench/iip2.sh controlled

ci: tables test signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build spec
