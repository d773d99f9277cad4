# zicel: `make library` builds and signs off every cell and regenerates the views;
# `make test` runs the sign-off tests (what .ci/run calls).
PYTHON ?= python3
JOBS   ?= $(shell nproc)
export PDK := ihp-sg13g2
export ZICEL_JOBS := $(JOBS)

.PHONY: install library views block orfs librelane tau test clean

install:
	$(PYTHON) -m pip install -q -e .

library: install
	zicel gen all
	zicel drc all
	zicel lvs all
	zicel pins all
	zicel tdeck all
	zicel pex all
	zicel hold all --corner tt --extracted
	zicel hold all --corner ss --extracted
	zicel hold all --corner tt
	zicel hold all --corner ss
	zicel xor all
	zicel faults all
	zicel report
	$(MAKE) views

# committed views: LEF, Verilog, Liberty at three corners, then OpenSTA on them
views: install
	zicel lef
	zicel verilog
	zicel lib --corner tt
	zicel lib --corner ss
	zicel lib --corner ff
	zicel sta

block: install
	zicel block muller8

# the users' own flows: ORFS on platform/zicel_hv, LibreLane (its own venv, LIBRELANE_VERSION)
LIBRELANE_VERSION ?= 3.0.12
.venv-librelane/bin/librelane:
	$(PYTHON) -m venv .venv-librelane
	.venv-librelane/bin/pip install -q librelane==$(LIBRELANE_VERSION)

orfs: install
	zicel orfs muller8

librelane: install .venv-librelane/bin/librelane
	zicel librelane muller8

tau: install
	zicel tau all

test: install .venv-librelane/bin/librelane
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

clean:
	rm -rf build
