SHELL := bash
VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := tt ss_cold ff_hot

.PHONY: cm-sweep crossings datasheet gds lo model-table model-test noise-edges picture tap-sweep test pytest signoff trim venv

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# the drawn core, never committed
gds: build/gds/core.gds

build/gds/core.gds: layout/core.py spice/*.sp $(VENV)/installed
	python layout/core.py

picture: build/gds/core.gds
	python layout/picture.py build/gds/core.gds doc/core_layout.png

lo: $(VENV)/installed
	signoff sim signoff/lo.toml function --corner tt

pytest: $(VENV)/installed
	python -m pytest -q tests

signoff: $(VENV)/installed build/gds/core.gds
	@mkdir -p build
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config | tee build/$$(basename $$config .toml).signoff.log; \
	  verdict=$$(tail -n 1 build/$$(basename $$config .toml).signoff.log); \
	  case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	echo "== simulator cpu of the command benches (plain decks print none)"; \
	find build/signoff -name command.log -print0 | xargs -0 -r grep -h '^sim_cpu_s = ' | \
	  awk '{ total += $$3; runs += 1 } END { printf "summed sim_cpu_s = %.0f over %d runs\n", total, runs }'; \
	exit $$status

test: build/gds/core.gds pytest signoff

# cal/cm_trim.csv: the trim code whose f_cm/f0 lies nearest 2.1, at every corner
trim: $(VENV)/installed
	python benches/trim_table.py $(CORNERS)

# runs/cm_sweep/tt.csv: common-gate sensitivity against f_cm/f0 beyond the trim range
cm-sweep: $(VENV)/installed
	python benches/cm_table.py

# runs/noise_edges/: noise figures and lines at each band's lowest, centre and highest code
noise-edges: $(VENV)/installed
	python benches/noise_edges_table.py $(CORNERS)

# runs/tap_sweep/tt.csv: trim code by f_cm/f0 and noise at tap returns of 20 to 400 pH
tap-sweep: $(VENV)/installed
	python benches/tap_table.py

# runs/crossings/, the block benches at the corners between the locked ones
crossings: $(VENV)/installed
	python benches/crossings_table.py

# the model's own testbench in Icarus
model-test:
	iverilog -g2012 -o build/lo_model_tb.vvp model/lo_model_tb.sv model/lo_model.sv
	vvp -n build/lo_model_tb.vvp | tee build/lo_model_tb.log
	grep -q '^lo_model_tb: pass' build/lo_model_tb.log

# runs/model/, the model bench's frequency against code at every corner
model-table: $(VENV)/installed
	python benches/model_table.py $(CORNERS)

# doc/*.png and doc/datasheet_figures.rst; the script names every input that is missing
comma := ,
empty :=
space := $(empty) $(empty)
MODEL_VALUES := $(subst $(space),$(comma),$(foreach corner,$(CORNERS),build/model/$(corner)/spec/values.csv))

datasheet: $(VENV)/installed
	python doc/plots.py --row-values model_frequency=$(MODEL_VALUES) \
	  --row-values-run "the model bench runs of make model-table (runs/model/)"
