"""Summary of `make crossings`: writes doc/crossings.md from the sign-off runs in build/crossings/.

Usage: python3 benches/crossings.py RUNS_DIR CONFIG OUT BENCH... -- CORNER...

RUNS_DIR holds one console log a run, BENCH.CORNER.out, as `signoff sim CONFIG BENCH --corner CORNER`
printed it (its last line is the exit status that the Makefile appends). The figures are the
bench's line "BENCH CORNER: name=value, ..."; each row's verdict, value and limit are signoff's own
"row NAME, STATUS[ on the NETLIST]: VALUE (LIMIT) at CORNER" lines, copied, not judged again here.
A run with no figures line is reported as not run, and the script then exits 1 (after writing OUT).
"""
import hashlib
import re
import subprocess
import sys
import tomllib
from datetime import date
from pathlib import Path

# The figures that the summary puts first; every other figure follows in the bench's own order.
MAIN = {
    "tune": ["code_best", "fc_best_mhz", "fc_code0_mhz", "fc_code63_mhz", "att_6mhz_db",
             "peaking_db", "cm_ok_code0", "cm_ok_code63"],
    "gm_cell": ["code_best", "gm_code0_us", "gm_code63_us", "gm_us", "phase_2m_deg",
                "gm_rout", "hd3_dbc"],
    "cmfb_cell": ["pm_deg", "f_unity_mhz", "dc_gain_db", "cm_err_mv"],
    "tdac_cell": ["mono", "err_max_pct", "errp_max_pct", "it_code0_ua", "it_code63_ua"],
    "bq_hq_ac": ["code_best", "f0_mhz", "q", "f0_code0_mhz", "f0_code63_mhz"],
}
ROW_RE = re.compile(r"^row (\S+), (.+?)(?: on the (\S+))?: (.*?) \((.*)\) at ([^\s;]+)")


def read_run(path, bench, corner):
    """Figures, rows, netlist words and exit status of one run's console log."""
    text = path.read_text() if path.exists() else ""
    figures, rows, netlist, status = {}, {}, "", None
    for line in text.splitlines():
        if line.startswith(f"{bench} {corner}: "):
            for item in line.split(": ", 1)[1].split(", "):
                name, _, value = item.partition("=")
                figures[name.strip()] = value.strip()
        elif m := ROW_RE.match(line):
            name, verdict, kind, value, limit, _ = m.groups()
            rows[name] = (value, limit, verdict, kind)
        elif line.startswith("Not a sign-off."):
            netlist = line.split(";")[0].replace("Not a sign-off. ", "")
        elif line.startswith("exit "):
            status = int(line.split()[1])
    return figures, rows, netlist, status


def netlist_hashes(folder):
    """Short hash of each leaf netlist that one run simulated (its netlists/ folder)."""
    return {f.name.split(".")[0]: hashlib.sha1(f.read_bytes()).hexdigest()[:8]
            for f in sorted(Path(folder, "netlists").glob("*.spice"))}


def netlist_kinds(folder):
    """Which cells a run simulated from their schematics and which from an extracted layout."""
    files = sorted(Path(folder, "netlists").glob("*.spice"))
    sch = [f.name.split(".")[0] for f in files if f.name.endswith(".schematic.spice")]
    ext = [f.name.split(".")[0] for f in files if not f.name.endswith(".schematic.spice")]
    words = []
    if sch:
        words.append(", ".join(sch) + " schematic")
    if ext:
        words.append(", ".join(ext) + " extracted layout")
    return "; ".join(words) or "none"


def config_rows(config):
    """The [[spec]] rows of a configuration and of the files that it includes, by name."""
    rows, todo = {}, [Path(config)]
    while todo:
        conf = tomllib.loads(todo.pop().read_text())
        for row in conf.get("spec", []):
            rows[row["name"]] = row
        inc = conf.get("include", [])
        todo += [Path(i) for i in ([inc] if isinstance(inc, str) else inc)]
    return rows


def commit():
    try:
        out = subprocess.run(["git", "describe", "--always", "--dirty"], capture_output=True,
                             text=True, check=True)
        return out.stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"


def main(argv):
    if "--" not in argv or len(argv) < 6:
        sys.exit(__doc__)
    cut = argv.index("--")
    runs, config, out = Path(argv[1]), Path(argv[2]), Path(argv[3])
    benches, corners = argv[4:cut], argv[cut + 1:]
    if not benches or not corners:
        sys.exit(__doc__)
    spec = {c["name"]: c for c in tomllib.loads(config.read_text()).get("corner", [])}
    missing_corners = [c for c in corners if c not in spec]
    if missing_corners:
        sys.exit(f"crossings.py: {config} has no corner {', '.join(missing_corners)}")

    rows_conf = config_rows(config)
    data = {(b, c): read_run(runs / f"{b}.{c}.out", b, c) for b in benches for c in corners}
    kinds = {b: " / ".join(sorted({netlist_kinds(runs / f"{b}.{c}") for c in corners}))
             for b in benches}
    hashes = {}
    for b in benches:
        for c in corners:
            for cell, h in netlist_hashes(runs / f"{b}.{c}").items():
                hashes.setdefault(cell, set()).add(h)
    not_run = [f"{b} at {c}" for (b, c), (fig, _, _, _) in data.items() if not fig]

    md = [f"Generated by benches/crossings.py from the runs of `make crossings` "
          f"({date.today().isoformat()}, tree {commit()}); do not edit by hand.", "",
          "# snelltune at the crossings", "",
          "Each block's shortest bench and the whole filter's tune bench ("
          + ", ".join(benches) + "), run once at each crossing of the specification's ranges, "
          f"outside CI: `signoff sim {config} BENCH --corner CROSSING`, one run a bench and "
          "crossing. Limits and verdicts are signoff's own (the locked rows and the project's rows "
          "of signoff/snelltune.toml, judged at the crossing); a bench whose rows live in another "
          "configuration (bq_hq_ac: signoff/bq_hq.toml) gives its figures only.", "",
          "| Bench | Netlists that the runs simulated |", "|---|---|"]
    md += [f"| {b} | {k} |" for b, k in kinds.items()]
    md += ["", "Leaf netlists, sha1 of each as the runs simulated it: "
           + (", ".join(f"{cell} {' '.join(sorted(h))}" + (" (differs between runs)"
                                                           if len(h) > 1 else "")
                        for cell, h in sorted(hashes.items())) or "none") + ".", "",
          "| Crossing | MOS | VDD, V | T, C | rhigh | MIM |", "|---|---|---|---|---|---|"]
    for c in corners:
        s = spec[c]
        md.append(f"| {c} | {s['process']} | {s['vdd']} | {s['temp']} | {s.get('res', '-')} "
                  f"| {s.get('cap', '-')} |")

    md += ["", "## Rows at the crossings", "",
           "| Row | Limit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    seen = []
    for b in benches:
        for c in corners:
            for r in data[(b, c)][1]:
                if (b, r) not in seen:
                    seen.append((b, r))
    for b, r in seen:
        limit = next(d[1][r][1] for (bb, _), d in data.items() if bb == b and r in d[1])
        cells = []
        for c in corners:
            row = data[(b, c)][1].get(r)
            cells.append(f"{row[0]}, {row[2]}" if row else "not run")
        spec_row = rows_conf.get(r, {})
        note = "; stretch" if spec_row.get("stretch") else ""
        if spec_row.get("corners"):
            note += ", locked at " + " ".join(spec_row["corners"]) + " only"
        md.append(f"| {r} ({b}{note}) | {limit} | " + " | ".join(cells) + " |")

    md += ["", "## Best code", "",
           "| Bench | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for b in benches:
        if any("code_best" in data[(b, c)][0] for c in corners):
            cells = []
            for c in corners:
                v = data[(b, c)][0].get("code_best")
                k = int(float(v)) if v else None
                cells.append(f"{k} ({k} above 0, {63 - k} below 63)" if v else "not run")
            md.append(f"| {b} | " + " | ".join(cells) + " |")

    md += ["", "## Figures", ""]
    for b in benches:
        names = [n for n in MAIN.get(b, []) if any(n in data[(b, c)][0] for c in corners)]
        for c in corners:
            names += [n for n in data[(b, c)][0] if n not in names]
        md += [f"### {b}", "", "| Figure | " + " | ".join(corners) + " |",
               "|---|" + "---|" * len(corners)]
        for n in names:
            md.append(f"| {n} | " + " | ".join(data[(b, c)][0].get(n, "-") for c in corners) + " |")
        md.append("")

    fallback = [f"{b} at {c}" for b in benches for c in corners
                if any("Transient op started" in log.read_text(errors="replace")
                       for log in (runs / f"{b}.{c}" / "spec").glob("*/*/run.log"))]
    md += ["## Operating points", "",
           "Runs whose run.log shows ngspice's transient fallback for an operating point "
           "(\"Transient op started\"): " + ("; ".join(fallback) or "none") + ".", ""]

    if not_run:
        md += ["## Runs with no figures", "",
               "These runs printed no figures (see build/crossings/BENCH.CROSSING.out): "
               + "; ".join(not_run) + ".", ""]
    out.write_text("\n".join(md).rstrip() + "\n")
    if not_run:
        sys.exit(f"crossings.py: no figures from {'; '.join(not_run)}")


if __name__ == "__main__":
    main(sys.argv)
