# vireo-ladder entry points. The sign-off tool `signoff` and the kit's EDA tools (ngspice) must
# be on PATH; `make setup` installs the Python packages.
CONFIG  := signoff/vireo_ladder.toml
BENCH   ?= ac
CORNER  ?= tt
SAMPLES ?= 0
PYTHON  ?= python3

.PHONY: setup test sim signoff ci clean plots layout crossings model records logic flow

setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# the README's test command: the measurement code's tests
test:
	$(PYTHON) -m pytest -q tests

# one bench at one corner while designing, e.g. make sim BENCH=tran CORNER=ss_cold
# (no mismatch samples unless SAMPLES=N is given)
sim: layout model
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples $(SAMPLES)

# the drawn core, GDS under build/layout (CELLS="gm_cell" draws one cell)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout:
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null
	@for c in $${CELLS:-gm_cell cmfb_amp}; do test -s build/layout/$$c.gds || { echo "layout: no build/layout/$$c.gds"; exit 1; }; done

# the tuning controller: its Icarus bench, and the stock OpenROAD flow (build/flow, about 2 min)
logic:
	bash benches/logic/run.sh

flow:
	bash flow/run.sh

# the transconductor's Verilog-A model, compiled for ngspice (the model bench loads it)
model: build/model/vireo_gm.osdi

build/model/vireo_gm.osdi: model/vireo_gm.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# every check of every configuration, as CI runs it
signoff: layout model
	@for c in signoff/*.toml; do case $$c in *.limits.toml) ;; *) signoff run $$c || exit 1 ;; esac; done

ci:
	bash .ci/run

clean:
	rm -rf build

# the datasheet's plots (doc/plots/*.png) from fresh runs, and the core's layout
plots: layout model
	signoff sim $(CONFIG) ac --corner tt,ss_cold,ss_hot,ff_cold -j 1 --samples 0
	signoff sim $(CONFIG) noise --corner tt -j 1 --samples 0
	signoff sim $(CONFIG) hd3 --corner tt -j 1 --samples 0
	signoff sim $(CONFIG) cmfb --corner ff_cold -j 1 --samples 0
	signoff sim $(CONFIG) tran --corner tt -j 1 --samples 0
	signoff sim $(CONFIG) tune --corner tt -j 1 --samples 0
	$(PYTHON) scripts/plots.py
	$${PYTHON_EXE:-python3} scripts/layout_png.py

# each block's bench at the crossings of the ranges, outside CI; writes doc/crossings.md
crossings: layout
	$(PYTHON) scripts/crossings.py

# the long records on the model at tt, outside CI (about 20 min); writes doc/records.md
records: layout model
	$(PYTHON) scripts/records.py
