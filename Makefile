VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all trim test check plots clean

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
test: $(VENV)/ready
	python3 -m pytest -q -p no:cacheprovider tests

# GENERATED NETLISTS
build/ip/fantrace_trimdac.spice: ip/make_trimdac.py
	mkdir -p build/ip
	python3 ip/make_trimdac.py > $@

# TESTS THEN SIGN-OFF
check: test build/ip/fantrace_trimdac.spice
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# DATASHEET PLOTS, OUTSIDE CI
plots: $(VENV)/ready
	pip install --quiet --no-cache-dir -r requirements-plots.txt
	signoff sim signoff/fantrace.toml curves --corner tt
	python3 doc/plots.py

clean:
	rm -rf build $(VENV)
