"""cmloop: loop gain of each of the five CM feedback loops, a command bench (signoff/snelltune.toml).

Middlebrook's double injection at the break between the cmfb's ctl (cmoK, the driver) and the gm
cells' cmc (cmiK, the load): a voltage run (Tv = -v(driver)/v(load side)) and a current run
(Ti = i(into driver)/i(into load)), combined as T = (Tv Ti - 1)/(Tv + Ti + 2), so the loading of
both sides is kept. The loops are opened only here, in the bench's wrapper of lpf5 (cmbreak);
every other bench uses snelltune. Loops: 1 lp1 n, 2 bq_hq n1, 3 bq_hq n2, 4 bq_lq n1, 5 bq_lq n2
(the output with its load).

Three ngspice runs in $SIGNOFF_DIR, each with $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the cells,
extracted where drawn) and the SPICE levels above them (a level the netlist holds, bq_hq where
drawn, comes from the netlist):
  search.sp   the best code (benches/bestcode.inc, the same search as every bench), then the
              operating point there, written as node voltages (wrnodev)
  loops_N.sp  the ten AC runs at code N (two a loop), each from that operating point as nodesets:
              the first plain Newton step converges in a dozen iterations where each AC run's
              operating point took gmin stepping from zero (about 950 iterations, 20 s at tt), so
              the ten runs cost about what two did. ngspice lets the nodesets go once they hold and
              converges on the circuit alone.
With --edges (benches/crossings.toml, bench cmloop_edges, outside CI: make cmloop-edges) the loops
again at codes 0 and 63 (an operating-point run each first): pm_edge_deg, the worst loop at each.
The row cmfb_pm is stated at the best code. Prints pm_deg for every loop (and pm_edge_deg), and
exits non-zero when a run or a reading fails.
"""
from __future__ import annotations

import os
import re
import sys
from typing import Dict, List

sys.path.insert(0, os.getcwd())
from snelltune import measure as m  # noqa: E402
from snelltune.ngrun import RunError, nodesets, run_deck  # noqa: E402

ROOT = os.getcwd()
LOOPS = {1: "lp1_n", 2: "hq_n1", 3: "hq_n2", 4: "lq_n1", 5: "lq_n2"}
LEVELS = ("lp1", "bq_hq", "bq_lq", "lpf5")

CMBREAK = """.subckt cmbreak inp inn outp outn d5 d4 d3 d2 d1 d0 iref vcm vdd vss
xf inp inn outp outn d5 d4 d3 d2 d1 d0 iref vcm o1 o2 o3 o4 o5 i1 i2 i3 i4 i5 vdd vss lpf5
""" + "".join(f"vi{k} m{k} o{k} dc 0 ac 0\nvm{k} m{k} i{k} dc 0\nii{k} 0 m{k} dc 0 ac 0\n"
              for k in LOOPS) + """.ends cmbreak
xdut inp inn outp outn d5 d4 d3 d2 d1 d0 iref vcm vdd 0 cmbreak"""


class BenchError(RuntimeError):
    """A reading that failed."""


def circuit(netlist: str) -> List[str]:
    """The deck's circuit: header, cells, the SPICE levels the netlist does not hold, the wrapper
    with its breaks, the benches' fixture."""
    held = set(n.lower() for n in re.findall(r"^\.subckt\s+(\S+)", netlist, re.M | re.I))
    lines = ["cmloop", f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    lines += [f".include {ROOT}/spice/{lvl}.spice" for lvl in LEVELS if lvl not in held]
    return lines + [CMBREAK, f".include {ROOT}/benches/fixture.inc"]


def pins(code: int) -> List[str]:
    return ["setplot const", "let vsup = @vdd[dc]", f"let pins_code = {code}", ".include benches/codepins.inc"]


def loops_deck(code: int, ns: str, base: List[str], pas: int) -> List[str]:
    """The ten AC runs at a code, from its operating point as nodesets; T of each loop appended to
    cmloop.txt, with a 'loop: pass P loop K' line for each."""
    ctl = [".control", "optran 1 1 1 100n 60u 0", "set appendwrite"] + pins(code) + [
        "save " + " ".join(f"v(xdut.o{k}) v(xdut.m{k}) i(v.xdut.vi{k}) i(v.xdut.vm{k})" for k in LOOPS),
        "alter vin acmag = 0"]
    for k in LOOPS:
        ctl += [f"alter v.xdut.vi{k} acmag = 1", "ac dec 20 1 1g", f"let tv = -v(xdut.o{k})/v(xdut.m{k})",
                "set pv = $curplot", f"alter v.xdut.vi{k} acmag = 0", f"alter i.xdut.ii{k} acmag = 1",
                "ac dec 20 1 1g", f"let ti = i(v.xdut.vi{k})/i(v.xdut.vm{k})",
                "let tloop = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)", f"alter i.xdut.ii{k} acmag = 0",
                "wrdata cmloop.txt tloop", f'echo "loop: pass {pas} loop {k}"', "destroy $curplot",
                "destroy $pv"]
    return base + [f".include {ns}"] + ctl + [".endc", ".end"]


def main() -> int:
    run = os.environ["SIGNOFF_DIR"]
    netlist = open(os.environ["SIGNOFF_NETLIST"]).read()
    edges = "--edges" in sys.argv[1:]
    base = circuit(netlist)
    txt = os.path.join(run, "cmloop.txt")
    if os.path.exists(txt):
        os.remove(txt)
    # the search, then the operating point at the best code
    log = run_deck("search", base + [f".include {ROOT}/benches/bestcode.inc", ".control", "op",
                                     f"wrnodev {run}/op_best.txt", ".endc", ".end"], run)
    best = re.findall(r"^probe: best (\S+)", log, re.M)
    if len(best) != 1:
        raise BenchError("search: no 'probe: best' line")
    code = int(float(best[0]))
    passes = [(0, code)] + ([(1, 0), (2, 63)] if edges else [])
    logs = []
    for pas, c in passes:
        if pas > 0:
            run_deck(f"op_{c}", base + [".control"] + pins(c) + ["op", f"wrnodev {run}/op_{c}.txt", ".endc",
                                                                   ".end"], run)
        raw = os.path.join(run, "op_best.txt" if pas == 0 else f"op_{c}.txt")
        ns = nodesets(raw, raw[:-4] + ".inc", "benches/cmloop.py")
        logs.append(run_deck(f"loops_{c}", loops_deck(c, ns, base, pas), run))
    order = re.findall(r"^loop: pass (\S+) loop (\S+)", "\n".join(logs), re.M)
    nrec = 5 * len(passes)
    if len(order) != nrec:
        raise BenchError(f"{len(order)} loop records, {nrec} expected")
    d = m.read_columns(txt, 3)
    n = len(d) // nrec
    if n * nrec != len(d) or n < 20:
        raise BenchError(f"cmloop.txt holds {len(d)} rows: not {nrec} equal records")
    names = {0: f"code {code} (best)", 1: "code 0", 2: "code 63"}
    pm: Dict[int, Dict[str, float]] = {p: {} for p, _ in passes}
    for k, (p, loop) in enumerate(order):
        blk = d[k * n:(k + 1) * n]
        margin, fu = m.phase_margin(blk[:, 0], blk[:, 1] + 1j * blk[:, 2])
        pm[int(float(p))][LOOPS[int(float(loop))]] = margin
        print(f"loop {LOOPS[int(float(loop))]} at {names[int(float(p))]}: pm {margin:.1f} deg, "
              f"unity {fu / 1e6:.3f} MHz")
    m.emit("code_best", code)
    for loop in LOOPS.values():
        m.emit("pm_deg", pm[0][loop])
    for p, _ in passes[1:]:
        name, worst = m.worst_margin(pm[p])
        print(f"worst at {names[p]}: {name}")
        m.emit("pm_edge_deg", worst)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, RunError, m.MeasureError, OSError, KeyError, ValueError) as exc:
        print(f"cmloop bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
