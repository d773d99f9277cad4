# zicel: `make library` builds and signs off every cell and regenerates the views;
# `make test` runs the sign-off tests (what .ci/run calls).
# Everything runs in the project's own virtual environment (.venv, made from PYTHON
# with the system's site packages: klayout, PyYAML, pytest), so two clones never
# re-point each other's install.
PYTHON ?= python3
VENV   ?= .venv
JOBS   ?= $(shell nproc)
export PDK := ihp-sg13g2
export ZICEL_JOBS := $(JOBS)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: install library views datasheet block ring large density orfs librelane tau studies test ci-report clean

$(VENV)/bin/python:
	$(PYTHON) -m venv --system-site-packages $(VENV)

# zicel runs from this checkout: a .pth file and a `zicel` launcher in the venv (what an
# editable install makes, without needing a build backend or `wheel`); the registry is asked
# only for the imported packages the base Python lacks (PyYAML, klayout, pytest)
install: $(VENV)/bin/python
	$(VENV)/bin/python -c "import yaml" 2>/dev/null || $(VENV)/bin/python -m pip install -q "PyYAML>=6"
	$(VENV)/bin/python -c "import klayout.db" 2>/dev/null || $(VENV)/bin/python -m pip install -q "klayout>=0.30"
	$(VENV)/bin/python -c "import pytest" 2>/dev/null || $(VENV)/bin/python -m pip install -q "pytest>=7"
	$(VENV)/bin/python -c "import sysconfig; open(sysconfig.get_paths()['purelib'] + '/zicel.pth', 'w').write('$(CURDIR)\n')"
	printf '#!$(CURDIR)/$(VENV)/bin/python\nimport sys\nfrom zicel.cli import main\nsys.exit(main())\n' > $(VENV)/bin/zicel
	chmod +x $(VENV)/bin/zicel

library: install
	zicel gen all
	zicel drc all
	zicel lvs all
	zicel pins all
	zicel tdeck all
	zicel pex all
	for c in tt ss ff; do zicel hold all --corner $$c --extracted && zicel hold all --corner $$c || exit 1; done
	zicel xor all
	zicel show all
	zicel faults all
	zicel report
	$(MAKE) views

# committed views: LEF, Verilog, Liberty at the seven corners of zicel/corners.py, then OpenSTA on them
views: install
	zicel lef
	zicel verilog
	for c in tt ss ff tt_m40 tt_125 fs sf; do zicel lib --corner $$c || exit 1; done
	zicel sta
	zicel datasheet all

# docs/cells: one datasheet per cell from the tables, reports/cells/*.png, lib/*.lib and the tau results
datasheet: install
	zicel datasheet all

block: install
	zicel block muller8
	zicel block fifo8
	zicel block arb2

# the Muller ring of each topology through its divider, at tt / ss / ff -> reports/ring.md, reports/ring.svg
ring: install
	zicel ring all

# blocks of a user's scale (issue 18), generated from blocks/NAME/block.yaml: hs1k is routed by
# `make test` (tests/test_large_block.py); `make large` regenerates the sources and routes the rest;
# `make density` routes hs1k at rising utilisation (OpenROAD alone) -> reports/density.md
LARGE ?= hs1k hs3k
large: install
	for b in $(LARGE); do zicel generate $$b && zicel block $$b || exit 1; done

density: install
	zicel sweep hs1k 0.80,0.84,0.88,0.90,0.92,0.93,0.94,0.95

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
	zicel tau MUTEX --corner tt,ss,ff

# the design studies behind the sizing choices in the tables (reports/sizing.md, cma_2xw.md, c4.md, datapath.md)
studies: install
	zicel study sizing
	zicel study cma2xw
	zicel study c4
	zicel study datapath
	zicel study drives

test: install .venv-librelane/bin/librelane
	$(VENV)/bin/python -m pytest -q -p no:cacheprovider tests

# reports/ci.md: the stage times of the last full `make test` (build/ci.md, which the run writes
# when every test file ran; the run itself rewrites no tracked file)
ci-report:
	@test -f build/ci.md || { echo "build/ci.md missing: run make test (every test file) first"; exit 1; }
	cp build/ci.md reports/ci.md

clean:
	rm -rf build $(VENV) .venv-librelane
