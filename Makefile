# Erdix: the two commands of the README.
#   make sim   every bench at the typical corner, then the results table (the main job)
#   make test  what CI runs: the whole sign-off, then the pending list
# Both need signoff, ngspice and the SKY130 kit under $PDK_ROOT.

SHELL   := /bin/bash
CONFIG  := signoff/erdix.toml
BENCHES := steps sparam compression idle
KIT      = $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice

.PHONY: sim test check-kit

check-kit:
	@if [ -z "$(PDK_ROOT)" ]; then echo "make: PDK_ROOT is not set; point it at the folder that holds sky130A" >&2; exit 1; fi
	@if [ ! -f "$(KIT)" ]; then echo "make: the SKY130 kit is missing: no $(KIT)" >&2; exit 1; fi
	@command -v signoff >/dev/null || { echo "make: signoff is not on PATH (the project's sign-off tool)" >&2; exit 1; }
	@command -v ngspice >/dev/null || { echo "make: ngspice is not on PATH" >&2; exit 1; }

sim: check-kit
	@for b in $(BENCHES); do signoff sim $(CONFIG) $$b --corner tt --samples 0 || exit 1; done
	@echo; echo "Results at tt (schematic):"
	@for b in $(BENCHES); do cat build/signoff/erdix.sim.$$b/spec/table.md; echo; done

test: check-kit
	@mkdir -p build
	@signoff run $(CONFIG) 2>&1 | tee build/signoff-run.log; \
	  status=$${PIPESTATUS[0]}; \
	  echo; echo "Pending (signoff/pending):"; cat signoff/pending; echo; \
	  last=$$(tail -n 1 build/signoff-run.log); \
	  case "$$last" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ $$status -eq 0 ] || { echo "make: signoff exited $$status" >&2; exit 1; } ;; \
	    *) echo "make: sign-off verdict is not PASS or OPEN: $$last" >&2; exit 1 ;; \
	  esac

# ------------------------------------------------------------------------------------------
# Corner crossings, outside CI
# ------------------------------------------------------------------------------------------
.PHONY: crossings

# The table is printed even when a run is voided, so that the misses show, and the target
# then fails with signoff's own exit status.
crossings: check-kit
	@set -o pipefail; \
	  signoff sim crossings/erdix.toml steps sparam compression idle --samples 0 \
	    --out build/crossings -j 3; status=$$?; \
	  python3 crossings/table.py | tee build/crossings/crossings.md || exit 1; \
	  exit $$status
