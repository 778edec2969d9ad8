# ----------------------------------------------------------------------------
# Makefile : gouldr build, tests and sign-off
# ----------------------------------------------------------------------------

PYTHON       ?= python3
HDL21_PYTHON ?= python3
VENV         := .venv
HDL21_VENV   := .venv-hdl21
BUILD        := build
PLAIN        ?= 0
TEST_JOBS    ?= 2
PYTEST       := $(VENV)/bin/python -m pytest -q -n $(TEST_JOBS) --dist loadgroup

ifeq ($(PLAIN),1)
NETLIST_RUN  := $(VENV)/bin/python -m gouldr netlist --plain
else
NETLIST_RUN  := $(HDL21_VENV)/bin/python -m gouldr netlist
NETLIST_DEPS := $(HDL21_VENV)/.ready
endif

.PHONY: all size mismatch netlist layout reference benches test test-build signoff check clean

# ============================================================================
# Build
# ============================================================================

all: netlist layout

size: $(VENV)/.ready
	$(VENV)/bin/python -m gouldr size

mismatch: $(VENV)/.ready
	$(VENV)/bin/python -m gouldr mismatch

netlist: $(VENV)/.ready $(NETLIST_DEPS)
	$(NETLIST_RUN)

layout: $(VENV)/.ready
	$(VENV)/bin/python -m gouldr layout

benches: $(VENV)/.ready
	$(VENV)/bin/python -m gouldr benches

reference: $(HDL21_VENV)/.ready
	$(HDL21_VENV)/bin/python -m gouldr reference

# ============================================================================
# Environments
# ============================================================================

$(VENV)/.ready: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# Hdl21 7.0 does not install on Python 3.13 or later, so stop rather than
# fall back to plain SPICE without saying so.
$(HDL21_VENV)/.ready: pyproject.toml
	@$(HDL21_PYTHON) -c 'import sys; sys.exit(sys.version_info >= (3, 13))' || { \
	  echo "error: Hdl21 7.0 needs Python below 3.13, and $(HDL21_PYTHON) is $$($(HDL21_PYTHON) -V 2>&1)."; \
	  echo "       Give another with HDL21_PYTHON=..., or write plain SPICE with PLAIN=1."; exit 1; }
	$(HDL21_PYTHON) -m venv $(HDL21_VENV)
	$(HDL21_VENV)/bin/pip install --quiet -e '.[hdl21]'
	touch $@

# ============================================================================
# Checks
# ============================================================================

# Each worker runs one test at a time with its own tmp folders, and tests
# that share one run carry one xdist_group, which keeps them on one worker.
test: all
	$(PYTEST)

test-build: all
	$(PYTEST) -m "not signoff_run"

# Both verdicts print before either one fails the target. The schematic step
# run of gouldr_dac8 at ss is the settling figure that the tool's estimate is
# held to, because the sign-off simulates the extracted block.
signoff: all
	@echo "Netlist path: $$(cat $(BUILD)/netlist/path.txt)"
	status=0; \
	signoff run signoff/dac8.toml || status=1; \
	signoff run signoff/dac6.toml || status=1; \
	signoff sim signoff/dac8.toml step --corner ss --schematic || status=1; \
	echo; echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

# The tests marked signoff_run read the runs that sign-off leaves, so they
# follow it. The rest go first and fail in minutes rather than after the
# sign-off. Beside the sign-off they would gain nothing on two cores, which
# its own parallel runs already fill.
check: test-build signoff
	$(PYTEST) -m signoff_run

clean:
	rm -rf $(BUILD)
