"""Running ngspice from the project's command benches (benches/cmloop.py, benches/staged.py,
snelltune/model_bench.py): one deck written and run in a run folder, its log scanned for errors;
and an operating point written by wrnodev turned into .nodeset lines for the decks that follow at
that point (from nodesets at every node the first plain Newton step converges in a dozen
iterations; ngspice lets them go once they hold, so the point is the circuit's own)."""
from __future__ import annotations

import os
import re
import subprocess
from typing import List

ERRORS = (r"^\s*Error", r"simulation\(s\) aborted", r"no such vector", r"doAnalyses: ")


class RunError(RuntimeError):
    """A run or a reading that failed."""


def run_deck(name: str, lines: List[str], run_dir: str, err_file: bool = False,
             no_transient_op: bool = False) -> str:
    """Write run_dir/name.sp, run ngspice on it there and return its output (name.log; its
    messages too, or apart in name.err with err_file). A non-zero exit or an error line is a
    failure, and with no_transient_op an operating point that fell back to a transient one."""
    deck = os.path.join(run_dir, name + ".sp")
    with open(deck, "w") as f:
        f.write("\n".join(lines) + "\n")
    log_path = os.path.join(run_dir, name + ".log")
    err_path = os.path.join(run_dir, name + ".err")
    with open(log_path, "w") as log:
        if err_file:
            with open(err_path, "w") as err:
                proc = subprocess.run(["ngspice", "-b", deck], cwd=run_dir, stdout=log, stderr=err)
        else:
            proc = subprocess.run(["ngspice", "-b", deck], cwd=run_dir, stdout=log, stderr=subprocess.STDOUT)
    text = open(log_path).read()
    if proc.returncode != 0:
        raise RunError(f"{name}: ngspice exit {proc.returncode} (log {log_path})")
    patterns = ERRORS + ((r"Transient op finished",) if no_transient_op else ())
    for path in (log_path, err_path) if err_file else (log_path,):
        body = open(path).read()
        for pat in patterns:
            hit = re.search(pat, body, re.M | re.I)
            if hit:
                line = body[hit.start(): body.find("\n", hit.start())]
                raise RunError(f"{name}: {line.strip()} ({path})")
    return text


def nodesets(raw: str, out: str, writer: str) -> str:
    """wrnodev's .ic lines in raw as .nodeset lines in out (device internal nodes, with #, left
    out); returns out."""
    sets = []
    for line in open(raw):
        hit = re.match(r"^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$", line)
        if hit and "#" not in hit.group(1):
            sets.append(f".nodeset v({hit.group(1)})={hit.group(2)}")
    if len(sets) < 20:
        raise RunError(f"{raw}: {len(sets)} node voltages")
    with open(out, "w") as f:
        f.write(f"* written by {writer}: an operating point as nodesets\n" + "\n".join(sets) + "\n")
    return out
