# zipret7t: `make` builds the library (GDS into build/gds, views into lib/); `make test` signs it off.
PYTHON ?= python3.11
VENV   := .venv
PY     := $(VENV)/bin/python
NPROC  := $(shell nproc)
JOBS   ?= $(NPROC)
# make test: WORKERS pytest workers, each stage it runs with -j TEST_JOBS: at most nproc in all
# (8 cores: 4 x 2; 2 cores: 2 x 1)
WORKERS   ?= $(shell n=$(NPROC); echo $$(( n < 4 ? n : 4 )))
TEST_JOBS := $(shell echo $$(( $(NPROC) / $(WORKERS) > 1 ? $(NPROC) / $(WORKERS) : 1 )))
METER   = $(PY) -m zipret.meter
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A

.PHONY: release all lib drc lvs sim views proofs flops-compare size size-check bench-size bench-ci characterize liberty block block-accept test clean report compare
all: lib

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -c 'import sys; assert sys.version_info[:2] == (3, 11), "Python 3.11 needed, got " + sys.version'
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q -e .
	touch $@

lib: $(VENV)/.installed
	$(PY) -m zipret.build

# sign-off steps (pytest calls these); each writes build/signoff/<step>.json and, through the meter,
# its CPU, wall time and ngspice runs to build/signoff/<step>.cost.json
drc lvs sim views: $(VENV)/.installed
	$(METER) $@ -- $(PY) -m zipret.signoff $@ -j $(JOBS)

# proof benches: scan chain, retention, must-fail copies (build/signoff/proofs.json)
proofs: $(VENV)/.installed
	$(METER) $@ -- $(PY) -m zipret.sim.proofs -j $(JOBS)

# the flops beside sdfxtp_1/dfxtp_1 at the six proof points: reports/compare.md (needs `make proofs`)
flops-compare: $(VENV)/.installed
	$(PY) -m zipret.sim.compare -j $(JOBS)
	$(PY) -m zipret.sim.compare report
	$(PY) -m zipret.sim.breakdown -j $(JOBS)

# the sizing loop -> reports/pareto.{md,csv,png}; CI reruns its first SIZE_CHECK rows
SIZE_BUDGET ?= 24
SIZE_BATCH  ?= 8
SIZE_CHECK  ?= 2
size: $(VENV)/.installed
	$(PY) -m zipret.sizing.loop --budget $(SIZE_BUDGET) --batch $(SIZE_BATCH) -j $(JOBS)
size-check: $(VENV)/.installed
	$(METER) $@ -- $(PY) -m zipret.sizing.loop --check --budget $(SIZE_CHECK) --batch $(SIZE_BATCH) -j $(JOBS)
bench-size: $(VENV)/.installed
	$(PY) -m zipret.sizing.loop --bench -j $(JOBS)

# Liberty by the project's characterizer (lib/zipret7t__<corner>.lib); `liberty` re-characterizes
# into build/char/lib, compares, has OpenSTA and Yosys read each file and re-simulates one arc a cell
characterize: $(VENV)/.installed
	$(PY) -m zipret.characterize.run -j $(JOBS)
liberty: $(VENV)/.installed
	$(METER) $@ -- $(PY) -m zipret.characterize.check -j $(JOBS)

# the block (OpenROAD place and route, merged GDS, DRC/LVS/STA) -> build/block/block.json. Not yet
# in `make test`: the block does not route (cell pin access, rail contacts; see README)
block: $(VENV)/.installed
	$(PY) -m zipret.block -j $(JOBS)
block-accept: $(VENV)/.installed
	$(PY) -m pytest -q zipret/block/acceptance_test.py

# the cost of each stage, then the unmet list (targets.toml against this run's files) last, pass or fail
test: $(VENV)/.installed
	JOBS=$(TEST_JOBS) $(METER) test -- $(PY) -m pytest -q -n $(WORKERS) --dist loadgroup --durations=0 tests; \
	rc=$$?; $(METER) report; $(PY) -m zipret.unmet; exit $$rc

# benchmark: `make test` in a clean clone of HEAD (build/bench-ci), its CPU, wall time and ngspice
# runs per stage into reports/ci-cost.md
bench-ci: $(VENV)/.installed
	rm -rf build/bench-ci && mkdir -p build/bench-ci && git clone -q . build/bench-ci/main
	$(MAKE) -C build/bench-ci/main test; rc=$$?; \
	$(METER) report --root build/bench-ci/main --out reports/ci-cost.md; exit $$rc

# a release only with an empty unmet list (reports/unmet.md of the last `make test`)
release: $(VENV)/.installed
	$(PY) -m zipret.unmet --release
	git tag -a v$$($(PY) -c 'import tomllib; print(tomllib.load(open("pyproject.toml", "rb"))["project"]["version"])') -m "zipret7t release"

# short reports (committed): sign-off table after `make test`, delays against the kit
report: $(VENV)/.installed
	$(PY) -m zipret.report
compare: $(VENV)/.installed
	$(PY) -m zipret.report delay

clean:
	rm -rf build
