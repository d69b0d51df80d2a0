"""Records too long for CI, from the model: each corner's model.json of a model bench run.

    python3 snelltune/model_records.py RUN_DIR OUT_DIR SUMMARY_MD

RUN_DIR is a signoff run's spec folder that holds model/CORNER/model.json and the tune bench's
tune/CORNER/post.log for the corners tt, ss_cold and ff_hot (for example build/signoff/snelltune/spec after `signoff run
signoff/snelltune.toml`). It writes into OUT_DIR:

    thd_amplitude.csv    THD (third and fifth harmonics) of a 200 kHz input against its amplitude
    im3_amplitude.csv    two in-band tones (0.9 and 1.1 MHz) of equal amplitude: IM3 against it
    response_codes.csv   the model's cutoff at every code, and its passband peaking against an
                         ideal Butterworth of the same cutoff
    out_of_band.csv      two tones out of band (6 and 10.5 MHz): their product at 1.5 MHz, in band,
                         referred to the input, against their amplitude

and SUMMARY_MD, a short generated table of each record against the specification's limits, misses
included. A missing corner or a garbled record fails.
"""
from __future__ import annotations

import csv
import json
import os
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from snelltune import measure  # noqa: E402
from snelltune import model as mdl  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
AMPS_MV = (25, 50, 75, 100, 150, 200, 250, 300, 400)
TONE_AMPS_MV = (10, 25, 50, 75, 100, 150, 200)
BLOCKER_AMPS_MV = (50, 100, 200, 300, 400, 500)
THD_LIMIT_DBC = -40.0
PEAK_LIMIT_DB = 1.0


def load(run_dir: str) -> dict:
    recs = {}
    for corner in CORNERS:
        path = os.path.join(run_dir, "model", corner, "model.json")
        if not os.path.isfile(path):
            raise mdl.ModelError(f"{path}: no such file")
        try:
            recs[corner] = json.load(open(path))
        except json.JSONDecodeError as exc:
            raise mdl.ModelError(f"{path}: {exc}") from exc
        if recs[corner].get("corner") != corner:
            raise mdl.ModelError(f"{path}: corner {recs[corner].get('corner')!r}, expected {corner}")
    return recs


def spans(codes: list) -> str:
    """Runs of consecutive codes as 'a to b', comma-separated."""
    out, start = [], codes[0]
    for prev, cur in zip(codes, codes[1:] + [None]):
        if cur != prev + 1 if cur is not None else True:
            out.append(f"{start}" if start == prev else f"{start} to {prev}")
            start = cur
    return ", ".join(out)


def tune_figures(run_dir: str, corner: str) -> dict:
    """The tune bench's figures of the same run at a corner (its post.log: 'name = number')."""
    path = os.path.join(run_dir, "tune", corner, "post.log")
    if not os.path.isfile(path):
        raise mdl.ModelError(f"{path}: no such file")
    out = {}
    for line in open(path):
        parts = line.split("=")
        if len(parts) == 2:
            try:
                out[parts[0].strip()] = float(parts[1])
            except ValueError as exc:
                raise mdl.ModelError(f"{path}: {line.strip()!r}") from exc
    for key in ("code_best", "fc_code0_mhz", "fc_code63_mhz", "peaking_db"):
        if key not in out:
            raise mdl.ModelError(f"{path}: no {key}")
    return out


def db(x: float) -> float:
    return 20 * np.log10(x)


def write_csv(path: str, head: list, rows: list) -> None:
    with open(path, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(head)
        for r in rows:
            w.writerow([f"{v:.6g}" if isinstance(v, float) else v for v in r])


def main(run_dir: str, out_dir: str, summary: str) -> int:
    recs = load(run_dir)
    os.makedirs(out_dir, exist_ok=True)
    best = {c: mdl.filter_from_record(r, int(r["code_best"])) for c, r in recs.items()}
    g3 = {c: float(r["g3"]) for c, r in recs.items()}
    g5 = {c: float(r["g5"]) for c, r in recs.items()}
    f_grid = np.logspace(4, np.log10(31.6e6), 251)

    thd = [[a] + [db(best[c].thd(a / 1e3, 200e3, g3[c], g5[c])) for c in CORNERS] for a in AMPS_MV]
    write_csv(os.path.join(out_dir, "thd_amplitude.csv"), ["amplitude_mv_pk"] + [f"thd_dbc_{c}" for c in CORNERS], thd)
    im3 = [[a] + [db(best[c].im3(a / 1e3, 0.9e6, 1.1e6, g3[c])) for c in CORNERS] for a in TONE_AMPS_MV]
    write_csv(os.path.join(out_dir, "im3_amplitude.csv"), ["tone_mv_pk"] + [f"im3_dbc_{c}" for c in CORNERS], im3)
    oob = [[a] + [db(best[c].im3_input_referred(a / 1e3, 6e6, 10.5e6, g3[c]) / (a / 1e3))
                  for c in CORNERS] for a in BLOCKER_AMPS_MV]
    write_csv(os.path.join(out_dir, "out_of_band.csv"),
              ["tone_mv_pk"] + [f"product_in_dbc_{c}" for c in CORNERS], oob)
    resp = []
    for code in range(64):
        row = [code]
        for c in CORNERS:
            flt = mdl.filter_from_record(recs[c], code)
            h = flt.response(f_grid)
            fc = measure.cutoff(f_grid, h)
            peak, _dev = measure.shape_error(f_grid, h, fc)
            row += [fc / 1e6, peak]
        resp.append(row)
    write_csv(os.path.join(out_dir, "response_codes.csv"),
              ["code"] + [f"{k}_{c}" for c in CORNERS for k in ("fc_mhz", "peaking_db")], resp)

    lines = ["<!-- generated by snelltune/model_records.py from the model bench's model.json of each corner; do not edit -->",
             "# Model records",
             "",
             f"From `{run_dir}/model/CORNER/model.json` (the model bench of that run: every parameter from "
             "block simulations of the corner, cells from the run's netlist, extracted where drawn). "
             "Model figures, not transistor runs; the model is weakly nonlinear (third- and fifth-order "
             "terms of one cell's DC transfer, no distortion fed back), so its figures at large "
             "amplitude are estimates.",
             "",
             "| Record | tt | ss_cold | ff_hot | Against |",
             "|---|---|---|---|---|"]

    def cross(rows, k, limit):
        """The smallest amplitude whose figure exceeds the limit, or '> largest'."""
        for r in rows:
            if r[k] > limit:
                return f"{r[0]} mV"
        return f"> {rows[-1][0]} mV"

    lines.append("| THD at 100 mV pk, 200 kHz, dBc | " + " | ".join(
        f"{thd[AMPS_MV.index(100)][k + 1]:.1f}" for k in range(3)) + " | thd row: -40 |")
    lines.append("| amplitude where THD passes -40 dBc | " + " | ".join(
        cross(thd, k + 1, THD_LIMIT_DBC) for k in range(3)) + " | rated 100 mV pk |")
    lines.append("| IM3, two tones of 50 mV pk at 0.9 and 1.1 MHz, dBc | " + " | ".join(
        f"{im3[TONE_AMPS_MV.index(50)][k + 1]:.1f}" for k in range(3)) + " | no row |")
    lines.append("| product at 1.5 MHz of 6 and 10.5 MHz tones of 200 mV pk, input-referred, dB below a tone | "
                 + " | ".join(f"{oob[BLOCKER_AMPS_MV.index(200)][k + 1]:.1f}" for k in range(3)) + " | no row |")
    ranges, overs = [], []
    for k in range(3):
        fcs = [r[1 + 2 * k] for r in resp]
        ranges.append(f"{min(fcs):.3f} to {max(fcs):.3f}")
        over = [r[0] for r in resp if r[2 + 2 * k] > PEAK_LIMIT_DB]
        overs.append(spans(over) if over else "none")
    lines.append("| cutoff over codes 0..63, MHz | " + " | ".join(ranges) + " | range rows: 1.0 and 3.5 (stretch) |")
    lines.append("| codes whose peaking exceeds 1 dB | " + " | ".join(overs) + " | shape row: 1 dB at the best code |")
    lines += ["", "The model against the transistors at the ends of the code range and at the tune bench's best "
              "code (tune bench of the same run, extracted cells):", "",
              "| Corner | fc code 0, MHz: model / transistors | fc code 63, MHz: model / transistors | "
              "peaking at the best code, dB: model / transistors |", "|---|---|---|---|"]
    for k, c in enumerate(CORNERS):
        t = tune_figures(run_dir, c)
        cb = int(t["code_best"])
        lines.append(f"| {c} | {resp[0][1 + 2 * k]:.3f} / {t['fc_code0_mhz']:.3f} | "
                     f"{resp[63][1 + 2 * k]:.3f} / {t['fc_code63_mhz']:.3f} | "
                     f"{resp[cb][2 + 2 * k]:.2f} / {t['peaking_db']:.2f} (code {cb}) |")
    lines += ["", "The full records are the CSV files in the output folder (not committed): "
              + ", ".join(sorted(f for f in os.listdir(out_dir) if f.endswith('.csv'))) + "."]
    with open(summary, "w") as f:
        f.write("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    try:
        sys.exit(main(*sys.argv[1:]))
    except (mdl.ModelError, measure.MeasureError, OSError, KeyError, ValueError) as exc:
        print(f"model records failed: {exc}", file=sys.stderr)
        sys.exit(1)
