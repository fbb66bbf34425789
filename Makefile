# enkdoubler20 build and check targets
CONFIG := signoff/enkdoubler20.toml
PYTHON ?= python3

.PHONY: all check test tables layout layout-png signoff top sizing lock clean crossings

all: check

# the test command: unit tests, then sign-off on every configuration
check: test tables layout
	set -e; for config in signoff/*.toml; do case "$$config" in *.limits.toml) continue;; esac; signoff run "$$config"; done

# unit tests of the measurement code
test:
	$(PYTHON) -m pytest -q

# every row at every corner, with the mismatch samples and the planted fault
signoff:
	signoff run $(CONFIG)

# main job: the top bench at the typical corner, with the spur table
top:
	signoff sim $(CONFIG) top --corner tt

# drawn core: the trim DAC cell, the kit PCells one at a time, then the core cell
layout:
	$(PYTHON) layout/trimdac.py
	$(PYTHON) layout/core.py pcells
	$(PYTHON) layout/core.py

# datasheet curves from the folders of a whole sign-off run, into doc/img
RUN ?= build/signoff/enkdoubler20

.PHONY: datasheet-plots
datasheet-plots:
	$(PYTHON) doc/plots.py $(RUN) --model build/records/model_band.csv

# model records too long for CI: 2f0 and quadrature over 9 to 11 GHz and the trim yield of
# 10,000 dies, into doc/model-band.md and doc/trim-yield.md (model bench at five corners on 3 jobs)
.PHONY: model-records
model-records:
	$(PYTHON) benches/records.py --run $(RUN)

# picture of the drawn core for the documents
layout-png: layout
	klayout -zz -r layout/plot.py -rd gds=build/gds/core.gds -rd png=doc/img/core_layout.png -rd size=600

# device tables (npn13G2 and sg13_hv) from ngspice sweeps: tables rebuilds them into
# build/sizing for sign-off to compare, sizing rewrites the committed ones
tables:
	$(PYTHON) sizing/sweep.py --jobs 2 --out build/sizing

sizing:
	$(PYTHON) sizing/sweep.py --jobs 2

lock:
	signoff lock

# each block's short bench at the crossings of the ranges, written to doc/crossings.md
crossings:
	$(PYTHON) benches/crossings.py --jobs 4

clean:
	rm -rf build spec

# SAR code of the trim bench against a full sweep of every code, samples 1, 3 and 9 at tt;
# outside CI (about 80 minutes on 3 jobs on the extracted core), the result goes to doc/trim-compare.md
.PHONY: trim-compare
trim-compare:
	$(PYTHON) benches/trim_compare.py
