"""Tests of the model (snelltune/model.py) and of the model bench's readers (snelltune/model_bench.py):
signals with known answers, errors in both directions, and missing or garbled block results."""
import math
import os

import numpy as np
import pytest

from snelltune import measure
from snelltune import model as mdl
from snelltune import model_bench as mb

FLAT = mdl.RationalGm(1.0, np.array([1.0]), np.array([1.0]))


def butterworth_filter(fc=2e6, gm=92e-6):
    """Ideal integrators (flat Gm, no output conductance) with the capacitances of an exact
    fifth-order Butterworth: pole at fc, Q = 1/(2 cos 36 deg) and 1/(2 cos 72 deg), w0 = 2 pi fc."""
    w = 2 * math.pi * fc
    q_hi = 1 / (2 * math.cos(math.radians(36)))
    q_lo = 1 / (2 * math.cos(math.radians(72)))
    c0 = gm / w                      # Gm/sqrt(C1 C2) = w with C1/C2 = Q^2
    caps = {"a1": c0, "h1": c0 * q_hi, "a2": c0 / q_hi, "l1": c0 * q_lo, "out": c0 / q_lo}
    return mdl.Filter(caps, FLAT, gm, 0.0)


def test_ideal_integrators_give_fifth_order_butterworth():
    flt = butterworth_filter()
    f = np.logspace(4, 7.5, 300)
    h = flt.response(f)
    exact = 1 / np.sqrt(1 + (f / 2e6) ** 10)
    assert np.max(np.abs(np.abs(h) - exact)) < 1e-9
    assert abs(flt.response([1.0])[0] - 1) < 1e-5     # DC gain +1, sign kept
    assert flt.cutoff(np.logspace(4, 7.5, 2001)) == pytest.approx(2e6, rel=1e-3)


def test_butterworth_cutoff_scales_with_gm():
    flt = butterworth_filter()
    f = np.logspace(4, 7.5, 2001)
    fast = mdl.Filter(flt.c, FLAT, flt.gm0 * 1.1, 0.0)
    assert fast.cutoff(f) / flt.cutoff(f) == pytest.approx(1.1, rel=2e-3)


def test_error_is_positive_above_and_below():
    assert mdl.err_pct(2.06, 2.0) == pytest.approx(3.0)
    assert mdl.err_pct(1.94, 2.0) == pytest.approx(3.0)
    assert mdl.err_pct(0.36, 0.30) == pytest.approx(20.0)
    assert mdl.err_pct(0.24, 0.30) == pytest.approx(20.0)
    with pytest.raises(mdl.ModelError):
        mdl.err_pct(float("nan"), 2.0)
    with pytest.raises(mdl.ModelError):
        mdl.err_pct(2.0, 0.0)


CAPS = {"a1": 14.1e-12, "h1": 22.8e-12, "a2": 8.2e-12, "l1": 8.9e-12, "out": 21.4e-12}
# two gm inputs on every node but the output (one): 1.2 uS each at 2 MHz, w^2 L
LOSS = {name: n * 1.2e-6 / (2 * np.pi * 2e6) ** 2 for name, n in
        (("a1", 2), ("h1", 2), ("a2", 2), ("l1", 2), ("out", 1))}
SHAPE = mdl.RationalGm(1.0, np.array([1.0, 1 / (2 * np.pi * 40e6)]), np.array([1.0, 1 / (2 * np.pi * 30e6)]))


def test_node_loads_recover_capacitance_and_loss():
    """The nodes' impedance matrix of a filter with known capacitances, with its nodes' loss and
    without: node_loads gives back both, and the loss it reads where there is none is zero."""
    f = 2e6
    for loss in (LOSS, {}):
        flt = mdl.Filter(CAPS, SHAPE, 170e-6, 4e-9, loss)
        y, _ = flt.y_matrix(1j * 2 * np.pi * f)
        caps, got = mdl.node_loads(np.linalg.inv(y), f, mdl.self_loads(SHAPE, 170e-6, f), 4e-9)
        for name in CAPS:
            assert caps[name] == pytest.approx(CAPS[name], rel=1e-9)
            assert got[name] == pytest.approx(loss.get(name, 0.0), rel=1e-6, abs=1e-9 * LOSS["out"])
    # the loss is the node's conductance beyond its cells' outputs, growing as w^2
    flt = mdl.Filter(CAPS, SHAPE, 170e-6, 4e-9, LOSS)
    for fk in (0.5e6, 2e6, 6e6):
        y, _ = flt.y_matrix(1j * 2 * np.pi * fk)
        g_a2 = y[mdl.NODES.index("a2"), mdl.NODES.index("a2")].real - mdl.outputs_on("a2") * 4e-9
        assert g_a2 == pytest.approx(2.4e-6 * (fk / 2e6) ** 2, rel=1e-9)
    with pytest.raises(mdl.ModelError):
        mdl.node_loads(np.ones((4, 4)), f, {}, 0.0)
    with pytest.raises(mdl.ModelError):
        mdl.node_loads(np.eye(5) * np.nan, f, {}, 0.0)
    with pytest.raises(mdl.ModelError):
        mdl.node_loads(np.eye(5), 0.0, {}, 0.0)


def test_a_lossy_node_against_a_model_without_it_and_the_reverse():
    """The nodes' loss lowers both biquads' Q and the cutoff. A model that leaves it out of a lossy
    filter reads high, one that adds it to a lossless filter reads low; err_pct gives both as the
    positive difference, and the model with the right loss agrees."""
    f = np.logspace(4, 7.5, 801)
    lossy = mdl.Filter(CAPS, SHAPE, 170e-6, 4e-9, LOSS)
    lossless = mdl.Filter(CAPS, SHAPE, 170e-6, 4e-9)
    fc_lossy, fc_lossless = lossy.cutoff(f), lossless.cutoff(f)
    assert fc_lossless > fc_lossy * 1.005
    for model, transistors in ((lossless, lossy), (lossy, lossless)):
        err = mdl.err_pct(model.cutoff(f), transistors.cutoff(f))
        assert err > 0.5
    assert mdl.err_pct(mdl.Filter(CAPS, SHAPE, 170e-6, 4e-9, dict(LOSS)).cutoff(f), fc_lossy) == 0.0
    peak = lambda flt: np.max(np.abs(flt.response(f)))
    assert peak(lossy) < peak(lossless)


def test_gm_at_shorted_outputs():
    """A cell of known Gm and output admittance on a known load: the loaded Gm and the outputs'
    swing give back Gm at shorted outputs; runs that disagree or hold nan fail."""
    f = np.logspace(4, np.log10(50e6), 74)
    s = 1j * 2 * np.pi * f
    gm = 170e-6 * (1 - s / (2 * np.pi * 300e6)) / (1 + s / (2 * np.pi * 60e6))
    y_out = 4e-9 + s * 0.4e-12
    z_load = 1 / (1 / 2e3 + s * 0.7e-12)
    # i = Gm v_in + Y_out v_out with v_out = -z_load i
    i = gm / (1 + y_out * z_load)
    swing = -z_load * i
    got = mdl.gm_shorted(f, i, swing, f, y_out)
    assert np.allclose(got, gm, rtol=1e-12)
    lag = np.angle(i / gm, deg=True)[np.argmin(np.abs(f - 2e6))]
    assert lag == pytest.approx(-np.degrees(2 * np.pi * 2e6 * 0.4e-12 * 2e3), rel=0.1)   # the loaded Gm's lag
    with pytest.raises(mdl.ModelError):
        mdl.gm_shorted(f, i, swing, f * 1.01, y_out)
    with pytest.raises(mdl.ModelError):
        mdl.gm_shorted(f, i, swing[:-1], f, y_out)
    with pytest.raises(mdl.ModelError):
        mdl.gm_shorted(f, i * np.nan, swing, f, y_out)


def test_fit_gm_recovers_known_poles_and_zeros():
    true = mdl.RationalGm(92e-6, np.array([1.0, -1 / (2 * np.pi * 60e6), 1 / (2 * np.pi * 90e6) ** 2]),
                          np.array([1.0, 1 / (2 * np.pi * 25e6), 1 / (2 * np.pi * 70e6) ** 2]))
    f = np.logspace(4, np.log10(50e6), 74)
    g = true(1j * 2 * np.pi * f)
    fit = mdl.fit_gm(f, g)
    mag, ph = mdl.fit_error(fit, f, g)
    assert mag < 1e-4 and ph < 1e-3
    assert fit.g0 == pytest.approx(92e-6, rel=1e-6)
    with pytest.raises(mdl.ModelError):
        mdl.fit_gm(f[:4], g[:4])
    with pytest.raises(mdl.ModelError):
        mdl.fit_gm(f, g * np.nan)
    # three zeros and four poles, as the model bench fits the cell
    true = mdl.RationalGm(170e-6, np.poly(-2 * np.pi * np.array([16e6, 45e6 + 50e6j, 45e6 - 50e6j]))[::-1]
                          / np.prod(2 * np.pi * np.array([16e6, 45e6 + 50e6j, 45e6 - 50e6j])).real,
                          np.poly(-2 * np.pi * np.array([21e6, 37e6, 128e6, 500e6]))[::-1]
                          / np.prod(2 * np.pi * np.array([21e6, 37e6, 128e6, 500e6])))
    g = true(1j * 2 * np.pi * f)
    fit = mdl.fit_gm(f, g, 3, 4)
    assert max(mdl.fit_error(fit, f, g)) < 1e-3
    # a pole in the right half-plane is refused
    unstable = mdl.RationalGm(92e-6, np.array([1.0]), np.array([1.0, -1 / (2 * np.pi * 80e6)]))
    with pytest.raises(mdl.ModelError):
        mdl.fit_gm(f, unstable(1j * 2 * np.pi * f), 1, 1)


def test_fit_cubic_and_noise_recover_known_terms():
    v = np.linspace(-0.3, 0.3, 121)
    i = 1e-9 + 90e-6 * v - 300e-6 * v ** 3 + 50e-6 * v ** 5
    g1, g3, g5 = mdl.fit_cubic(v, i, 0.25)
    assert g1 == pytest.approx(90e-6, rel=1e-6) and g3 == pytest.approx(-300e-6, rel=1e-4)
    f = np.logspace(2, 7.3, 54)
    s = 3e-15 * (1 + (100e3 / f) ** 1.05)
    sw, fk, alpha = mdl.fit_noise(f, np.sqrt(s), 1e3, 10e6)
    assert sw == pytest.approx(3e-15, rel=1e-2)
    assert fk == pytest.approx(100e3, rel=3e-2)
    assert alpha == pytest.approx(1.05, abs=0.011)
    with pytest.raises(mdl.ModelError):
        mdl.fit_noise(f, -np.sqrt(s), 1e3, 10e6)


def test_distortion_scales_as_a_cubic_term_does():
    flt = butterworth_filter()
    h1 = flt.hd3(0.1, 200e3, -300e-6)
    assert flt.hd3(0.2, 200e3, -300e-6) / h1 == pytest.approx(4.0, rel=1e-9)
    assert flt.hd3(0.1, 200e3, -600e-6) / h1 == pytest.approx(2.0, rel=1e-9)
    assert flt.hd3(0.1, 200e3, 0.0) == 0.0
    i1 = flt.im3(0.05, 0.9e6, 1.1e6, -300e-6)
    assert flt.im3(0.1, 0.9e6, 1.1e6, -300e-6) / i1 == pytest.approx(4.0, rel=1e-9)


def test_noise_of_the_source_alone():
    """With silent cells the input-referred noise is the source resistance's 4kTR."""
    flt = butterworth_filter()
    f = np.logspace(4, np.log10(2e6), 101)
    s = flt.input_noise(f, np.zeros_like(f), 1000.0, 27.0)
    assert np.allclose(s, 4 * mdl.K_BOLTZMANN * 300.15 * 1000.0, rtol=1e-9)
    assert mdl.integrate_noise(f, s) == pytest.approx(math.sqrt(4 * mdl.K_BOLTZMANN * 300.15 * 1000 * (2e6 - 1e4)),
                                                      rel=1e-6)


def test_cell_noise_referred_through_the_filter():
    """One unit of density in every cell: at DC each of the ten cells' input-referred sources
    reaches the filter's input with a gain of 1 (the integrator loops hold every node at the
    input's value), so the total at 10 kHz is 10; also the direct sum of |T_k/H|^2."""
    flt = butterworth_filter()
    f = np.array([1e4])
    s = flt.input_noise(f, np.ones(1), 0.0, 27.0)[0]
    t = flt.to_output(1e4)
    h = flt.response(f)[0]
    assert s == pytest.approx(sum(abs(v / h) ** 2 for v in t.values()), rel=1e-12)
    assert s == pytest.approx(10.0, rel=1e-3)


def test_tdac_bits_and_gm_interpolation():
    bits = {0: 0.0, 1: 0.5e-6, 2: 1.0e-6, 4: 2.0e-6, 8: 4.0e-6, 16: 8.0e-6, 32: 16.0e-6}
    it = mdl.it_of_code(bits)
    assert np.allclose(it, np.arange(64) * 0.5e-6)
    del bits[8]
    with pytest.raises(mdl.ModelError):
        mdl.it_of_code(bits)
    grid = np.arange(1, 129) * 0.25e-6                     # 0.25 to 32 uA, as the gm_it deck
    law = lambda x: 36e-6 * (1 + 0.1e6 * x + 1e9 * x ** 2)
    got = mdl.gm_of_it(grid, law(grid), it)
    assert np.max(np.abs(got / law(it) - 1)) < 2e-4        # the sweep's step is fine enough
    assert mdl.gm_of_it(grid, law(grid), 0.0) == pytest.approx(law(0.0), rel=2e-4)   # code 0
    with pytest.raises(mdl.ModelError):
        mdl.gm_of_it(grid, law(grid), -0.3e-6)
    with pytest.raises(mdl.ModelError):
        mdl.gm_of_it(grid[::-1], law(grid), it)
    with pytest.raises(mdl.ModelError):
        mdl.gm_of_it(grid, law(grid), [40e-6])


def test_best_code_picks_nearest_and_refuses_short_lists():
    fc = np.linspace(0.8e6, 3.4e6, 64)
    code = mdl.best_code(fc, 2.0e6)
    assert abs(fc[code] - 2e6) == np.min(np.abs(fc - 2e6))
    with pytest.raises(mdl.ModelError):
        mdl.best_code(fc[:63], 2.0e6)


def test_missing_or_garbled_block_results_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        mb.read_z(str(tmp_path))
    for k in range(1, 6):
        (tmp_path / f"z{k}.txt").write_text(" 1e6 1 0" * 5 + "\n")
    (tmp_path / "z3.txt").write_text(" 1e6 1 0 1e6 zero 0" + " 1e6 1 0" * 3 + "\n")
    with pytest.raises(measure.MeasureError):
        mb.read_z(str(tmp_path))
    (tmp_path / "z3.txt").write_text(" 2e6 1 0" * 5 + "\n")
    with pytest.raises(mb.BenchError):
        mb.read_z(str(tmp_path))
    with pytest.raises(mb.BenchError):
        mb.log_values("modelcell: rout 2.8e+08x\n", "modelcell")
    assert mb.log_values("modelcell: rout 2.8e+08\n", "modelcell") == {"rout": 2.8e8}
    with pytest.raises(mb.BenchError):
        mb.read_sens("sens: x4 vt 1e-3 nan-ish\n")


def test_probe_levels_bring_out_the_nodes():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    cwd = os.getcwd()
    os.chdir(root)
    try:
        text = "\n".join(mb.probe_levels(".subckt gm a b\n.ends gm\n"))
    finally:
        os.chdir(cwd)
    blocks = mb.subckt_blocks(text)
    head = blocks["snelltune_probe"].split("\n")[0].split()
    assert head[-8:] == ["a1p", "a1n", "h1p", "h1n", "a2p", "a2n", "l1p", "l1n"]
    assert "bq_hq_probe" in blocks["lpf5_probe"] and " h1p h1n bq_hq_probe" in blocks["lpf5_probe"]
    with pytest.raises(mb.BenchError):
        mb.with_pins(blocks["lp1"], "lp1_probe", ["nosuchnet"])
    with pytest.raises(mb.BenchError):
        mb.rewire(blocks["lpf5_probe"], "xs9", "bq_hq", "x", ["a"])


def test_thd_adds_the_fifth_order_term():
    flt = butterworth_filter()
    assert flt.thd(0.1, 200e3, -300e-6, 0.0) == pytest.approx(flt.hd3(0.1, 200e3, -300e-6), rel=1e-12)
    only5 = flt.thd(0.1, 200e3, 0.0, 1e-3)
    assert flt.thd(0.2, 200e3, 0.0, 1e-3) / only5 == pytest.approx(16.0, rel=1e-9)


def record_of(flt, corner):
    return {"corner": corner, "code_best": 5, "g3": -300e-6, "g5": 0.0, "g_o_s": flt.g_o,
            "caps_f": flt.c, "loss_fs": {name: 0.0 for name in mdl.NODES},
            "gm_by_code_s": list(np.linspace(0.5, 1.5, 64) * flt.gm0),
            "gm_shape": {"g0": 1.0, "num": [1.0], "den": [1.0]}}


def test_records_from_model_files(tmp_path):
    import json
    from snelltune import model_records
    flt = butterworth_filter()
    for corner in model_records.CORNERS:
        d = tmp_path / "run" / "model" / corner
        d.mkdir(parents=True)
        (d / "model.json").write_text(json.dumps(record_of(flt, corner)))
        t = tmp_path / "run" / "tune" / corner
        t.mkdir(parents=True)
        (t / "post.log").write_text("code_best = 5\nfc_code0_mhz = 1.0\nfc_code63_mhz = 3.0\npeaking_db = 0.1\n")
    out = tmp_path / "out"
    assert model_records.main(str(tmp_path / "run"), str(out), str(tmp_path / "records.md")) == 0
    rows = (out / "response_codes.csv").read_text().splitlines()
    assert len(rows) == 65
    # code 32 has Gm 1.0079 x the Butterworth's: cutoff 2.016 MHz, no peaking
    fc32 = float(rows[33].split(",")[1])
    assert fc32 == pytest.approx(2.0 * (0.5 + 32 / 63), rel=2e-3)
    assert (tmp_path / "records.md").read_text().startswith("<!-- generated by snelltune/model_records.py")
    assert model_records.spans([3, 4, 5, 9, 12, 13]) == "3 to 5, 9, 12 to 13"
    (tmp_path / "run" / "tune" / "tt" / "post.log").write_text("code_best = 5\n")
    with pytest.raises(mdl.ModelError):
        model_records.main(str(tmp_path / "run"), str(out), str(tmp_path / "records.md"))
    (tmp_path / "run" / "model" / "ff_hot" / "model.json").write_text("{garbled")
    with pytest.raises(mdl.ModelError):
        model_records.main(str(tmp_path / "run"), str(out), str(tmp_path / "records.md"))
    (tmp_path / "run" / "model" / "ff_hot" / "model.json").unlink()
    with pytest.raises(mdl.ModelError):
        model_records.main(str(tmp_path / "run"), str(out), str(tmp_path / "records.md"))
    with pytest.raises(mdl.ModelError):
        mdl.filter_from_record({"gm_shape": {}}, 0)


def test_record_without_or_with_garbled_losses_fails():
    """A model.json read back: the nodes' losses are carried into the filter; a record without
    them, with a node missing, or with a value that is no number fails."""
    flt = butterworth_filter()
    rec = record_of(flt, "tt")
    rec["loss_fs"] = dict(LOSS)
    back = mdl.filter_from_record(rec, 5)
    assert back.loss == pytest.approx(LOSS)
    f = np.logspace(4, 7.5, 801)
    assert back.cutoff(f) < mdl.filter_from_record(record_of(flt, "tt"), 5).cutoff(f)
    for garble in (lambda r: r.pop("loss_fs"), lambda r: r["loss_fs"].pop("l1"),
                   lambda r: r["loss_fs"].update(a2="lossy"), lambda r: r["loss_fs"].update(a2=float("nan"))):
        bad = record_of(flt, "tt")
        garble(bad)
        with pytest.raises(mdl.ModelError):
            mdl.filter_from_record(bad, 5)
