"""Offset split by device group: a design run outside CI (make offset-split).

For each group, a scratch copy of the leaf netlists and the SPICE levels keeps the kit's mismatch on
in that group's devices only (every other MOS, rhigh, rppd and cap_cmim gets mm_ok=0), and the
offset bench runs on it with the offset row's 30 fixed seeds at tt. Each group's sigma is printed;
their root sum of squares against the whole run shows how far the groups are independent.
Every leaf cell is simulated from its schematic here (drawn ones too), and the group "all" is the
reference run of the same netlists: a 30-sample sigma moves with the draw (about +-13 %, more where
the device list changes), so groups are compared within one split, not with the offset row's run.

The groups follow the offset table of doc/review.md. A device of the gm cell is named by its role
and a side letter (M3p, M3n); the side letter is dropped before matching.
"""
import re
import shutil
import subprocess
import sys
from pathlib import Path

CELLS = ["gm", "cmfb", "tdac", "bias"]
LEVELS = ["lp1", "bq_hq", "bq_lq", "lpf5", "snelltune"]

# group -> {cell: regular expression on the device's role name}; "*" takes every device of a cell
GROUPS = {
    "input_pair": {"gm": r"M1"},
    "tails": {"gm": r"MTAIL"},
    "mirror": {"gm": r"M3|M7|M7B"},
    "pmos_mirror": {"gm": r"MP1|MP2"},
    "cascodes": {"gm": r"MC7|MC7B|MPC1|MPC2"},
    "tune": {"gm": r"MTP|MTN|MFP|MFN"},
    "cm_source_trim": {"gm": r"MCS|MCC|MTR|MTC|MFS"},
    "resistors": {"gm": r"RS|RT"},
    "mim": {"gm": r"CC|CT", "levels": "*"},
    "cmfb": {"cmfb": "*"},
    "bias_tdac": {"bias": "*", "tdac": "*"},
}
DEVICE = re.compile(r"^X(\S+)\s.*\b(sg13_hv_nmos|sg13_hv_pmos|rhigh|rppd|cap_cmim)\b", re.I)


def role(cell, name):
    """The device's role: the gm cell's side letter dropped."""
    if cell == "gm" and name[-1] in "pn" and len(name) > 2:
        return name[:-1]
    return name


def on_in_group(group, cell, name):
    pattern = GROUPS[group].get(cell)
    if pattern is None:
        return False
    return pattern == "*" or re.fullmatch(pattern, role(cell, name)) is not None


def freeze(lines, keep):
    """Append mm_ok=0 to every kit device line for which keep(name) is false."""
    out, seen = [], 0
    for line in lines:
        m = DEVICE.match(line.strip())
        if m:
            seen += 1
            if not keep(m.group(1)):
                line = line.rstrip("\n") + " mm_ok=0\n"
        out.append(line)
    return out, seen


def build(root, group, work):
    work.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        src = root / "build" / "netlist" / f"{cell}.spice"
        lines = src.read_text().splitlines(keepends=True)
        out, seen = freeze(lines, lambda n, c=cell: group == "all" or on_in_group(group, c, n))
        if seen == 0:
            raise SystemExit(f"offset_split: no kit device found in {src}")
        (work / f"{cell}.spice").write_text("".join(out))
    (work / "spice").mkdir(exist_ok=True)
    for level in LEVELS:
        lines = (root / "spice" / f"{level}.spice").read_text().splitlines(keepends=True)
        keep_levels = group == "all" or GROUPS.get(group, {}).get("levels") == "*"
        out, _ = freeze(lines, lambda n: keep_levels)
        (work / "spice" / f"{level}.spice").write_text("".join(out))
    deck = (root / "benches" / "offset.sp").read_text()
    deck = deck.replace(".include spice/", f".include {work.relative_to(root)}/spice/")
    (work / "offset.sp").write_text(deck)
    rel = work.relative_to(root)
    (work / "split.toml").write_text(
        'include = "signoff/snelltune.limits.toml"\n'
        "[library]\n"
        f"cells = {CELLS!r}\n".replace("'", '"')
        + f'schematic = "{rel}/{{cell}}.spice"\n'
        "[[bench]]\n"
        'name = "offset"\n'
        f'deck = "{rel}/offset.sp"\n'
    )


def run(root, group, work):
    cmd = ["signoff", "sim", str(work.relative_to(root) / "split.toml"), "offset",
           "--corner", "tt", "--out", str(work.relative_to(root) / "out")]
    res = subprocess.run(cmd, cwd=root, capture_output=True, text=True)
    text = res.stdout + res.stderr
    (work / "sim.log").write_text(text)
    m = re.search(r"offset tt mismatch: .*\(sigma ([0-9.eE+-]+)\)", text)
    if res.returncode in (0, 1) and m:
        return float(m.group(1))
    # a group that carries no DC (the MIMs) moves no sample: every sample equal is a sigma of zero
    if res.returncode in (0, 1) and re.search(r"all 30 samples at tt gave the same", text):
        return 0.0
    raise SystemExit(f"offset_split: group {group} gave no sigma; see {work}/sim.log")


def main(argv):
    root = Path(__file__).resolve().parents[1]
    groups = argv[1:] or ["all"] + list(GROUPS)
    for g in groups:
        if g != "all" and g not in GROUPS:
            raise SystemExit(f"offset_split: unknown group {g}")
    base = root / "build" / "split"
    sigma = {}
    for g in groups:
        work = base / g
        if work.exists():
            shutil.rmtree(work)
        build(root, g, work)
        sigma[g] = run(root, g, work)
        print(f"{g:16s} sigma {sigma[g]:7.2f} mV  (offset bench, tt, 30 samples, schematic)", flush=True)
    parts = [v for k, v in sigma.items() if k != "all"]
    if parts:
        rss = sum(v * v for v in parts) ** 0.5
        print(f"{'rss of groups':16s} sigma {rss:7.2f} mV")


if __name__ == "__main__":
    main(sys.argv)
