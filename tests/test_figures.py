import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("figures", ROOT / "doc" / "figures.py")
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)


def sample_logs(tmp_path, lows):
    for index, low in enumerate(lows, 1):
        folder = tmp_path / "bound_a" / f"ss_sample_{index}"
        folder.mkdir(parents=True)
        text = "* low boundary not bracketed: every step read on one side\n" if low is None else f"low_ua = {low}\n"
        (folder / "run.log").write_text("Doing analysis at TEMP = -40\n" + text + "high_ua = 12.5\n")


def test_boundary_mean_and_sigma_of_known_samples(tmp_path):
    sample_logs(tmp_path, [2.0, 4.0, 3.0, None])
    mean, sigma, found, runs = figures.boundary_statistics(tmp_path, "bound_a", "low")["ss"]
    assert mean == pytest.approx(3.0)
    assert sigma == pytest.approx(1.0)
    assert (found, runs) == (3, 4)
    assert figures.boundary_statistics(tmp_path, "bound_a", "low")["tt"] == (None, None, 0, 0)


def test_high_figure_is_not_taken_for_the_low_one(tmp_path):
    sample_logs(tmp_path, [2.0, 2.0])
    mean, sigma, _, _ = figures.boundary_statistics(tmp_path, "bound_a", "high")["ss"]
    assert mean == pytest.approx(12.5) and sigma == 0


def test_values_keep_least_and_greatest_in_either_order(tmp_path):
    path = tmp_path / "values.csv"
    for first, second in [("1.5", "-2"), ("-2", "1.5")]:
        path.write_text("row,where,value,unit,netlist\n"
                        f"offset,\"tt, 3sigma of 20 samples\",{first},mV,layout\n"
                        f"offset,\"tt, 3sigma of 20 samples\",{second},mV,layout\n")
        assert figures.cell_text(figures.read_values(path)["offset"]["tt"]) == "-2 to 1.5"


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(SystemExit):
        figures.read_values(tmp_path / "values.csv")
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\noffset,tt,nan-ish,mV,layout\n")
    with pytest.raises(SystemExit):
        figures.read_values(path)
    path.write_text("row,where,value,unit,netlist\noffset,nokit,1,mV,layout\n")
    with pytest.raises(SystemExit):
        figures.read_values(path)
