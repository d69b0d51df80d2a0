"""Two-stage runner of the benches whose main analysis follows the code search (thd, noise,
filter, power): a command bench in signoff/snelltune.toml, `python3 benches/staged.py BENCH`.

The bench is the plain deck benches/BENCH.sp: its circuit, `.include benches/bestcode.inc`, then
its own control block (the main analysis). Run whole, that analysis finds its operating point by
gmin stepping from zero (about 950 Newton iterations, 20 s at tt on the extracted filter), though
the search has just solved the same point. Here, in $SIGNOFF_DIR, with $SIGNOFF_HEADER and
$SIGNOFF_NETLIST (the cells, extracted where drawn) and the SPICE levels above them (a level that
the netlist holds, bq_hq where drawn, comes from the netlist):
  search.sp  the circuit and the search (benches/bestcode.inc), then the operating point at the
             best code, written as node voltages (wrnodev)
  main.sp    the circuit with that point as nodesets, the pins at the best code, the first plain
             Newton step on (it converges from the nodesets in a dozen iterations; ngspice lets
             the nodesets go once they hold), then the deck's own control block
The deck's echo lines "name = number" and its post script's figures (benches/BENCH.py, where there
is one) are printed. Exits non-zero when a run or a reading fails.
"""
from __future__ import annotations

import os
import re
import subprocess
import sys
from typing import List

sys.path.insert(0, os.getcwd())
from snelltune.ngrun import RunError, nodesets, run_deck  # noqa: E402

ROOT = os.getcwd()
SEARCH = ".include benches/bestcode.inc"


class BenchError(RuntimeError):
    """A reading that failed."""


def split_deck(bench: str, netlist: str) -> tuple[List[str], List[str]]:
    """The deck's circuit lines (the SPICE levels it includes, less those the netlist holds, and
    the project's includes by absolute path) and its lines after the search."""
    lines = open(os.path.join(ROOT, "benches", bench + ".sp")).read().split("\n")
    if lines.count(SEARCH) != 1:
        raise BenchError(f"benches/{bench}.sp: no single '{SEARCH}' line")
    at = lines.index(SEARCH)
    held = set(n.lower() for n in re.findall(r"^\.subckt\s+(\S+)", netlist, re.M | re.I))
    circuit = []
    for line in lines[1:at]:
        inc = re.match(r"^\.include\s+(\S+)\s*$", line)
        if inc:
            lvl = re.match(r"^spice/(\w+)\.spice$", inc.group(1))
            if lvl and lvl.group(1).lower() in held:
                continue
            circuit.append(f".include {os.path.join(ROOT, inc.group(1))}")
        elif line.strip() and not line.startswith("*"):
            circuit.append(line)
    return circuit, lines[at + 1:]


def main(bench: str) -> int:
    run = os.environ["SIGNOFF_DIR"]
    netlist = open(os.environ["SIGNOFF_NETLIST"]).read()
    head = [f"{bench}", f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    circuit, rest = split_deck(bench, netlist)
    log = run_deck("search", head + circuit + [f".include {ROOT}/benches/bestcode.inc", ".control", "op",
                                               f"wrnodev {run}/op_best.txt", ".endc", ".end"], run)
    best = re.findall(r"^probe: best (\S+)", log, re.M)
    if len(best) != 1:
        raise BenchError("search: no 'probe: best' line")
    code = int(float(best[0]))
    ns = nodesets(os.path.join(run, "op_best.txt"), os.path.join(run, "op_best.inc"), "benches/staged.py")
    log = run_deck("main", head + circuit + [f".include {ns}", ".control", "optran 1 1 1 100n 60u 0",
                                             "save v(outp) v(outn)", "setplot const", "let vsup = @vdd[dc]",
                                             f"let pins_code = {code}", ".include benches/codepins.inc",
                                             ".endc"] + rest, run)
    print(f"code_best = {code}")
    for name, value in re.findall(r"^([A-Za-z_]\w*) = (\S+)\s*$", log, re.M):
        print(f"{name} = {value}")
    post = os.path.join(ROOT, "benches", bench + ".py")
    if os.path.exists(post):
        proc = subprocess.run([sys.executable, post], capture_output=True, text=True)
        sys.stdout.write(proc.stdout)
        if proc.returncode != 0:
            raise BenchError(f"benches/{bench}.py: exit {proc.returncode}: {proc.stderr.strip()[-300:]}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: python3 benches/staged.py BENCH", file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(sys.argv[1]))
    except (BenchError, RunError, OSError, KeyError, ValueError) as exc:
        print(f"{sys.argv[1]} bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
