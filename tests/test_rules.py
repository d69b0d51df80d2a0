"""Tests of layout/rules.py on small layouts that each test writes into its own temporary folder."""
import os
import pathlib
import sys
import xml.etree.ElementTree as ET

import klayout.db as db
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "layout"))
import rules  # noqa: E402


def write(path, shapes):
    """A one-cell GDS of boxes: shapes is a list of (layer name, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("T")
    for name, *box in shapes:
        top.shapes(layout.layer(*rules.LAYERS[name])).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def lu_b(path):
    layout, cell = rules.read(path)
    return rules.lu_b(layout, cell).count()


def spacing(path, layer, width, space, run):
    layout, cell = rules.read(path)
    return len(rules.wide_spacing(layout, cell, layer, width, space, run))


def tie(x, y):
    """A 1 um substrate tie (P+ active with a contact) with its lower left corner at (x, y)."""
    return [("Activ", x, y, x + 1, y + 1), ("pSD", x - 0.1, y - 0.1, x + 1.1, y + 1.1),
            ("Cont", x + 0.42, y + 0.42, x + 0.58, y + 0.58)]


# ---- LU.b ----

def test_layer_numbers_are_the_kits():
    lyp = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    sources = {p.findtext("name"): p.findtext("source") for p in ET.parse(lyp).getroot().iter("properties")}
    for name, (layer, datatype) in rules.LAYERS.items():
        assert sources[f"{name}.drawing"].split("@")[0] == f"{layer}/{datatype}", name


@pytest.mark.parametrize("gap, far", [(19.9, 0), (20.1, 1)])
def test_lu_b_distance_to_the_tie(tmp_path, gap, far):
    # the tie's right side at x = 0; a 1 um square of N+ active whose far side is at x = gap
    path = write(tmp_path / "lu.gds", tie(-1, 0) + [("Activ", gap - 1, 0, gap, 1)])
    assert lu_b(path) == far


def test_lu_b_counts_every_part_of_a_long_active(tmp_path):
    # a 30 um N+ strip that starts 1 um from the tie: its far part is out of reach
    path = write(tmp_path / "long.gds", tie(-1, 0) + [("Activ", 1, 0, 31, 1)])
    assert lu_b(path) == 1
    path = write(tmp_path / "short.gds", tie(-1, 0) + [("Activ", 1, 0, 19, 1)])
    assert lu_b(path) == 0


def test_lu_b_needs_a_real_tie(tmp_path):
    # no contact in the P+ active: not a tie
    path = write(tmp_path / "nocont.gds", tie(-1, 0)[:2] + [("Activ", 1, 0, 2, 1)])
    assert lu_b(path) == 1
    # P+ active inside an n-well is no substrate tie
    path = write(tmp_path / "inwell.gds", tie(-1, 0) + [("NWell", -2, -1, 0.2, 2), ("Activ", 1, 0, 2, 1)])
    assert lu_b(path) == 1


def test_lu_b_ignores_n_active_in_an_n_well(tmp_path):
    path = write(tmp_path / "ntap.gds", [("NWell", 0, 0, 5, 5), ("Activ", 1, 1, 2, 2)])
    assert lu_b(path) == 0


# ---- wide-metal spacing ----

def two_lines(path, layer, wide, narrow, space, run, wide_first=True):
    """A line `wide` um wide and one `narrow` um wide, side by side at `space` over `run` um."""
    a = (layer, 0, 0, wide, run)
    b = (layer, wide + space, 0, wide + space + narrow, run)
    if not wide_first:  # the same pair mirrored: the wide line on the right
        a, b = (layer, 0, 0, narrow, run), (layer, narrow + space, 0, narrow + space + wide, run)
    return write(path, [a, b])


@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("space, found", [(0.20, 1), (0.22, 0)])
def test_metal1_beside_a_wide_line(tmp_path, wide_first, space, found):
    path = two_lines(tmp_path / "m1.gds", "Metal1", 0.5, 0.16, space, 2.0, wide_first)
    assert spacing(path, "Metal1", 0.3, 0.22, 1.0) == found


def test_metal1_narrow_lines_and_short_runs_pass(tmp_path):
    # both lines 0.3 um (not wider than 0.3): only the plain 0.18 um rule applies
    assert spacing(two_lines(tmp_path / "n.gds", "Metal1", 0.3, 0.3, 0.2, 5.0), "Metal1", 0.3, 0.22, 1.0) == 0
    # a run of 0.9 um is not above 1 um
    assert spacing(two_lines(tmp_path / "s.gds", "Metal1", 0.5, 0.16, 0.2, 0.9), "Metal1", 0.3, 0.22, 1.0) == 0


def test_metal3_threshold_is_its_own(tmp_path):
    # 0.35 um is wide for Metal1's rule but not for Metal3's (0.39 um)
    path = two_lines(tmp_path / "m3.gds", "Metal3", 0.35, 0.2, 0.22, 3.0)
    assert spacing(path, "Metal3", 0.39, 0.24, 1.0) == 0
    path = two_lines(tmp_path / "m3w.gds", "Metal3", 0.45, 0.2, 0.22, 3.0)
    assert spacing(path, "Metal3", 0.39, 0.24, 1.0) == 1


@pytest.mark.parametrize("run, found", [(12.0, 1), (9.0, 0)])
def test_metal2_very_wide_line(tmp_path, run, found):
    path = two_lines(tmp_path / "m2.gds", "Metal2", 10.5, 0.2, 0.5, run)
    assert spacing(path, "Metal2", 0.39, 0.24, 1.0) == 0  # 0.5 um clears the 0.24 um rule
    assert spacing(path, "Metal2", 10.0, 0.6, 10.0) == found


@pytest.mark.parametrize("space, found", [(4.0, 1), (5.5, 0)])
def test_topmetal2_wide_line(tmp_path, space, found):
    path = two_lines(tmp_path / "tm2.gds", "TopMetal2", 6.0, 2.0, space, 60.0)
    assert spacing(path, "TopMetal2", 5.0, 5.0, 50.0) == found


def test_the_run_is_counted_along_the_wide_part(tmp_path):
    # a line 0.5 um wide for 0.8 um, then 0.16 um wide for 4 um, beside a narrow line at 0.2 um:
    # the run beside the wide part is 0.8 um, not above 1 um
    path = write(tmp_path / "neck.gds", [("Metal1", 0, 0, 0.5, 0.8), ("Metal1", 0.34, 0.8, 0.5, 4.8),
                                         ("Metal1", 0.7, 0, 0.86, 4.8)])
    assert spacing(path, "Metal1", 0.3, 0.22, 1.0) == 0


# ---- the command ----

def test_command_counts_and_exit_status(tmp_path, capsys):
    clean = write(tmp_path / "clean.gds", tie(-1, 0) + [("Activ", 1, 0, 2, 1), ("Metal1", 0, 0, 0.5, 2)])
    assert rules.main([clean]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1 + len(rules.WIDE_SPACING)
    assert all(line.endswith(": 0") for line in lines)
    bad = two_lines(tmp_path / "bad.gds", "Metal4", 0.5, 0.2, 0.21, 2.0)
    assert rules.main([bad]) == 1
    out = capsys.readouterr().out
    assert "M4.e" in out and any(line.startswith("M4.e") and line.endswith(": 1") for line in out.splitlines())


def test_command_holds_each_layer_to_its_own_numbers(tmp_path, capsys):
    # the same pair of lines (0.35 um beside 0.2 um at 0.22 um, 3 um long) on every layer: wide
    # for Metal1 (0.3 um) but not for Metal2..5 (0.39 um), and 0.22 um is Metal1's least space
    path = write(tmp_path / "all.gds", [(f"Metal{n}", 10 * n, 0, 10 * n + 0.35, 3) for n in range(1, 6)] +
                 [(f"Metal{n}", 10 * n + 0.57, 0, 10 * n + 0.77, 3) for n in range(1, 6)])
    assert rules.main([path]) == 0
    # at 0.2 um Metal1 breaks M1.e; the others still pass (not wide)
    path = write(tmp_path / "near.gds", [(f"Metal{n}", 10 * n, 0, 10 * n + 0.35, 3) for n in range(1, 6)] +
                 [(f"Metal{n}", 10 * n + 0.55, 0, 10 * n + 0.75, 3) for n in range(1, 6)])
    capsys.readouterr()
    assert rules.main([path]) == 1
    counts = {line.split()[0]: int(line.rsplit(":", 1)[1]) for line in capsys.readouterr().out.splitlines()}
    assert counts == {rule: int(rule == "M1.e") for rule in counts} and len(counts) == 12


def test_missing_file_fails(tmp_path):
    assert rules.main([str(tmp_path / "nothing.gds")]) == 2


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 10)
    assert rules.main([str(path)]) == 2


def test_empty_layout_fails(tmp_path):
    layout = db.Layout()
    layout.write(str(tmp_path / "empty.gds"))
    assert rules.main([str(tmp_path / "empty.gds")]) == 2
