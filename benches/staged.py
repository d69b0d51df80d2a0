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

ROOT = os.getcwd()
SEARCH = ".include benches/bestcode.inc"


class BenchError(RuntimeError):
    """A run or a reading that failed."""


def run_deck(name: str, lines: List[str], run_dir: str) -> str:
    """Write run_dir/name.sp, run ngspice on it there, return its output (name.log); a non-zero exit
    or an error line is a failure."""
    deck = os.path.join(run_dir, name + ".sp")
    with open(deck, "w") as f:
        f.write("\n".join(lines) + "\n")
    log_path = os.path.join(run_dir, name + ".log")
    with open(log_path, "w") as log:
        proc = subprocess.run(["ngspice", "-b", deck], cwd=run_dir, stdout=log, stderr=subprocess.STDOUT)
    text = open(log_path).read()
    if proc.returncode != 0:
        raise BenchError(f"{name}: ngspice exit {proc.returncode} (log {log_path})")
    for pat in (r"^\s*Error", r"simulation\(s\) aborted", r"no such vector", r"doAnalyses: "):
        hit = re.search(pat, text, re.M | re.I)
        if hit:
            raise BenchError(f"{name}: {text[hit.start(): text.find(chr(10), hit.start())].strip()}")
    return text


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


def nodesets(raw: str, out: str) -> str:
    """wrnodev's .ic lines as .nodeset lines (device internal nodes, with #, left out)."""
    sets = []
    for line in open(raw):
        hit = re.match(r"^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$", line)
        if hit and "#" not in hit.group(1):
            sets.append(f".nodeset v({hit.group(1)})={hit.group(2)}")
    if len(sets) < 20:
        raise BenchError(f"{raw}: {len(sets)} node voltages")
    with open(out, "w") as f:
        f.write("* written by benches/staged.py: the best code's operating point as nodesets\n")
        f.write("\n".join(sets) + "\n")
    return out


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
    ns = nodesets(os.path.join(run, "op_best.txt"), os.path.join(run, "op_best.inc"))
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
    except (BenchError, OSError, KeyError, ValueError) as exc:
        print(f"{sys.argv[1]} bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
