PYTHON ?= python3
CONFIG := signoff/sc_lowpass.toml

.PHONY: deps tables core check-core unit signoff test filter crossings clean

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# sizing tables from ngspice sweeps
tables:
	$(PYTHON) -m sclp.gmid --out build/tables
	$(PYTHON) -m sclp.delay_tables

# unit capacitors of sc_core from the counts table
core:
	$(PYTHON) -m sclp.capacitors

check-core:
	$(PYTHON) -m sclp.capacitors --check

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# the project's test command, as run by CI
test: tables check-core unit
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "pending (signoff/pending):"; cat signoff/pending; exit $$status

# the whole filter at the typical corner, figures only
JOBS ?= 4
filter: deps
	signoff sim $(CONFIG) filter_1k filter_stop --corner tt --samples 0 -j $(JOBS) --out build/filter

# block benches at the crossings of the specification's ranges, run by hand and never by CI
CROSSINGS := ss_cold ff_hot_low ss_bcs ff_wcs
crossings: deps
	@status=0; for corner in $(CROSSINGS); do \
	  signoff sim bench/crossings.toml ota_loop bias_startup clkgen_timing --corner $$corner -j $(JOBS) \
	    --out build/crossings/$$corner || status=$$?; \
	done; \
	for corner in $(CROSSINGS); do echo "$$corner"; cat build/crossings/$$corner/spec/table.md; done; \
	exit $$status

clean:
	rm -rf build
