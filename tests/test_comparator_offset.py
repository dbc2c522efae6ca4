import pytest

import spicerun

FAKE = spicerun.ROOT / "tests/cases/fake_comparator.sp"
INCLUDE = "../build/xschem/comparator.spice"


def offset(tmp_path, text):
    fake = tmp_path / "fake.sp"
    fake.write_text(text)
    log = spicerun.run("benches/comparator_offset.sp", {INCLUDE: fake}, tmp_path)
    return spicerun.figures(log), log


def with_offsets(low, high=0.0):
    return FAKE.read_text().replace(".param offset_lo=0 offset_hi=0", f".param offset_lo={low} offset_hi={high}")


@pytest.mark.parametrize("millivolts", [3.0, -5.0])
def test_known_offset(tmp_path, millivolts):
    found, log = offset(tmp_path, with_offsets(millivolts * 1e-3))
    assert found["offset_mv"] == pytest.approx(millivolts, abs=0.3), log[-3000:]


def test_high_half_is_not_measured(tmp_path):
    found, log = offset(tmp_path, with_offsets(1e-3, -20e-3))
    assert found["offset_mv"] == pytest.approx(1.0, abs=0.3), log[-3000:]


def test_offset_beyond_the_span_gives_no_figure(tmp_path):
    found, log = offset(tmp_path, with_offsets(40e-3))
    assert "offset_mv" not in found
    assert "not bracketed" in log


def test_garbled_comparator_gives_no_figure(tmp_path):
    text = with_offsets(3e-3).replace("v(load,vlo) - {offset_lo})))", "v(load,vlo) - {offset_lo}))")
    found, _ = offset(tmp_path, text)
    assert "offset_mv" not in found


def test_missing_comparator_gives_no_figure(tmp_path):
    found, _ = offset(tmp_path, "* no comparator here\n.param offset_lo=0 offset_hi=0\n")
    assert "offset_mv" not in found
