# jabsizer: every step of the flow.  `make demo` and `make test` each set up
# the Python environment first, so either runs on a fresh machine.

PYTHON_BOOT ?= $(shell command -v python3.11 || command -v python3)
VENV        := .venv
PY          := $(VENV)/bin/python
DESIGN      := designs/classab_amp.toml
# Every sizing record: the amplifier's and the template test cells'.
RECORDS     := $(DESIGN) designs/templates.toml
SIGNOFF_CFG := signoff/classab_amp.toml
SPEC        := specs/classab_amp.toml
GDS_DIR     := build/gds
NETLIST_DIR ?= build/cells
# ngspice runs at a time while the tables build; empty is one a core.
LUT_JOBS    ?=
LUT_FLAGS   := $(if $(LUT_JOBS),--jobs $(LUT_JOBS))

.PHONY: setup lut lut-coarse lut-check stack gmid-plot levels size op startup benches bench-decks netlist cells layout images signoff check-predictions faults test demo clean

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON_BOOT) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

# Device tables into build/lut/: the full grid, and the coarse one that the
# tests read.  A current table is reused.
lut: setup
	$(PY) -m jabsizer lut $(DESIGN) $(LUT_FLAGS)

lut-coarse: setup
	$(PY) -m jabsizer lut $(DESIGN) --coarse $(LUT_FLAGS)

# The full tables against direct simulations, on and half a step off the grid.
lut-check: setup
	$(PY) -m jabsizer lut $(DESIGN) --check $(LUT_FLAGS)

# The output stage's DC stack at the 15 points, from the full tables and
# again from direct sweeps (docs/levels.md).
stack: setup
	$(PY) -m jabsizer lut $(DESIGN) --stack --direct $(LUT_FLAGS)

# docs/img/gmid.png (committed), from the full tables.
gmid-plot: setup
	$(PY) -m jabsizer lut $(DESIGN) --plot docs/img/gmid.png $(LUT_FLAGS)

# The DC level plan at the 15 points from the full tables, checked by the
# level_shifter and cmfb bench at each point and both resistor corners, and
# written into the sizing record's [levels] table (docs/levels.md).  Run
# `make cells` after it.
levels: setup
	$(PY) -m jabsizer levels $(SPEC) --design $(DESIGN) --bench --write $(LUT_FLAGS)

# Equation sizing of every block from the spec file, the full tables and the
# record's level plan: the sizing record, its predictions table, its schematics
# and docs/sizing-predictions.md.
size: setup
	$(PY) -m jabsizer size $(SPEC) --design $(DESIGN) --write --predictions docs/sizing-predictions.md $(LUT_FLAGS)
	$(MAKE) cells

# The sized amplifier's operating point at the 15 points, and the margins of
# its CM and differential loops there (docs/operating-point.md).
op: setup
	$(PY) -m jabsizer op $(SPEC) --design $(DESIGN) --probe $(LUT_FLAGS)

# The start-up prediction at the 15 points, from operating points of the cells and
# of a copy without the start-up device (tests/faults/no_startup.patch), and the
# device's disturbance of the running amplifier.
startup: setup
	$(PY) -m jabsizer startup $(SPEC) --design $(DESIGN) $(LUT_FLAGS)

# The benches that signoff runs (benches/*.sp), from the record and the spec file.
BENCH_DIR ?= build/benches
bench-decks: setup
	$(PY) -m jabsizer benches $(DESIGN) --spec $(SPEC) --out $(BENCH_DIR)

# Regenerate the committed decks after the record changes.
benches:
	$(MAKE) bench-decks BENCH_DIR=benches

# Schematics of the record's cells, written apart from the layout.  The
# committed copies in cells/ are what signoff's LVS reads; its [[rebuilt]]
# check holds them equal to a fresh build/cells/.
netlist: setup
	for r in $(RECORDS); do $(PY) -m jabsizer netlist $$r --out $(NETLIST_DIR) || exit 1; done

# Regenerate the committed schematics after the record changes.
cells:
	$(MAKE) netlist NETLIST_DIR=cells

layout: setup
	for r in $(RECORDS); do $(PY) -m jabsizer layout $$r --out $(GDS_DIR) || exit 1; done

# The layout pictures of docs/img (committed).
images: layout
	for r in $(RECORDS); do $(PY) -m jabsizer render $$r --gds $(GDS_DIR) --out docs/img || exit 1; done

signoff: netlist bench-decks layout
	signoff run $(SIGNOFF_CFG)

# Each planted fault that has a prediction, predicted from the full tables at
# the 15 points and measured with the loop bench on a patched copy of the cells.
faults: setup
	$(PY) -m jabsizer faults $(SPEC) --design $(DESIGN) --measure $(LUT_FLAGS)

# The predicted gain, unity-gain frequency and quiescent current against the
# last signoff run's figures and the tool's own loop runs at the 15 points.
# PAGE=docs/predictions.md also writes the table there.
PAGE ?=
check-predictions: setup
	$(PY) -m jabsizer check-predictions --spec $(SPEC) --design $(DESIGN) $(if $(PAGE),--page $(PAGE))

test: setup lut-coarse
	$(PY) -m pytest -q

# The main job on the embedded default record: today, every layout and
# netlist from source and the whole sign-off run.
demo: signoff

clean:
	rm -rf build
