"""Tests of benches/crossings.py's reading of one run's console log."""
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import crossings  # noqa: E402


def log(tmp_path, text):
    path = tmp_path / "gm_cell.xc.out"
    path.write_text(text)
    return path


def test_rows_with_and_without_a_netlist_word(tmp_path):
    path = log(tmp_path, "gm_cell xc: code_best=34, phase_2m_deg=1.44775\n"
               "row integrator_phase, met: 1.44775 deg (at least -1.5, at most 1.5) at xc\n"
               "row shape, missed on the schematic: 1.2 dB (at most 1) at xc; 3 values from 0 to 1.2\n"
               "Not a sign-off. Extracted netlists; runs in build/x\nexit 0\n")
    figures, rows, netlist, status = crossings.read_run(path, "gm_cell", "xc")
    assert figures == {"code_best": "34", "phase_2m_deg": "1.44775"}
    assert rows["integrator_phase"] == ("1.44775 deg", "at least -1.5, at most 1.5", "met", None)
    assert rows["shape"] == ("1.2 dB", "at most 1", "missed", "schematic")
    assert netlist == "Extracted netlists" and status == 0


def test_a_failed_run_keeps_its_status(tmp_path):
    path = log(tmp_path, "gm_cell xc: code_best=34\nexit 1\n")
    assert crossings.read_run(path, "gm_cell", "xc")[3] == 1


def test_a_missing_or_garbled_log_gives_no_figures(tmp_path):
    assert crossings.read_run(tmp_path / "none.out", "gm_cell", "xc")[0] == {}
    path = log(tmp_path, "ngspice crashed\n")
    figures, rows, _, status = crossings.read_run(path, "gm_cell", "xc")
    assert figures == {} and rows == {} and status is None


def test_a_run_with_no_figures_fails_the_summary(tmp_path):
    runs = tmp_path / "runs"
    runs.mkdir()
    config = tmp_path / "c.toml"
    config.write_text('[[corner]]\nname = "xc"\nprocess = "ss"\nvdd = 3.6\ntemp = -40\n')
    (runs / "gm_cell.xc.out").write_text("exit 1\n")
    with pytest.raises(SystemExit) as e:
        crossings.main(["crossings.py", str(runs), str(config), str(tmp_path / "o.md"), "gm_cell",
                        "--", "xc"])
    assert "no figures from gm_cell at xc" in str(e.value)
    assert "Runs with no figures" in (tmp_path / "o.md").read_text()
