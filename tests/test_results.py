"""notch.results: the README's results table from a sign-off run's values.csv and table.md (a small run written
for the test in tests/cases/results_spec/, with rows of signoff/notch.limits.toml and signoff/notch.toml)."""

from pathlib import Path

import pytest

from notch import results

ROOT = Path(__file__).parent.parent
SPEC = Path(__file__).parent / "cases" / "results_spec"


def line(table, name):
    return next(row for row in table.splitlines() if row.startswith(f"| {name} |"))


def test_nominal_and_samples_by_corner():
    table = results.table(ROOT, SPEC)
    assert line(table, "notch_centre_untrimmed") == (
        "| notch_centre_untrimmed | 54 to 66 | Hz | 60.56 |  |  | met on the schematic |")
    assert "| 25.38 to 35.81 (2 samples) |" in line(table, "attenuation_60hz_trimmed")
    assert "| -0.25 | -0.2521 |  |" in line(table, "gain_20hz_trimmed")
    row = line(table, "testmode_error_vin20_corners")
    assert "|  | -0.6145 to 0.4227 (2 samples) |  | missed on the schematic |" in row


def test_a_row_without_a_line_says_so():
    assert line(results.table(ROOT, SPEC), "offset_untrimmed").endswith("| no line in table.md |")


def test_refuses_a_readme_without_markers(tmp_path, monkeypatch):
    readme = tmp_path / "README.md"
    readme.write_text("# no markers\n")
    monkeypatch.setattr("sys.argv", ["results", str(SPEC), str(readme), "a run"])
    with pytest.raises(SystemExit, match="no results markers"):
        results.main()
