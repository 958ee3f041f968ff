# jabsizer: every step of the flow.  `make demo` and `make test` each set up
# the Python environment first, so either runs on a fresh machine.

PYTHON_BOOT ?= $(shell command -v python3.11 || command -v python3)
VENV        := .venv
PY          := $(VENV)/bin/python
DESIGN      := designs/classab_amp.toml
# Every sizing record: the amplifier's and the template test cells'.
RECORDS     := $(DESIGN) designs/templates.toml
SIGNOFF_CFG := signoff/classab_amp.toml
GDS_DIR     := build/gds
NETLIST_DIR ?= build/cells

.PHONY: setup netlist cells layout images signoff test demo clean

setup: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON_BOOT) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e ".[test]"
	touch $@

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

signoff: netlist layout
	signoff run $(SIGNOFF_CFG)

test: setup
	$(PY) -m pytest -q

# The main job on the embedded default record: today, every layout and
# netlist from source and the whole sign-off run.
demo: signoff

clean:
	rm -rf build
