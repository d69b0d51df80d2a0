"""The model bench: block simulations of this run's corner, the model built from them, and the
whole filter on transistors at the model's best code to compare with.

signoff runs it as a command bench (signoff/snelltune.toml, bench "model") once a corner, with
$SIGNOFF_HEADER (models, corner, temperature, vdd) and $SIGNOFF_NETLIST (the cells: extracted where
drawn) in its own decks, in $SIGNOFF_DIR. Its decks are benches/model/*.sp; it writes top files
that include them. In order:

  1. tdac.sp      I_T at codes 0, 1, 2, 4, 8, 16, 32, 63 (the tdac and bias cells)
  2. gm_it.sp     Gm of one gm cell, loaded as in the filter, against I_T (0.25 to 32 uA)
  3. filter.sp    the five integrator nodes' impedance matrix at code 32 (a first look at the
                  nodes' capacitances and losses, to place the cell's runs near the best code)
  4. cell.sp      the gm cell at I_T of that code: Gm(f), r_out, DC transfer, noise density, and
                  at the typical corner (the mismatch rows' corner) the sensitivity of its offset
                  and Gm to each device's threshold and current factor and to each resistor's
                  length
  5. filter.sp    the impedance matrix at the model's best code (the capacitances and losses the
                  model uses), again at the new best code while it moves; then, at the settled
                  code, the response and .noise on transistors

It prints "name = number" lines (signoff judges fc_err_pct and noise_err_pct) and writes
model.json. It exits non-zero when a simulation or a reading fails.
"""
from __future__ import annotations

import json
import os
import re
import sys
from typing import Dict, List, Tuple

import numpy as np

sys.path.insert(0, os.getcwd())
from snelltune import measure  # noqa: E402
from snelltune import model as mdl  # noqa: E402
from snelltune import ngrun  # noqa: E402

ROOT = os.getcwd()
DECKS = os.path.join(ROOT, "benches", "model")
TARGET_HZ = 2.0e6             # the specification's cutoff
THD_AMPLITUDE = 0.1           # V peak differential, the thd row's input
THD_FREQ = 200e3
IM3_TONES = (0.9e6, 1.1e6)    # two in-band tones of 50 mV peak each
IM3_AMPLITUDE = 0.05
NOISE_BAND = (10e3, 2e6)      # the noise row's band
DV_STEP = 2e-3                # threshold step of a sensitivity run, V
BETA_STEP = 0.02              # current-factor step, relative
LEN_STEP = 0.01               # resistor length step, relative
# zeros and poles of the fit of Gm(f): the cell's C_C lead through the CM paths' cascodes and its
# mirror poles need 3 and 4 (cell run, tt and ff_hot, schematic: 0.001 % and 0.001 deg to 50 MHz;
# 2 and 2 erred by 0.18 to 0.22 deg at 2 MHz and 3.7 % above 10 MHz)
GM_FIT = (3, 4)


class BenchError(RuntimeError):
    """A simulation or a reading that failed."""


# ---------------------------------------------------------------- running ngspice

def run_deck(name: str, lines: List[str], run_dir: str) -> str:
    """ngrun.run_deck with its messages apart (name.err) and no transient operating point."""
    return ngrun.run_deck(name, lines, run_dir, err_file=True, no_transient_op=True)


def nodeset_run(name: str, lines: List[str], run_dir: str) -> str:
    """Run a deck whose control lines end in an operating point, write that point's node voltages
    (ngspice's wrnodev) as .nodeset lines to run_dir/name.inc and return the path, for the decks
    that follow at the same operating point. From a nodeset at every node the first plain Newton
    step converges (a dozen iterations), where each of those decks' analyses would otherwise find
    its operating point by gmin stepping from zero (about 950 iterations on the extracted filter,
    20 s at tt). ngspice lets the nodesets go once they hold and converges on the circuit alone, so
    the point is the circuit's own; where the plain step fails it steps gmin as before. Device
    internal nodes (names with #) are left out."""
    raw = os.path.join(run_dir, name + ".txt")
    run_deck(name, lines + [f"wrnodev {raw}", ".endc", ".end"], run_dir)
    return ngrun.nodesets(raw, os.path.join(run_dir, name + ".inc"), f"snelltune/model_bench.py from {name}.sp")


def header(title: str) -> List[str]:
    return [f"model {title}", f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}"]


def log_values(text: str, tag: str) -> Dict[str, float]:
    """'tag: NAME VALUE' lines of a log."""
    out = {}
    for name, value in re.findall(rf"^{tag}: (\S+) (\S+)\s*$", text, re.M):
        try:
            out[name] = float(value)
        except ValueError as exc:
            raise BenchError(f"{tag}: {name} = {value!r} is not a number") from exc
    return out


# ---------------------------------------------------------------- netlist text

def subckt_blocks(text: str) -> Dict[str, str]:
    """Each .subckt ... .ends block of a netlist, by its (lower-case) name, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    blocks = {}
    for m in re.finditer(r"^\.subckt\s+(\S+)[^\n]*\n.*?^\.ends\b[^\n]*", joined, re.M | re.S | re.I):
        blocks[m.group(1).lower()] = m.group(0)
    return blocks


def with_pins(block: str, new_name: str, pins: List[str]) -> str:
    """The same subcircuit under a new name, with more of its nets brought out as pins."""
    first, rest = block.split("\n", 1)
    words = first.split()
    nets = set(re.findall(r"\S+", rest))
    for p in pins:
        if p not in nets:
            raise BenchError(f"{words[1]}: net {p} not found")
    head = " ".join([words[0], new_name] + words[2:] + pins)
    body = re.sub(r"^\.ends\b.*$", f".ends {new_name}", rest, flags=re.M | re.I)
    return head + "\n" + body


def rewire(block: str, inst: str, cell: str, new_cell: str, extra: List[str]) -> str:
    """Instance inst of cell becomes an instance of new_cell with the extra nets on its new pins."""
    pat = re.compile(rf"^({re.escape(inst)}\s.*?)\s+{re.escape(cell)}\s*$", re.M | re.I)
    new, n = pat.subn(lambda m: f"{m.group(1)} {' '.join(extra)} {new_cell}", block)
    if n != 1:
        raise BenchError(f"instance {inst} of {cell}: found {n} times")
    return new


def probe_levels(netlist: str) -> List[str]:
    """snelltune_probe: the IP with its integrator node pairs a1, h1 (bq_hq n1), a2, l1 (bq_lq n1)
    on pins, made from the SPICE levels and, for a level in the run's netlist (bq_hq where drawn),
    from the netlist's own text."""
    cells = subckt_blocks(netlist)
    own = {}
    for level in ("lp1", "bq_hq", "bq_lq", "lpf5", "snelltune"):
        own[level] = subckt_blocks(open(os.path.join(ROOT, "spice", level + ".spice")).read())[level]
    out = []
    for level in ("lp1", "bq_hq", "bq_lq"):
        if level not in cells:
            out.append(own[level])
    src_hq = cells.get("bq_hq", own["bq_hq"])
    out.append(with_pins(src_hq, "bq_hq_probe", ["n1p", "n1n"]))
    out.append(with_pins(own["bq_lq"], "bq_lq_probe", ["n1p", "n1n"]))
    pins = ["a1p", "a1n", "h1p", "h1n", "a2p", "a2n", "l1p", "l1n"]
    lpf = rewire(own["lpf5"], "xs2", "bq_hq", "bq_hq_probe", ["h1p", "h1n"])
    lpf = rewire(lpf, "xs3", "bq_lq", "bq_lq_probe", ["l1p", "l1n"])
    out.append(with_pins(lpf, "lpf5_probe", pins))
    top = rewire(own["snelltune"], "xf", "lpf5", "lpf5_probe", pins)
    out.append(with_pins(top, "snelltune_probe", pins))
    return out


def gm_devices(netlist: str) -> Tuple[List[Tuple[str, str, float, float, float]], List[List[int]]]:
    """The gm cell's devices with a mismatch of their own: (instance, kind, w, l, m) for each MOS
    (kind nmos or pmos) whose terminals are not all on the rails, and each rhigh (kind rhigh) that
    carries a signal; and the devices in parallel groups (indices into that list): the fingers of
    one transistor, drawn as devices of their own, share their nets (drain and source either way
    round), kind and size, so that each takes the same share of a step given to all of them."""
    block = subckt_blocks(netlist).get("gm")
    if block is None:
        raise BenchError("the run's netlist holds no gm cell")
    rails = {"vdd", "vss"}
    devs = []
    keys = []
    for line in block.split("\n")[1:]:
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        params = dict(re.findall(r"(\w+)=(\S+)", line))
        model = next((w for w in words[1:] if "=" not in w and w.startswith(("sg13_hv_", "rhigh"))), None)
        if model is None:
            continue
        nodes = words[1: words.index(model)]
        if set(n.lower() for n in nodes[:3]) <= rails:
            continue
        w = _si(params.get("w", "0"))
        l = _si(params.get("l", "0"))
        m = _si(params.get("m", "1"))
        kind = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos", "rhigh": "rhigh"}.get(model)
        if kind is None or w <= 0 or l <= 0:
            raise BenchError(f"gm: device line not understood: {line[:80]}")
        devs.append((words[0].lower(), kind, w, l, m))
        nets = [n.lower() for n in nodes]
        ends = tuple(sorted((nets[0], nets[2] if kind != "rhigh" else nets[1])))
        rest = tuple(nets[1:2] + nets[3:]) if kind != "rhigh" else tuple(nets[2:])
        keys.append((kind, ends, rest, w, l, m))
    if not any(d[1] == "rhigh" for d in devs) or sum(d[1] != "rhigh" for d in devs) < 10:
        raise BenchError("gm: fewer devices than the cell has")
    groups: Dict[tuple, List[int]] = {}
    for i, key in enumerate(keys):
        groups.setdefault(key, []).append(i)
    return devs, list(groups.values())


def _si(text: str) -> float:
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    m = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not m:
        raise BenchError(f"not a number: {text}")
    return float(m.group(1)) * scale.get(m.group(2) or "", 1.0)


def kit_mismatch() -> Dict[str, float]:
    """The kit's mismatch coefficients, read from its mismatch libraries: MOS threshold (V um) and
    current factor (um), each over sqrt(W L); rhigh sheet (% um) and width and length (um)."""
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")
    mos = open(os.path.join(models, "sg13g2_moshv_mismatch.lib")).read()
    out = {}
    for kind in ("nmos", "pmos"):
        for par in ("delvto", "factuo"):
            m = re.search(rf"^\.param\s+sg13g2_hv_{kind}_{par}_mm\s*=\s*(\S+)", mos, re.M)
            if not m:
                raise BenchError(f"kit: no {kind} {par} mismatch coefficient")
            out[f"{kind}_{par}"] = float(m.group(1))
    res = open(os.path.join(models, "resistors_mod_mismatch.lib")).read()
    block = re.search(r"^\.subckt rhigh\b.*?^\.ends", res, re.M | re.S)
    if not block:
        raise BenchError("kit: no rhigh in the resistor mismatch library")
    for par in ("smm_rsh", "smm_w", "smm_l"):
        m = re.search(rf"^\+{par}=(\S+)", block.group(0), re.M)
        if not m:
            raise BenchError(f"kit: no rhigh {par}")
        out[f"rhigh_{par}"] = float(m.group(1))
    return out


def device_sigmas(dev: Tuple[str, str, float, float, float], kit: Dict[str, float]) -> Dict[str, float]:
    """One device's sigmas: the kit's form for MOS, sigma = coefficient/sqrt(m W L) (W, L in um);
    for rhigh, the relative sigma of R from its sheet (smm_rsh % over sqrt(W L)), width and length
    terms (smm_w/W, smm_l/L) taken as independent."""
    name, kind, w, l, m = dev
    area = m * w * l * 1e12
    if kind in ("nmos", "pmos"):
        return {"vt": kit[f"{kind}_delvto"] / np.sqrt(area), "beta": kit[f"{kind}_factuo"] / np.sqrt(area)}
    wu, lu = w * 1e6, l * 1e6
    rel = np.sqrt((kit["rhigh_smm_rsh"] / 100) ** 2 / (wu * lu) + (kit["rhigh_smm_w"] / wu) ** 2
                  + (kit["rhigh_smm_l"] / lu) ** 2)
    return {"len": float(rel)}


def sensitivity_block(devs, groups) -> List[str]:
    """Control lines: a two-point DC sweep of vd (+-0.5 mV) for the nominal cell, then for each
    parallel group of devices with one parameter stepped in all of them; each prints the group's
    input-referred offset step and relative Gm step against the nominal, under its first device's
    name. One run a group, not a device: the extracted cell has 5 times as many devices as the
    schematic (one a finger), and these runs took most of the model bench at tt."""
    lines = [".control",
             "setplot const",
             "let gb = 0",
             "let ib = 0",
             "dc vd -0.5m 0.5m 1m",
             "let idd = (i(vsn) - i(vsp))/2",
             "let vdg = v(inp) - v(inn)",
             "let const.gb = (idd[1] - idd[0])/(vdg[1] - vdg[0])",
             "let const.ib = (idd[1] + idd[0])/2",
             "let gbe = const.gb",
             'echo "sens: nominal gm $&gbe 0"',
             "destroy $curplot"]

    def step(inst, paths, par, value, restore, kind):
        return [f"alter {path}[{par}] = {value}" for path in paths] + [
                "dc vd -0.5m 0.5m 1m",
                "let idd = (i(vsn) - i(vsp))/2",
                "let vdg = v(inp) - v(inn)",
                "let gs = (idd[1] - idd[0])/(vdg[1] - vdg[0])",
                "let dvos = -((idd[1] + idd[0])/2 - const.ib)/const.gb",
                "let dg = gs/const.gb - 1",
                f'echo "sens: {inst} {kind} $&dvos $&dg"',
                "destroy $curplot"] + [f"alter {path}[{par}] = {restore}" for path in paths]

    for group in groups:
        inst, kind = devs[group[0]][:2]
        insts = [devs[i][0] for i in group]
        if kind in ("nmos", "pmos"):
            paths = [f"@n.xdut.{i}.nsg13_hv_{kind}" for i in insts]
            lines += step(inst, paths, "delvto", DV_STEP, 0, "vt")
            lines += step(inst, paths, "factuo", 1 + BETA_STEP, 1, "beta")
        else:
            paths = [f"@n.xdut.{i}.nr1" for i in insts]
            lines += [f"let l0 = {paths[0]}[l]", f"let l1 = l0*{1 + LEN_STEP}"]
            lines += step(inst, paths, "l", "$&l1", "$&l0", "len")
    lines.append(".endc")
    return lines


# ---------------------------------------------------------------- reading the block results

def read_sens(text: str) -> Dict[Tuple[str, str], Tuple[float, float]]:
    out = {}
    for inst, kind, a, b in re.findall(r"^sens: (\S+) (\S+) (\S+) (\S+)\s*$", text, re.M):
        try:
            out[(inst, kind)] = (float(a), float(b))
        except ValueError as exc:
            raise BenchError(f"sensitivity of {inst} {kind}: not a number") from exc
    return out


def cell_sigmas(devs, groups, sens, kit) -> Tuple[float, float]:
    """One cell's offset sigma (V) and relative Gm sigma from the sensitivity runs: each device of
    a parallel group takes 1/n of its group's step (n devices, each its own mismatch draw)."""
    steps = {"vt": DV_STEP, "beta": BETA_STEP, "len": LEN_STEP}
    off, gmr = [], []
    for group in groups:
        head = devs[group[0]][0]
        for i in group:
            for kind, sigma in device_sigmas(devs[i], kit).items():
                if (head, kind) not in sens:
                    raise BenchError(f"no sensitivity run of {head} {kind}")
                dvos, dg = sens[(head, kind)]
                off.append((dvos / len(group) / steps[kind], sigma))
                gmr.append((dg / len(group) / steps[kind], sigma))
    return mdl.sigma_from_sensitivities(off), mdl.sigma_from_sensitivities(gmr)


def read_z(run_dir: str) -> Tuple[np.ndarray, np.ndarray]:
    """The nodes' impedance matrices Z(f) from z1.txt .. z5.txt: (f, Z[f, node, column])."""
    cols = []
    f0 = None
    for k in range(1, 6):
        f, hs = measure.read_ac(os.path.join(run_dir, f"z{k}.txt"), 5)
        if f0 is not None and (len(f) != len(f0) or not np.allclose(f, f0)):
            raise BenchError(f"z{k}.txt: its frequencies differ from z1.txt")
        f0 = f
        cols.append(np.array(hs).T)
    return f0, np.stack(cols, axis=2)


def fixture_source_ohm() -> float:
    """The differential source resistance of benches/fixture.inc (its rsp and rsn)."""
    text = open(os.path.join(ROOT, "benches", "fixture.inc")).read()
    vals = [_si(v) for v in re.findall(r"^rs[pn]\s+\S+\s+\S+\s+(\S+)", text, re.M)]
    if len(vals) != 2:
        raise BenchError("benches/fixture.inc: source resistors rsp and rsn not found")
    return sum(vals)


# ---------------------------------------------------------------- the bench

def main() -> int:
    run = os.environ["SIGNOFF_DIR"]
    temp = float(os.environ["SIGNOFF_TEMP"])
    netlist = open(os.environ["SIGNOFF_NETLIST"]).read()
    for cell in ("gm", "cmfb", "tdac", "bias"):
        if cell not in subckt_blocks(netlist):
            raise BenchError(f"the run's netlist holds no {cell} cell")
    levels = probe_levels(netlist)
    with open(os.path.join(run, "probe_levels.spice"), "w") as f:
        f.write("* written by snelltune/model_bench.py: the SPICE levels with the integrator nodes on pins\n")
        f.write("\n".join(levels) + "\n")

    # 1. the tdac's I_T against the code
    log = run_deck("tdac", header("tdac") + [f".include {DECKS}/tdac.sp"], run)
    bits = {int(c): float(i) for c, i in re.findall(r"^modeltdac: code (\d+) it (\S+)", log, re.M)}
    it_code = mdl.it_of_code(bits)
    if 63 not in bits:
        raise BenchError("tdac: code 63 not simulated")
    it_sum_err = mdl.err_pct(it_code[63], bits[63])

    # 2. Gm against I_T (the cell at the cmc that balances it at I_T of code 32)
    it_mid = it_code[32]
    log = run_deck("gm_it", header("gm_it") + [f".param it={it_mid:.6e} vcmc=0.85",
                                               f".include {DECKS}/cell.inc",
                                               ".control", "dc vcmc 0.4 1.4 0.002",
                                               "let icm = i(vsp) + i(vsn)", "meas dc cmc_bal when icm=0",
                                               'echo "modelcell: cmc $&cmc_bal"',
                                               "alter vcmc dc = cmc_bal", "destroy $curplot", ".endc",
                                               f".include {DECKS}/gm_it.sp"], run)
    d = measure.read_columns(os.path.join(run, "gm_it.txt"), 2)
    if len(d) != 128:
        raise BenchError(f"gm_it.txt: {len(d)} points, 128 expected")
    d = d[np.argsort(d[:, 0])]
    it_grid, gm_grid = d[:, 0], d[:, 1]
    gm_code = mdl.gm_of_it(it_grid, gm_grid, it_code)

    filt_lines = header("filter") + [f".include {run}/probe_levels.spice",
                                     "xdut inp inn outp outn d5 d4 d3 d2 d1 d0 iref vcm vdd 0 a1p a1n h1p h1n "
                                     "a2p a2n l1p l1n snelltune_probe",
                                     f".include {ROOT}/benches/fixture.inc"]

    # the filter's operating point at each code, as nodesets for its runs at that code
    ns_by_code: Dict[int, str] = {}

    def filter_run(code: int, full: bool) -> str:
        """The whole filter at a code: the matrix of node impedances (full=False), or its AC and
        noise alone (full=True); both from the operating point at that code as nodesets."""
        if code not in ns_by_code:
            ns_by_code[code] = nodeset_run(
                f"filter_{code}_op", filt_lines + [".control", "setplot const", "let vsup = @vdd[dc]",
                                                   f"let pins_code = {code}",
                                                   ".include benches/codepins.inc", "op"], run)
        return run_deck(f"filter_{code}" + ("" if full else "_z"),
                        filt_lines + [f".include {ns_by_code[code]}",
                                      # the first plain Newton step, from the nodesets (the
                                      # fixture skips it: from its own starting guess it
                                      # orders the matrix badly); stepping and the transient
                                      # fallback as the fixture has them
                                      ".control", "optran 1 1 1 100n 60u 0", ".endc",
                                      f".csparam code={code} full={1 if full else 0}",
                                      f".include {DECKS}/filter.sp"], run)

    # the impedance matrix at each code, run once a code (each of its five AC runs costs an
    # operating point of the whole filter)
    z_by_code: Dict[int, Tuple[np.ndarray, np.ndarray]] = {}

    def z_at(code: int) -> Tuple[np.ndarray, np.ndarray]:
        if code not in z_by_code:
            filter_run(code, full=False)
            z_by_code[code] = read_z(run)
        return z_by_code[code]

    def loads_at(fz: np.ndarray, z: np.ndarray, shape, gm0, g_o) -> Tuple[Dict[str, float], Dict[str, float]]:
        """The nodes' capacitances and losses at the matrix's frequency nearest the target."""
        k = int(np.argmin(np.abs(np.log(fz / TARGET_HZ))))
        return mdl.node_loads(z[k], fz[k], mdl.self_loads(shape, gm0, fz[k]), g_o)

    flat = mdl.RationalGm(1.0, np.array([1.0]), np.array([1.0]))
    f_grid = np.logspace(4, np.log10(31.6e6), 251)

    # 3. first look at the nodes' capacitances and losses (code 32), and a first best code with
    # flat Gm and no output conductance
    fz, z = z_at(32)
    caps0, loss0 = loads_at(fz, z, flat, gm_code[32], 0.0)

    def fc_by_code(caps, loss, shape, g_o) -> np.ndarray:
        return np.array([mdl.Filter(caps, shape, gm_code[c], g_o, loss).cutoff(f_grid) for c in range(64)])

    code1 = mdl.best_code(fc_by_code(caps0, loss0, flat, 0.0), TARGET_HZ)

    # 4. the cell at I_T of that code
    # the sensitivity runs only at the typical corner, where the specification holds its mismatch
    # rows (at ss_cold they alone take 9 minutes)
    mismatch = os.environ.get("SIGNOFF_PROCESS") == "tt"
    devs, groups = gm_devices(netlist)
    kit = kit_mismatch()
    cell_lines = header("cell") + [f".param it={it_code[code1]:.6e} vcmc=0.85", f".include {DECKS}/cell.inc"]
    cell_ns = nodeset_run("cell_op", cell_lines + [".control", "dc vcmc 0.4 1.4 0.002",
                                                   "let icm = i(vsp) + i(vsn)",
                                                   "meas dc cmc_bal when icm=0",
                                                   "alter vcmc dc = cmc_bal", "destroy $curplot", "op"], run)
    log = run_deck("cell", cell_lines + [f".include {cell_ns}", f".include {DECKS}/cell.sp"]
                   + (sensitivity_block(devs, groups) if mismatch else []) + [".end"], run)
    vals = log_values(log, "modelcell")
    for key in ("cmc", "rout", "id0"):
        if key not in vals:
            raise BenchError(f"cell: no {key} on the log")
    fg, (gm_loaded, swing) = measure.read_ac(os.path.join(run, "gm_ac.txt"), 2)
    fy, y_out = measure.read_ac(os.path.join(run, "yout_ac.txt"))
    gmf = mdl.gm_shorted(fg, gm_loaded, swing, fy, y_out)
    shape = mdl.fit_gm(fg, gmf, *GM_FIT)
    fit_mag, fit_ph = mdl.fit_error(shape, fg, gmf)
    dc = measure.read_columns(os.path.join(run, "gm_dc.txt"), 4)
    g1, g3, g5 = mdl.fit_cubic(dc[:, 3], dc[:, 1], 0.25)
    nz = measure.read_columns(os.path.join(run, "noise.txt"), 2)
    s_w, f_k, alpha = mdl.fit_noise(nz[:, 0], nz[:, 1], 1e3, 10e6)
    if mismatch:
        sens = read_sens(log)
        if ("nominal", "gm") not in sens:
            raise BenchError("cell: no nominal sensitivity run")
        sig_os_cell, sig_gm_cell = cell_sigmas(devs, groups, sens, kit)
    g_o = 1.0 / vals["rout"]
    gm_scale = shape.g0 / gm_code[code1]      # the cell run's Gm against the sweep's at that I_T

    # 5. the model's best code on the nodes' loads at that code, until the code repeats: where
    # two codes each point at the other (the loads move with the code), the one whose cutoff on
    # its own loads lies nearer the target; then the whole filter at that code
    loads: Dict[int, Tuple[Dict[str, float], Dict[str, float]]] = {}
    seen: List[int] = []
    code = mdl.best_code(fc_by_code(caps0, loss0, shape, g_o), TARGET_HZ)
    while True:
        fz, z = z_at(code)
        loads[code] = loads_at(fz, z, shape, gm_code[code], g_o)
        seen.append(code)
        new = mdl.best_code(fc_by_code(*loads[code], shape, g_o), TARGET_HZ)
        if new == code:
            break
        if new in loads:
            cycle = seen[seen.index(new):]
            code = min(cycle, key=lambda c: abs(mdl.Filter(loads[c][0], shape, gm_code[c], g_o, loads[c][1])
                                                .cutoff(f_grid) - TARGET_HZ))
            break
        if len(seen) == 4:
            raise BenchError(f"the model's best code does not settle: {' then '.join(map(str, seen + [new]))}")
        code = new
    log = filter_run(code, full=True)
    caps, loss = loads[code]
    fcs = fc_by_code(caps, loss, shape, g_o)

    flt = mdl.Filter(caps, shape, gm_code[code], g_o, loss)
    fc_model = flt.cutoff(f_grid)
    ft, ht = measure.read_ac(os.path.join(run, "ac_tr.txt"))
    fc_tr = measure.cutoff(ft, ht)
    fn, vn_tr = measure.read_columns(os.path.join(run, "noise_tr.txt"), 2).T
    vn_total_tr = log_values(log, "modelfilter").get("vn_in_total")
    if vn_total_tr is None:
        raise BenchError("filter: no integrated noise on the log")
    f_noise = np.logspace(np.log10(NOISE_BAND[0]), np.log10(NOISE_BAND[1]), 401)
    s_in = flt.input_noise(f_noise, mdl.noise_density(f_noise, s_w, f_k, alpha), fixture_source_ohm(), temp)
    vn_model = mdl.integrate_noise(f_noise, s_in)
    s_in_tr_grid = flt.input_noise(fn, mdl.noise_density(fn, s_w, f_k, alpha), fixture_source_ohm(), temp)
    thd = flt.thd(THD_AMPLITUDE, THD_FREQ, g3, g5)
    im3 = flt.im3(IM3_AMPLITUDE, IM3_TONES[0], IM3_TONES[1], g3)
    off = flt.offset_gain()
    sens_fc = {}
    for cell, *_ in mdl.CELLS:
        p = mdl.Filter(caps, shape, gm_code[code], g_o, loss, {cell: 1.01})
        sens_fc[cell] = (p.cutoff(f_grid) / fc_model - 1) / 0.01

    figures = {
        "code_best": code,
        "fc_mhz": fc_model / 1e6,
        "fc_tr_mhz": fc_tr / 1e6,
        "fc_err_pct": mdl.err_pct(fc_model, fc_tr),
        "noise_mv": vn_model * 1e3,
        "noise_tr_mv": vn_total_tr * 1e3,
        "noise_err_pct": mdl.err_pct(vn_model, vn_total_tr),
        "thd_dbc": 20 * np.log10(thd),
        "im3_dbc": 20 * np.log10(im3),
        "gm_us": gm_code[code] * 1e6,
        "it_ua": it_code[code] * 1e6,
        "it_sum_err_pct": it_sum_err,
        "gm_cell_run_err_pct": abs(gm_scale - 1) * 100,
        "rout_mohm": vals["rout"] / 1e6,
        "g3_ua_per_v3": g3 * 1e6,
        "vn_white_nv": np.sqrt(s_w) * 1e9,
        "f_corner_khz": f_k / 1e3,
        "fit_mag_err_pct": fit_mag,
        "fit_phase_err_deg": fit_ph,
    }
    if mismatch:
        figures["offset_mv"] = np.sqrt(sum(v ** 2 for v in off.values())) * sig_os_cell * 1e3
        figures["fc_sigma_pct"] = np.sqrt(sum(v ** 2 for v in sens_fc.values())) * sig_gm_cell * 100
        figures["offset_cell_mv"] = sig_os_cell * 1e3
        figures["gm_sigma_cell_pct"] = sig_gm_cell * 100
    w_t = 2 * np.pi * TARGET_HZ
    for name in mdl.NODES:
        figures[f"c_{name}_pf"] = caps[name] * 1e12
    for name in mdl.NODES:
        figures[f"g_{name}_us"] = w_t ** 2 * loss[name] * 1e6     # the node's loss at 2 MHz
    for name, value in figures.items():
        measure.emit(name, value)
    record = {
        "generated_by": "snelltune/model_bench.py",
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
        "netlist": "cells from the run's netlist (extracted where drawn)",
        "code_best": code,
        "figures": figures,
        "fc_by_code_hz": [float(x) for x in fcs],
        "it_by_code_a": [float(x) for x in it_code],
        "gm_by_code_s": [float(x) for x in gm_code],
        "gm_it": {"it_a": it_grid.tolist(), "gm_s": gm_grid.tolist()},
        "gm_shape": {"g0": shape.g0, "num": shape.num.tolist(), "den": shape.den.tolist(),
                     "zeros_hz": [str(x) for x in shape.zeros_hz()], "poles_hz": [str(x) for x in shape.poles_hz()]},
        "g_o_s": g_o, "g3": g3, "g5": g5,
        "noise_fit": {"s_w": s_w, "f_k": f_k, "alpha": alpha},
        "caps_f": caps,
        "loss_fs": loss,
        "noise": {"f_hz": fn.tolist(), "model_v_rthz": np.sqrt(s_in_tr_grid).tolist(),
                  "transistor_v_rthz": vn_tr.tolist()},
        "offset_gain": off, "fc_sensitivity": sens_fc,
        "temp_c": temp, "source_ohm": fixture_source_ohm(),
    }
    with open(os.path.join(run, "model.json"), "w") as f:
        json.dump(record, f, indent=1)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ngrun.RunError, mdl.ModelError, measure.MeasureError, OSError, KeyError) as exc:
        print(f"model bench failed: {exc}", file=sys.stderr)
        sys.exit(1)
