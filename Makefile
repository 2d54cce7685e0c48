# ------------------------------------------------------------------------------------------
# Makefile  Erdix layout, benches and sign-off
# ------------------------------------------------------------------------------------------
SHELL    := /bin/bash
CONFIG   := signoff/erdix.toml
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES  := steps sparam compression idle powerdown wake_gain model rfout_cap vswr \
            steps_900 sparam_900 compression_900 model_900 vswr_900
JOBS     ?= $(shell nproc)
KIT       = $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice
MAGICRC   = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: sim test pytest check-kit layout crossings vswr plots rc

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
# The configurations and the model's tests run side by side, each into its own log, which is
# printed once all have ended. Only PASS and OPEN (every failure on signoff/pending) let CI
# through.
test: layout
	@mkdir -p build && rm -f build/pytest.status build/signoff-*.status
	@{ $(MAKE) --no-print-directory pytest > build/pytest.log 2>&1; echo $$? > build/pytest.status; } & \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  { signoff run $$config > build/signoff-$$name.log 2>&1; \
	    echo $$? > build/signoff-$$name.status; } & \
	done; \
	wait; \
	fail=0; \
	cat build/pytest.log; \
	[ "$$(cat build/pytest.status 2>/dev/null)" = 0 ] || { echo "make: the model's tests failed" >&2; fail=1; }; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat build/signoff-$$name.log; \
	  status=$$(cat build/signoff-$$name.status 2>/dev/null); \
	  last=$$(tail -n 1 build/signoff-$$name.log); \
	  case "$$last" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) \
	      [ "$$status" = 0 ] || { echo "make: signoff exited '$$status' on $$config" >&2; fail=1; } ;; \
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
# Mismatched load at the other corners, outside CI
# ------------------------------------------------------------------------------------------
# The sign-off judges the vswr rows at tt, ff_cold and ff_hot. The table is printed even when
# a run is voided, and the target then fails with signoff's own exit status.
vswr: layout
	@rm -rf build/vswr
	@signoff sim $(CONFIG) vswr vswr_900 --corner ss_cold,ss_hot,tt_hot_lowres --samples 0 \
	  --out build/vswr -j 3; status=$$?; \
	  echo; echo "Mismatched load at ss_cold, ss_hot and tt_hot_lowres:"; \
	  cat build/vswr/spec/table.md || exit 1; \
	  exit $$status

# ------------------------------------------------------------------------------------------
# Resistance check of the drawn core, outside CI
# ------------------------------------------------------------------------------------------
# Magic numbers the resistors afresh in every extraction, so the array is extracted once, the
# deck's lists are written from that netlist, and the copy of the configuration simulates
# exactly that netlist (key extracted).
RC_DIR := build/rc
RC_GDS := build/layout/erdix_array.gds
RC_NET := $(RC_DIR)/erdix_array.spice
rc: check-kit
	@test -s $(RC_GDS) || { echo "make: no $(RC_GDS)" >&2; exit 1; }
	@mkdir -p $(RC_DIR)
	@rm -rf $(RC_DIR)/extract $(RC_DIR)/sim $(RC_NET) $(RC_DIR)/rc_nets.spice $(RC_DIR)/rc_check.log

# copy of the configuration
	@sed '/^name *= *"erdix_array"/,/^parasitics/ s/^parasitics *= *"c"$$/parasitics = "rc"/' \
	  $(CONFIG) > $(RC_DIR)/extract.toml
	@test "$$(grep -c '^parasitics = "rc"$$' $(RC_DIR)/extract.toml)" = 1 || \
	  { echo "make: no parasitics line of erdix_array to change in $(CONFIG)" >&2; exit 1; }

# extraction and lists
	@signoff extract $(RC_DIR)/extract.toml erdix_array -j 1 --out $(RC_DIR)/extract --to $(RC_DIR)
	@python3 benches/rc_nets.py $(RC_NET) > $(RC_DIR)/rc_nets.spice
	@{ sed '/^parasitics = "rc"$$/a extracted  = "$(RC_NET)"' $(RC_DIR)/extract.toml; \
	   printf '\n[[bench]]\nname = "rc_check"\ndeck = "benches/rc_check.sp"\n'; \
	   printf 'post = "python3 benches/oplog.py"\n'; } > $(RC_DIR)/erdix_rc.toml

# deck at tt
	@set -o pipefail; signoff sim $(RC_DIR)/erdix_rc.toml rc_check --corner tt --samples 0 -j 1 \
	  --out $(RC_DIR)/sim 2>&1 | tee $(RC_DIR)/rc_check.log
	@grep -q '^rc_check tt: gain_db=' $(RC_DIR)/rc_check.log || \
	  { echo "make: signoff printed no figures of rc_check" >&2; exit 1; }
	@echo; echo "RC check at tt, $$(date -u +%F), GDS sha1 $$(sha1sum $(RC_GDS) | cut -c1-12):"
	@sed -n 's/^rc_check tt: //p' $(RC_DIR)/rc_check.log | tr ',' '\n' | sed 's/^ *//; s/=/ = /'

# ------------------------------------------------------------------------------------------
# Datasheet plots
# ------------------------------------------------------------------------------------------
# From a finished sign-off run: make plots RUN=build/signoff/erdix NAME=M3
RUN  ?= build/signoff/erdix
NAME ?= $(notdir $(RUN))
plots:
	python3 doc/plots.py $(RUN) --run $(NAME)
