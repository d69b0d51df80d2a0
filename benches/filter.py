"""Post script of the filter bench: gain of the 200 kHz tone and selectivity against 6 MHz."""
import math
import os
import sys

sys.path.insert(0, os.getcwd())
from snelltune import measure as m  # noqa: E402

t, (vout, vin) = m.read_tran(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "filter_tran.txt"), 2)
# Phase of an ideal fifth-order Butterworth at f/fc = 0.1: the sum of its sections' phases.
h = m.ideal_butterworth(2.0e6, [200e3])[0]
expect = math.degrees(math.atan2(h.imag, h.real))
gain_db, _ = m.tone_gain(t, vin, vout, 200e3, 1, expect_deg=expect)
g6 = abs(m.tone(t, vout, 6e6, 30)) / abs(m.tone(t, vin, 6e6, 30))
m.emit("pass_gain_db", gain_db)
m.emit("sel_db", gain_db - 20 * math.log10(g6))
