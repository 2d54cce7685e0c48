"""Fails a bench run whose operating point fell back to a transient one.

ngspice turns a failed operating point silently into a transient one ("Transient op
finished") and goes on; such a point may be a dead or latched bias, so every bench that
solves an operating point runs this after its deck (design review R4). It reads the run's
log in $SIGNOFF_DIR and exits non-zero on that line or when the log is missing.
"""
import os
import sys

run_dir = os.environ.get("SIGNOFF_DIR")
if not run_dir:
    sys.exit("oplog: SIGNOFF_DIR is not set")
log = os.path.join(run_dir, "run.log")
try:
    text = open(log, encoding="utf-8", errors="replace").read()
except OSError as err:
    sys.exit(f"oplog: cannot read {log}: {err}")
if "transient op finished" in text.lower():
    sys.exit("oplog: the operating point failed and ngspice fell back to a transient op")
print("oplog: operating points solved directly")
