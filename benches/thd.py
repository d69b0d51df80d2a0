"""Post script of the thd bench: THD of the differential output from a coherent record."""
import os
import sys

sys.path.insert(0, os.getcwd())
from snelltune import measure as m  # noqa: E402

t, (vout, vin) = m.read_tran(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "thd_tran.txt"), 2)
m.emit("thd_dbc", m.thd(t, vout, 200e3, 1))
m.emit("out_pk_mv", 1e3 * abs(m.tone(t, vout, 200e3, 1)))
m.emit("in_pk_mv", 1e3 * abs(m.tone(t, vin, 200e3, 1)))
