# ALEPS: pump5v netlist and layout, tests and sign-off

PYTHON ?= python3
VENV ?= .venv
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
MAGICRC = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
ALEPS = $(VENV)/bin/aleps
CONFIG = signoff/pump5v.toml
POINT = specs/pump5v_point.toml

.PHONY: all install netlist layout guard test extract signoff check lock clean

all: netlist layout

install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

netlist: install
	$(ALEPS) netlist

# Magic reads the kit's generators from the rc file; the log is kept under build/.
# The netlist is written too: LVS reads its schematic from build/netlist, and one older
# than the layout fails LVS for no fault in the layout.
layout: netlist
	rm -rf build/layout
	$(ALEPS) layout
	cd build/layout && for cell in pump5v_stage pump5v_core pump5v_clock; do \
		magic -dnull -noconsole -rcfile $(MAGICRC) $$cell.tcl > $$cell.log 2>&1 \
			|| { tail -20 $$cell.log; exit 1; }; \
		test -s $$cell.gds || exit 1; \
	done

# The p+ substrate ring of the built core, against the generator's own box
guard: install
	$(ALEPS) check-guard build/layout/pump5v_core.gds pump5v_core --point $(POINT)

test: install
	$(VENV)/bin/python -m pytest -q

# The clocked bench gets the clock cell from signoff and reads the core that signoff extract writes
extract: all
	signoff extract $(CONFIG) pump5v_core

signoff: extract
	signoff run $(CONFIG)

# Tests, the guard-ring check and sign-off all run; any failing fails the target
check: extract
	@status=0; \
	$(MAKE) --no-print-directory test || status=1; \
	$(MAKE) --no-print-directory guard || status=1; \
	signoff run $(CONFIG) || status=1; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
