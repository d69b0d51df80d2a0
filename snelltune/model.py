"""snelltune model of errors and noise.

The filter as the designer draws it on paper: ten equal transconductors on five integrator nodes,
each node a capacitance, the output conductances of the cells that drive it, and the loss of the
gm inputs on it. Every parameter comes from block simulations of the run
(snelltune/model_bench.py); nothing here is a design value.

Conventions. Node voltages are differential, v = v(p) - v(n). A current i "into a node" flows into
its p side and out of its n side; a floating capacitance C across the pair then takes i = s*C*v
(2 pF grounded a side is 1 pF here). The gm cell is inverting: with its input v_in = v(inp) - v(inn)
it drives i = -Gm(s)*v_in into the node on its outputs. A cell whose inputs are crossed sees -v.

With node voltages V, the filter input vin, and currents J injected at the nodes,

    Y(s) V = b(s) vin + J,   Y[m, m] = s*C_m - s^2*L_m + n_m*g_o + sum of Gm(s) of cells from m to m,
                             Y[m, j] = sigma*Gm(s) for a cell from node j to node m,
                             b[m]    = -sigma*Gm(s) for the input cell (sigma = -1: crossed),

and H(s) = V_out/vin. L_m is the node's loss: each gm input on the node loads it with its C_C, a
capacitance C_x seen through the 1/gm_x of the cascode source it drives (the outputs' fixed CM
paths), s*C_x/(1 + s*C_x/gm_x) = s*C_x - s^2*C_x^2/gm_x + ..., so the node's conductance grows as
w^2*L_m with L_m the sum of C_x^2/gm_x (F s); its C_x is part of C_m. Noise, distortion and offset enter as currents at a cell's output node: a
cell with input-referred noise or offset e adds -sigma*Gm*e; its third-order term adds
-sigma*g3*u^3 for an input u.
"""
from __future__ import annotations

from dataclasses import dataclass, field
from typing import Dict, List, Sequence, Tuple

import numpy as np

K_BOLTZMANN = 1.380649e-23

# ---------------------------------------------------------------- the filter's topology

NODES: Tuple[str, ...] = ("a1", "h1", "a2", "l1", "out")
# (cell, its input node or "in", sigma: +1 straight, -1 crossed, its output node)
CELLS: Tuple[Tuple[str, str, int, str], ...] = (
    ("lp1.g1", "in", -1, "a1"),
    ("lp1.g2", "a1", +1, "a1"),
    ("bq_hq.g1", "a1", -1, "h1"),
    ("bq_hq.g2", "h1", +1, "h1"),
    ("bq_hq.g4", "a2", +1, "h1"),
    ("bq_hq.g3", "h1", -1, "a2"),
    ("bq_lq.g1", "a2", -1, "l1"),
    ("bq_lq.g2", "l1", +1, "l1"),
    ("bq_lq.g4", "out", +1, "l1"),
    ("bq_lq.g3", "l1", -1, "out"),
)


class ModelError(ValueError):
    """Block results that the model cannot use."""


# ---------------------------------------------------------------- one transconductor

@dataclass
class RationalGm:
    """Gm(s) = g0 * (1 + a1 s + a2 s^2 + ...)/(1 + b1 s + b2 s^2 + ...), s in rad/s."""
    g0: float
    num: np.ndarray          # [1, a1, a2, ...]
    den: np.ndarray          # [1, b1, b2, ...]

    def __call__(self, s: np.ndarray | complex) -> np.ndarray:
        s = np.asarray(s, dtype=complex)
        return self.g0 * _poly(self.num, s) / _poly(self.den, s)

    def zeros_hz(self) -> np.ndarray:
        return _roots(self.num) / (2 * np.pi)

    def poles_hz(self) -> np.ndarray:
        return _roots(self.den) / (2 * np.pi)


def _poly(c: np.ndarray, s: np.ndarray) -> np.ndarray:
    """c[0] + c[1] s + c[2] s^2 + ..."""
    return np.polyval(np.asarray(c)[::-1], s)


def _roots(c: np.ndarray) -> np.ndarray:
    c = np.trim_zeros(np.asarray(c, dtype=float), "b")
    return np.roots(c[::-1]) if len(c) > 1 else np.array([])


def fit_gm(f: Sequence[float], gm: Sequence[complex], nz: int = 2, npole: int = 2,
           iterations: int = 20) -> RationalGm:
    """Rational fit of a measured Gm(jw) with nz zeros and npole poles, normalised to Gm(0).

    Sanathanan-Koerner iteration on N(s) - Gm*D(s) = 0, each step a linear least-squares problem
    weighted by 1/|D| of the step before, frequency scaled to 1/(2*pi*f_max) for conditioning. A
    fit with a pole in the right half-plane is no transconductor and is refused."""
    f = np.asarray(f, dtype=float)
    gm = np.asarray(gm, dtype=complex)
    if f.ndim != 1 or f.shape != gm.shape or len(f) < nz + npole + 3:
        raise ModelError("Gm(f): too few points or shapes differ")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(gm))) or np.any(f <= 0):
        raise ModelError("Gm(f): not finite or a frequency <= 0")
    g0 = gm[0].real
    if g0 <= 0:
        raise ModelError("Gm(f): Gm at the lowest frequency is not positive")
    w0 = 2 * np.pi * f.max()
    x = 1j * 2 * np.pi * f / w0
    h = gm / g0
    wt = np.ones_like(f)
    den = np.ones(npole + 1)
    for _ in range(iterations):
        # unknowns: a1..a_nz, b1..b_np;   sum a_k x^k - h sum b_k x^k = h - 1
        cols = [x ** k for k in range(1, nz + 1)] + [-h * x ** k for k in range(1, npole + 1)]
        a = np.array(cols).T * wt[:, None]
        rhs = (h - 1) * wt
        a_ri = np.vstack([a.real, a.imag])
        rhs_ri = np.concatenate([rhs.real, rhs.imag])
        sol, *_ = np.linalg.lstsq(a_ri, rhs_ri, rcond=None)
        num = np.concatenate([[1.0], sol[:nz]])
        den = np.concatenate([[1.0], sol[nz:]])
        wt = 1.0 / np.abs(_poly(den, x))
    scale = w0 ** -np.arange(max(nz, npole) + 1)
    fit = RationalGm(g0, num * scale[: nz + 1], den * scale[: npole + 1])
    if np.any(fit.poles_hz().real >= 0):
        raise ModelError(f"Gm(f): the fit has a pole in the right half-plane ({fit.poles_hz()} Hz)")
    return fit


def gm_shorted(f: Sequence[float], gm_loaded: Sequence[complex], swing: Sequence[complex],
               f_out: Sequence[float], y_out: Sequence[complex]) -> np.ndarray:
    """Gm at shorted outputs from a cell run on loads: the cell's outputs carry i = Gm*v_in +
    Y_out*v_out, so with the loaded Gm i/v_in and the outputs' swing v_out/v_in,

        Gm = i/v_in - Y_out*(v_out/v_in).

    The node equations take this Gm: a node's own capacitance, the outputs' with it, is C_m."""
    f = np.asarray(f, dtype=float)
    arrays = [np.asarray(a, dtype=complex) for a in (gm_loaded, swing, y_out)]
    if (f.ndim != 1 or any(a.shape != f.shape for a in arrays) or np.shape(f_out) != f.shape
            or not np.allclose(f_out, f)):
        raise ModelError("Gm at shorted outputs: the runs' frequencies or shapes differ")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise ModelError("Gm at shorted outputs: a value is not finite")
    gm, sw, yo = arrays
    return gm - yo * sw


def fit_error(model: RationalGm, f: Sequence[float], gm: Sequence[complex]) -> Tuple[float, float]:
    """Largest |Gm| error (%) and phase error (deg) of a fit against the measured points."""
    fit = model(1j * 2 * np.pi * np.asarray(f))
    gm = np.asarray(gm)
    mag = np.max(np.abs(np.abs(fit) / np.abs(gm) - 1)) * 100
    ph = np.max(np.abs(np.angle(fit / gm, deg=True)))
    return float(mag), float(ph)


def fit_cubic(v: Sequence[float], i: Sequence[float], vmax: float) -> Tuple[float, float, float]:
    """Fit i = i0 + g1 v + g2 v^2 + g3 v^3 + g5 v^5 of a DC transfer over |v| <= vmax (least
    squares); returns the odd terms g1, g3, g5 (i0 and g2 are the offset and a residual asymmetry)."""
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    sel = np.abs(v) <= vmax
    if v.shape != i.shape or sel.sum() < 7:
        raise ModelError("DC transfer: too few points inside the fit range")
    x = v[sel]
    a = np.vstack([np.ones_like(x), x, x ** 2, x ** 3, x ** 5]).T
    (_i0, g1, _g2, g3, g5), *_ = np.linalg.lstsq(a, i[sel], rcond=None)
    if g1 <= 0:
        raise ModelError("DC transfer: its slope is not positive")
    return float(g1), float(g3), float(g5)


def fit_noise(f: Sequence[float], vn: Sequence[float], f_lo: float, f_hi: float) -> Tuple[float, float, float]:
    """White plus 1/f: S(f) = s_w * (1 + (f_k/f)^alpha), fitted to the density vn (V/sqrt(Hz)) in
    log measure between f_lo and f_hi. Returns (s_w in V^2/Hz, f_k in Hz, alpha)."""
    f = np.asarray(f, dtype=float)
    if np.any(np.asarray(vn, dtype=float) <= 0):
        raise ModelError("noise density: a value <= 0")
    s = np.asarray(vn, dtype=float) ** 2
    sel = (f >= f_lo) & (f <= f_hi)
    if f.shape != s.shape or sel.sum() < 6 or np.any(s[sel] <= 0):
        raise ModelError("noise density: too few positive points inside the fit range")
    f, s = f[sel], s[sel]
    best = None
    for alpha in np.linspace(0.6, 1.6, 101):
        # s = s_w + k f^-alpha is linear in (s_w, k); relative error weights
        a = np.vstack([np.ones_like(f), f ** -alpha]).T / s[:, None]
        (sw, k), *_ = np.linalg.lstsq(a, np.ones_like(f), rcond=None)
        if sw <= 0 or k <= 0:
            continue
        err = np.sum(np.log((sw + k * f ** -alpha) / s) ** 2)
        if best is None or err < best[0]:
            best = (err, sw, k, alpha)
    if best is None:
        raise ModelError("noise density: no white plus 1/f fit")
    _, sw, k, alpha = best
    return float(sw), float((k / sw) ** (1 / alpha)), float(alpha)


def noise_density(f: np.ndarray, s_w: float, f_k: float, alpha: float) -> np.ndarray:
    """S(f) in V^2/Hz of the white plus 1/f fit."""
    return s_w * (1 + (f_k / np.asarray(f)) ** alpha)


def it_of_code(bits: Dict[int, float]) -> np.ndarray:
    """I_T at codes 0..63 from the tdac's currents at codes 0, 1, 2, 4, 8, 16, 32 (binary weights):
    I_T(c) = I_T(0) + sum over the set bits k of (I_T(2^k) - I_T(0))."""
    need = [0, 1, 2, 4, 8, 16, 32]
    missing = [c for c in need if c not in bits]
    if missing:
        raise ModelError(f"tdac: codes {missing} not simulated")
    i0 = bits[0]
    steps = [bits[1 << k] - i0 for k in range(6)]
    return np.array([i0 + sum(steps[k] for k in range(6) if c >> k & 1) for c in range(64)])


def gm_of_it(it_grid: Sequence[float], gm_grid: Sequence[float], it: np.ndarray | float) -> np.ndarray:
    """Gm at tune currents it, interpolated (linearly) on the cell's Gm(I_T) sweep. Below the
    sweep's first point, down to one step under it (code 0, whose I_T is nearly zero), the line
    through its first two points carries on; further out is refused."""
    x = np.asarray(it_grid, dtype=float)
    y = np.asarray(gm_grid, dtype=float)
    it = np.asarray(it, dtype=float)
    if x.shape != y.shape or len(x) < 2 or np.any(np.diff(x) <= 0):
        raise ModelError("Gm(I_T): the sweep does not rise in I_T")
    step = x[1] - x[0]
    if np.any(it < x[0] - step - 1e-12) or np.any(it > x[-1] + 1e-12):
        raise ModelError("Gm(I_T): a tune current outside the sweep")
    below = y[0] + (it - x[0]) * (y[1] - y[0]) / step
    return np.where(it < x[0], below, np.interp(it, x, y))


# ---------------------------------------------------------------- the filter

@dataclass
class Filter:
    """The five nodes' capacitances (F, differential), the cells' common Gm(s) shape (normalised to
    1 at DC), their Gm at DC, output conductance g_o (S, differential), each node's loss L (F s,
    differential: its conductance beyond the cells' outputs is w^2*L), and per-cell factors on Gm
    (1 for the nominal filter; the spread and sensitivity runs change them)."""
    c: Dict[str, float]
    shape: RationalGm
    gm0: float
    g_o: float
    loss: Dict[str, float] = field(default_factory=dict)
    factors: Dict[str, float] = field(default_factory=dict)

    def gm(self, cell: str, s: np.ndarray | complex) -> np.ndarray:
        return self.gm0 * self.factors.get(cell, 1.0) * self.shape(s) / self.shape.g0

    def y_matrix(self, s: complex) -> Tuple[np.ndarray, np.ndarray]:
        """Y(s) and b(s) of the node equations Y V = b vin + J."""
        n = len(NODES)
        idx = {name: k for k, name in enumerate(NODES)}
        y = np.zeros((n, n), dtype=complex)
        b = np.zeros(n, dtype=complex)
        for name in NODES:
            y[idx[name], idx[name]] += s * self.c[name] - s ** 2 * self.loss.get(name, 0.0)
        for cell, src, sigma, dst in CELLS:
            y[idx[dst], idx[dst]] += self.g_o
            g = self.gm(cell, s)
            if src == "in":
                b[idx[dst]] -= sigma * g
            else:
                y[idx[dst], idx[src]] += sigma * g
        return y, b

    def response(self, f: Sequence[float]) -> np.ndarray:
        """H(j 2 pi f) = V_out/vin."""
        out = NODES.index("out")
        h = []
        for fk in np.asarray(f, dtype=float):
            y, b = self.y_matrix(1j * 2 * np.pi * fk)
            h.append(np.linalg.solve(y, b)[out])
        return np.array(h)

    def to_output(self, f: float) -> Dict[str, complex]:
        """Transfer from a current injected at each cell's output node to V_out, times that cell's
        Gm: the gain from an input-referred source of the cell (noise, offset) to the output."""
        s = 1j * 2 * np.pi * f
        y, _ = self.y_matrix(s)
        yinv = np.linalg.inv(y)
        out = NODES.index("out")
        return {cell: complex(yinv[out, NODES.index(dst)] * self.gm(cell, s))
                for cell, _src, _sigma, dst in CELLS}

    # -------------------------------------------------------- figures

    def cutoff(self, f: Sequence[float]) -> float:
        """The -3 dB point against the response at the lowest frequency of f."""
        from snelltune import measure
        f = np.asarray(f, dtype=float)
        return measure.cutoff(f, self.response(f))

    def input_noise(self, f: Sequence[float], s_cell: np.ndarray, r_source: float, temp_c: float) -> np.ndarray:
        """Input-referred noise density (V^2/Hz): the source resistance's 4kTR plus each cell's
        density carried to the output and back through H."""
        f = np.asarray(f, dtype=float)
        kt4r = 4 * K_BOLTZMANN * (temp_c + 273.15) * r_source
        h = self.response(f)
        out = np.zeros_like(f)
        for k, fk in enumerate(f):
            t = self.to_output(fk)
            out[k] = kt4r + sum(abs(v) ** 2 for v in t.values()) * s_cell[k] / abs(h[k]) ** 2
        return out

    def offset_gain(self) -> Dict[str, float]:
        """Each cell's input-referred offset, referred to the filter's input (DC)."""
        t = self.to_output(1e-3)
        h0 = self.response([1e-3])[0]
        return {cell: abs(v / h0) for cell, v in t.items()}

    def hd3(self, amplitude: float, f1: float, g3: float) -> float:
        """Third harmonic over the fundamental at the output, for vin = amplitude*cos(w1 t): each
        cell's input u (a phasor U at w1) adds -sigma*g3*U^3/4 at 3*w1 into its output node."""
        v1, j3 = self._harmonic_currents([amplitude], [f1], lambda u: g3 * u[0] ** 3 / 4)
        return abs(self._solve(3 * f1, j3)) / abs(v1[0])

    def thd(self, amplitude: float, f1: float, g3: float, g5: float) -> float:
        """Third and fifth harmonics over the fundamental (root sum square), with the cells' fifth-
        order term too: u^3 gives U^3/4 at 3*w1; u^5 gives 5/16*U^3*|U|^2 at 3*w1 and U^5/16 at 5*w1."""
        v1, j3 = self._harmonic_currents(
            [amplitude], [f1], lambda u: g3 * u[0] ** 3 / 4 + g5 * 5 / 16 * u[0] ** 3 * abs(u[0]) ** 2)
        _, j5 = self._harmonic_currents([amplitude], [f1], lambda u: g5 * u[0] ** 5 / 16)
        h3 = abs(self._solve(3 * f1, j3))
        h5 = abs(self._solve(5 * f1, j5))
        return float(np.hypot(h3, h5) / abs(v1[0]))

    def im3(self, amplitude: float, f1: float, f2: float, g3: float) -> float:
        """Two tones of equal amplitude at f1 and f2: the larger of the products at 2 f1 - f2 and
        2 f2 - f1 over one tone at the output (U^3 terms: 3/4 U1^2 conj(U2))."""
        worst = 0.0
        for fa, fb in ((f1, f2), (f2, f1)):
            v, j = self._harmonic_currents([amplitude, amplitude], [fa, fb],
                                           lambda u: g3 * 0.75 * u[0] ** 2 * np.conj(u[1]))
            worst = max(worst, abs(self._solve(2 * fa - fb, j)) / abs(v[0]))
        return worst

    def im3_input_referred(self, amplitude: float, fa: float, fb: float, g3: float) -> float:
        """Two tones of equal amplitude at fa and fb (out of band, say): the product at 2 fa - fb,
        referred to the input through H there (V peak)."""
        fp = 2 * fa - fb
        _, j = self._harmonic_currents([amplitude, amplitude], [fa, fb],
                                       lambda u: g3 * 0.75 * u[0] ** 2 * np.conj(u[1]))
        return abs(self._solve(abs(fp), j)) / abs(self.response([abs(fp)])[0])

    def _solve(self, f: float, j: np.ndarray) -> complex:
        y, _ = self.y_matrix(1j * 2 * np.pi * f)
        return complex(np.linalg.solve(y, j)[NODES.index("out")])

    def _harmonic_currents(self, amps, freqs, term):
        """Linear node phasors at each tone, and the currents -sigma*term(U) of each cell's
        nonlinear part at its output node (U: the phasors of its input at the tones)."""
        per_tone = []
        outs = []
        for a, f in zip(amps, freqs):
            y, b = self.y_matrix(1j * 2 * np.pi * f)
            v = np.linalg.solve(y, b * a)
            per_tone.append((a, v))
            outs.append(v[NODES.index("out")])
        j = np.zeros(len(NODES), dtype=complex)
        for cell, src, sigma, dst in CELLS:
            u = [a if src == "in" else v[NODES.index(src)] for a, v in per_tone]
            j[NODES.index(dst)] += -sigma * self.factors.get(cell, 1.0) * term(u)
        return outs, j


def integrate_noise(f: np.ndarray, s: np.ndarray) -> float:
    """sqrt of the integral of s over f (trapezoids on the given points), V rms."""
    f = np.asarray(f, dtype=float)
    s = np.asarray(s, dtype=float)
    return float(np.sqrt(np.sum(np.diff(f) * (s[1:] + s[:-1]) / 2)))


def outputs_on(name: str) -> int:
    """The number of cell outputs on a node."""
    return sum(1 for _cell, _src, _sigma, dst in CELLS if dst == name)


def node_loads(z: np.ndarray, f: float, gm_self: Dict[str, complex], g_o: float) -> Tuple[Dict[str, float], Dict[str, float]]:
    """Each node's total capacitance C_m and loss L_m from the nodes' impedance matrix Z (5x5,
    column k the node voltages for a unit current into node k) at frequency f: with Y = Z^-1 and
    Y_m = Y_mm less the Gm of the cells that load m with their own input,

        C_m = Im(Y_m)/w,   L_m = (Re(Y_m) - n_m*g_o)/w^2,

    n_m the cell outputs on m, each of conductance g_o: the conductance that the cells' outputs
    leave over is the loss of the node's loads (w^2*L_m, see the module's equations)."""
    if z.shape != (len(NODES), len(NODES)) or not np.all(np.isfinite(z)):
        raise ModelError("impedance matrix: not 5 by 5 or not finite")
    if not (np.isfinite(f) and f > 0 and np.isfinite(g_o)):
        raise ModelError("impedance matrix: its frequency or the output conductance is not usable")
    y = np.linalg.inv(z)
    w = 2 * np.pi * f
    caps, loss = {}, {}
    for k, name in enumerate(NODES):
        ym = y[k, k] - gm_self.get(name, 0)
        caps[name] = float(ym.imag / w)
        loss[name] = float((ym.real - outputs_on(name) * g_o) / w ** 2)
    return caps, loss


def self_loads(shape: RationalGm, gm0: float, f: float) -> Dict[str, complex]:
    """The Gm(jw) that each node's own load cells (input and output on the node) add to Y_mm."""
    g = gm0 * shape(1j * 2 * np.pi * f) / shape.g0
    out: Dict[str, complex] = {}
    for _cell, src, sigma, dst in CELLS:
        if src == dst:
            out[dst] = out.get(dst, 0) + sigma * g
    return out


def best_code(fc_by_code: Sequence[float], target: float) -> int:
    """The code whose cutoff is nearest the target (the lower code on a tie)."""
    fc = np.asarray(fc_by_code, dtype=float)
    if fc.shape != (64,) or not np.all(np.isfinite(fc)):
        raise ModelError("cutoff against code: not 64 finite values")
    return int(np.argmin(np.abs(fc - target)))


def err_pct(model: float, transistors: float) -> float:
    """Absolute difference of the model's figure against the transistors', in % of the latter."""
    if not (np.isfinite(model) and np.isfinite(transistors)) or transistors == 0:
        raise ModelError("error against the transistors: a figure is not finite or zero")
    return abs(model - transistors) / abs(transistors) * 100


def sigma_from_sensitivities(terms: List[Tuple[float, float]]) -> float:
    """sqrt(sum (sensitivity * sigma)^2) over independent terms."""
    return float(np.sqrt(sum((s * sg) ** 2 for s, sg in terms)))


def filter_from_record(rec: dict, code: int) -> Filter:
    """The model filter at a code, from a model bench's model.json."""
    try:
        shape = RationalGm(float(rec["gm_shape"]["g0"]), np.array(rec["gm_shape"]["num"], dtype=float),
                           np.array(rec["gm_shape"]["den"], dtype=float))
        gm = rec["gm_by_code_s"]
        if len(gm) != 64:
            raise ModelError("model record: gm_by_code_s does not hold 64 codes")
        caps = {k: float(rec["caps_f"][k]) for k in NODES}
        loss = {k: float(rec["loss_fs"][k]) for k in NODES}
        if not all(np.isfinite(v) for v in list(caps.values()) + list(loss.values())):
            raise ModelError("model record: a node's capacitance or loss is not finite")
        return Filter(caps, shape, float(gm[code]), float(rec["g_o_s"]), loss)
    except (KeyError, TypeError, ValueError) as exc:
        raise ModelError(f"model record: {exc}") from exc
