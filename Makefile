# ------------------------------------------------------------------------------------------
# Makefile  Erdix layout, benches and sign-off
# ------------------------------------------------------------------------------------------
SHELL    := /bin/bash
CONFIG   := signoff/erdix.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES  := steps sparam compression idle powerdown wake_gain model \
            steps_900 sparam_900 compression_900 model_900
JOBS     ?= $(shell nproc)
KIT       = $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
MAGICRC   = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: sim test pytest check-kit layout crossings plots

# ------------------------------------------------------------------------------------------
# Tools and kit
# ------------------------------------------------------------------------------------------
check-kit:
	@if [ -z "$(PDK_ROOT)" ]; then echo "make: PDK_ROOT is not set; point it at the folder that holds sky130A" >&2; exit 1; fi
	@if [ ! -f "$(KIT)" ]; then echo "make: the SKY130 kit is missing: no $(KIT)" >&2; exit 1; fi
	@for tool in signoff ngspice magic netgen klayout; do \
	  command -v $$tool >/dev/null || { echo "make: $$tool is not on PATH" >&2; exit 1; }; \
	done

# ------------------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------------------
# Old .mag files are removed first because the kit's generators rewrite reloaded device cells.
layout: check-kit
	@rm -rf build/layout && mkdir -p build/layout
	@cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) \
	  ../../layout/erdix_array.tcl </dev/null
	@test -s build/layout/erdix_array.gds || { echo "make: no build/layout/erdix_array.gds" >&2; exit 1; }

# ------------------------------------------------------------------------------------------
# Benches at the typical corner
# ------------------------------------------------------------------------------------------
# Both bands, JOBS benches side by side, one ngspice thread each.
sim: layout
	@signoff sim $(CONFIG) $(BENCHES) --corner tt --samples 0 --out build/sim -j $(JOBS)
	@echo; echo "Results at tt (array extracted, other blocks schematic):"
	@cat build/sim/spec/table.md

# ------------------------------------------------------------------------------------------
# Model tests
# ------------------------------------------------------------------------------------------
# pytest exits 5 when it collects no test, which must fail here as much as a failed case.
pytest:
	@python3 -m pytest -q -p no:cacheprovider tests; status=$$?; \
	  if [ $$status -eq 5 ]; then echo "make: pytest collected no test" >&2; fi; \
	  exit $$status

# ------------------------------------------------------------------------------------------
# Sign-off of every configuration
# ------------------------------------------------------------------------------------------
# Only PASS and OPEN (every failure on signoff/pending) let CI through.
test: pytest layout
	@mkdir -p build
	@fail=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  signoff run $$config 2>&1 | tee build/signoff-$$name.log; \
	  status=$${PIPESTATUS[0]}; \
	  last=$$(tail -n 1 build/signoff-$$name.log); \
	  case "$$last" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) \
	      [ $$status -eq 0 ] || { echo "make: signoff exited $$status on $$config" >&2; fail=1; } ;; \
	    *) echo "make: $$config ends in '$$last'" >&2; fail=1 ;; \
	  esac; \
	done; \
	echo; echo "Pending (signoff/pending):"; cat signoff/pending; echo; \
	exit $$fail

# ------------------------------------------------------------------------------------------
# Corner crossings, outside CI
# ------------------------------------------------------------------------------------------
# The table is printed even when a run is voided, so that the misses show, and the target
# then fails with signoff's own exit status.
crossings: layout
	@set -o pipefail; \
	  signoff sim crossings/erdix.toml steps sparam compression idle powerdown steps_900 \
	    sparam_900 --samples 0 --out build/crossings -j 3; status=$$?; \
	  python3 crossings/table.py | tee build/crossings/crossings.md || exit 1; \
	  exit $$status

# ------------------------------------------------------------------------------------------
# Datasheet plots
# ------------------------------------------------------------------------------------------
# From a finished sign-off run: make plots RUN=build/signoff/erdix NAME=M3
RUN  ?= build/signoff/erdix
NAME ?= $(notdir $(RUN))
plots:
	python3 doc/plots.py $(RUN) --run $(NAME)
