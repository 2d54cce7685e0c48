# ------------------------------------------------------------------------------------------
# oplog.py  Fails a run whose operating point fell back
# ------------------------------------------------------------------------------------------
import os
import sys

# Run log
run_dir = os.environ.get("SIGNOFF_DIR")
if not run_dir:
    sys.exit("oplog: SIGNOFF_DIR is not set")
log = os.path.join(run_dir, "run.log")
try:
    text = open(log, encoding="utf-8", errors="replace").read()
except OSError as err:
    sys.exit(f"oplog: cannot read {log}: {err}")

# Transient op fallback
# ngspice turns a failed operating point into a transient one and goes on. Such a point can
# be a dead or latched bias, so the run fails.
if "transient op finished" in text.lower():
    sys.exit("oplog: the operating point failed and ngspice fell back to a transient op")
print("oplog: operating points solved directly")
