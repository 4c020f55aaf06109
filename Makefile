VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all trim test check model layout plots crossings modes records clean

all: check

$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

# PRODUCTION TRIM AT TT, 27 C AND 1.8 V
TRIM_RUN := build/signoff/fantrace.sim.trim/spec/trim

trim: $(VENV)/ready
	signoff sim signoff/fantrace.toml trim --corner tt --samples 0 --at temp=27 --at vdd=1.8
	@cat $(TRIM_RUN)/tt_temp_27*_vdd_1.8/command.log

# UNIT TESTS
# The views test reads the macro's LEF, so the layout is drawn before the tests run.
test: $(VENV)/ready build/fantrace.lef
	python3 -m pytest -q -p no:cacheprovider tests

# GENERATED NETLISTS
build/ip/fantrace_trimdac.spice: ip/make_trimdac.py
	mkdir -p build/ip
	python3 ip/make_trimdac.py > $@

# VERILOG-A MODEL
build/fantrace.osdi: model/fantrace.va
	mkdir -p build
	openvaf $< -o $@

model: build/fantrace.osdi

# LAYOUTS
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3
LEAF_GDS := build/fantrace_opamp.gds build/fantrace_bias.gds build/fantrace_gain.gds build/fantrace_leadoff.gds

# Magic in batch mode exits 0 after a Tcl error, so the old layout is removed first and the log is read.
build/%.gds: layout/%.tcl layout/primitives.tcl
	mkdir -p build
	rm -f $@
	$(MAGIC) $< > build/$*.magic.log 2>&1 || { tail -20 build/$*.magic.log; exit 1; }
	! grep -n "^Error" build/$*.magic.log
	test -s $@

doc/layout.png: build/fantrace_opamp.gds doc/layout_picture.py
	$(PYTHON_EXE) doc/layout_picture.py $< $@

doc/bias_layout.png: build/fantrace_bias.gds doc/layout_picture.py
	$(PYTHON_EXE) doc/layout_picture.py $< $@

doc/gain_layout.png: build/fantrace_gain.gds doc/layout_picture.py
	$(PYTHON_EXE) doc/layout_picture.py $< $@

doc/leadoff_layout.png: build/fantrace_leadoff.gds doc/layout_picture.py
	$(PYTHON_EXE) doc/layout_picture.py $< $@

# The top cell reads its children's GDS, and Magic writes its LEF in the same run.
build/fantrace.gds: $(LEAF_GDS)
build/fantrace.lef: build/fantrace.gds

doc/macro_layout.png: build/fantrace.gds doc/layout_picture.py
	$(PYTHON_EXE) doc/layout_picture.py $< $@

layout: build/fantrace.gds doc/layout.png doc/bias_layout.png doc/gain_layout.png doc/leadoff_layout.png doc/macro_layout.png

# TESTS THEN SIGN-OFF
check: test build/ip/fantrace_trimdac.spice build/fantrace.gds build/fantrace.osdi
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# DATASHEET PLOTS, OUTSIDE CI
plots: $(VENV)/ready build/fantrace.osdi $(LEAF_GDS)
	pip install --quiet --no-cache-dir -r requirements-plots.txt
	signoff sim signoff/fantrace.toml curves --corner tt
	signoff sim signoff/fantrace.toml model --corner tt
	signoff sim signoff/fantrace.toml wake --corner tt
	signoff sim signoff/fantrace.toml leadoff --corner tt
	python3 doc/plots.py

# CROSSINGS OF THE RANGES, OUTSIDE CI
crossings: $(VENV)/ready $(LEAF_GDS)
	python3 -m fantrace.crossings

# MODE CHANGES, OUTSIDE CI
modes: $(VENV)/ready $(LEAF_GDS)
	python3 -m fantrace.modes

# LONG RECORDS ON THE MODEL, OUTSIDE CI
# The card comes from the model bench at tt, on the extracted op amp.
MODEL_RUN := build/signoff/fantrace.sim.model/spec/model/tt

records: $(VENV)/ready build/fantrace.osdi $(LEAF_GDS)
	pip install --quiet --no-cache-dir -r requirements-plots.txt
	signoff sim signoff/fantrace.toml model --corner tt
	cp $(MODEL_RUN)/fantrace_model.spice model/fantrace_tt.spice
	python3 -m fantrace.records trim model/fantrace_tt.spice build/fantrace.osdi doc/records --runs build/records
	python3 -m fantrace.records ecg model/fantrace_tt.spice build/fantrace.osdi doc/records --runs build/records

clean:
	rm -rf build $(VENV)
