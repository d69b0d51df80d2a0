"""Post script of the cmloop bench: phase margin of each CM loop from the appended records."""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from snelltune import measure as m  # noqa: E402

LOOPS = {1: "lp1_n", 2: "hq_n1", 3: "hq_n2", 4: "lq_n1", 5: "lq_n2"}
PASSES = {0: "best", 1: "code0", 2: "code63"}
run = os.environ.get("SIGNOFF_DIR", ".")
order = re.findall(r"^loop: pass (\S+) loop (\S+)", open(os.path.join(run, "run.log")).read(), re.M)
# five loops at the best code (benches/cmloop.sp), or at the best code and codes 0 and 63
# (benches/cmloop_edges.sp)
if len(order) not in (5, 15):
    raise m.MeasureError(f"{len(order)} loop records in run.log, 5 or 15 expected")
d = m.read_columns(os.path.join(run, "cmloop.txt"), 3)
nrec = len(order)
n = len(d) // nrec
if n * nrec != len(d) or n < 20:
    raise m.MeasureError(f"cmloop.txt holds {len(d)} rows: not {nrec} equal records")
pm = {p: {} for p in PASSES}
for k, (p, loop) in enumerate(order):
    blk = d[k * n:(k + 1) * n]
    margin, fu = m.phase_margin(blk[:, 0], blk[:, 1] + 1j * blk[:, 2])
    pm[int(float(p))][LOOPS[int(float(loop))]] = margin
    print(f"loop {LOOPS[int(float(loop))]} at {PASSES[int(float(p))]}: pm {margin:.1f} deg, unity {fu / 1e6:.3f} MHz")
for loop in LOOPS.values():
    m.emit("pm_deg", pm[0][loop])
for p in (1, 2):
    if nrec == 15:
        name, worst = m.worst_margin(pm[p])
        print(f"worst at {PASSES[p]}: {name}")
        m.emit("pm_edge_deg", worst)
