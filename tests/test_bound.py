import pytest

import spicerun

FAKE = spicerun.ROOT / "tests/cases/fake_readpath_bound.sp"


def bound(tmp_path, deck, **params):
    fake = tmp_path / "fake.sp"
    text = FAKE.read_text()
    for name, value in params.items():
        text = text.replace(f"{name}=", f"{name}_unused=", 1) + f"\n.param {name}={value}\n"
    fake.write_text(text)
    log = spicerun.run(deck, {"../spice/column.sp": fake}, tmp_path)
    return spicerun.figures(log), log


def test_range_a_boundaries_are_the_fake_thresholds(tmp_path):
    found, log = bound(tmp_path, "benches/bound_a.sp")
    assert found["low_ua"] == pytest.approx(2.8, rel=0.04), log[-2000:]
    assert found["high_ua"] == pytest.approx(12.6, rel=0.04)


def test_thresholds_moved_apart_move_the_figures(tmp_path):
    found, _ = bound(tmp_path, "benches/bound_a.sp", ilow="3.6u", ihigh="10.5u")
    assert found["low_ua"] == pytest.approx(3.6, rel=0.04)
    assert found["high_ua"] == pytest.approx(10.5, rel=0.04)


def test_range_b_boundaries_scale_with_the_cells(tmp_path):
    found, _ = bound(tmp_path, "benches/bound_b.sp", ilow="0.56u", ihigh="2.52u")
    assert found["low_ua"] == pytest.approx(0.56, rel=0.04)
    assert found["high_ua"] == pytest.approx(2.52, rel=0.04)


def test_a_boundary_outside_the_search_gives_no_figure(tmp_path):
    found, log = bound(tmp_path, "benches/bound_a.sp", ilow="50u")
    assert "low_ua" not in found
    assert "not bracketed" in log
