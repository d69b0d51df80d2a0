"""Post script of the tune bench: figures from the AC records and the probe lines of run.log."""
import os
import re
import sys

sys.path.insert(0, os.getcwd())
from snelltune import measure as m  # noqa: E402

run = os.environ.get("SIGNOFF_DIR", ".")
log = open(os.path.join(run, "run.log")).read()
probes = re.findall(r"^probe: code (\S+) fc (\S+) cm_err_mv (\S+) stage (\S+)", log, re.M)
best = re.findall(r"^probe: best (\S+)", log, re.M)
if not probes or len(best) != 1:
    raise m.MeasureError("run.log holds no search record")
cm_ok = {}
for code, _fc, cm, stage in probes:
    code, cm, stage = int(float(code)), float(cm), int(float(stage))
    cm_ok[code] = cm <= 100.0
    if stage >= 2 and not cm_ok[code]:
        raise m.MeasureError(f"code {code}: an integrator node's CM is {cm:.0f} mV from vcm (limit 100 mV)")

f0, h0 = m.read_ac(os.path.join(run, "ac_code0.txt"))
f63, h63 = m.read_ac(os.path.join(run, "ac_code63.txt"))
fb, hb = m.read_ac(os.path.join(run, "ac_best.txt"))
fc = m.cutoff(fb, hb)
peak, dev = m.shape_error(fb, hb, fc)
m.emit("code_best", int(float(best[0])))
m.emit("fc_best_mhz", fc / 1e6)
m.emit("fc_code0_mhz", m.cutoff(f0, h0) / 1e6)
m.emit("fc_code63_mhz", m.cutoff(f63, h63) / 1e6)
m.emit("att_6mhz_db", m.gain_at(fb, hb, 10e3) - m.gain_at(fb, hb, 6e6))
m.emit("peaking_db", peak)
m.emit("shape_err_db", dev)
m.emit("gain_10k_db", m.gain_at(fb, hb, 10e3))
m.emit("cm_ok_code0", 1 if cm_ok.get(0, False) else 0)
m.emit("cm_ok_code63", 1 if cm_ok.get(63, False) else 0)
