import pytest

import spicerun

FAKE = spicerun.ROOT / "tests/cases/fake_mirror.sp"
NETLIST = "../build/xschem/mirror.spice"


def ratio(tmp_path, text):
    fake = tmp_path / "fake.sp"
    fake.write_text(text)
    log = spicerun.run("benches/mirror_ratio.sp", {NETLIST: fake}, tmp_path)
    return spicerun.figures(log), log


def with_ratios(low, high):
    return FAKE.read_text().replace(".param ratio_low=0.2 ratio_high=0.2", f".param ratio_low={low} ratio_high={high}")


@pytest.mark.parametrize("known", [0.2, 0.23])
def test_known_ratio(tmp_path, known):
    found, log = ratio(tmp_path, with_ratios(known, known))
    assert found["ratio_a"] == pytest.approx(known, rel=0.005), log[-3000:]
    assert found["ratio_a_low"] == pytest.approx(known, rel=0.005)
    assert found["ratio_a_high"] == pytest.approx(known, rel=0.005)


@pytest.mark.parametrize("copies", [0, 0.504, 1.0])
def test_leg_current_counts_the_copies_on_xa(tmp_path, copies):
    found, _ = ratio(tmp_path, with_ratios(0.2, 0.2).replace("copies_ua=0.504", f"copies_ua={copies}"))
    assert found["leg_a_low_ua"] == pytest.approx(0.56, rel=0.005)
    assert found["leg_a_high_ua"] == pytest.approx(2.52, rel=0.005)
    assert found["ratio_a"] == pytest.approx(0.2, rel=0.005)


@pytest.mark.parametrize("sink", [0, 0.13, 0.5])
def test_sink_on_load_cancels(tmp_path, sink):
    found, _ = ratio(tmp_path, with_ratios(0.2, 0.2).replace("load_sink_ua=0.13", f"load_sink_ua={sink}"))
    assert found["leg_a_low_ua"] == pytest.approx(0.56, rel=0.005)
    assert found["leg_a_high_ua"] == pytest.approx(2.52, rel=0.005)
    assert found["ratio_a"] == pytest.approx(0.2, rel=0.005)


@pytest.mark.parametrize("low, high, worse", [(0.19, 0.205, 0.19), (0.195, 0.215, 0.215), (0.21, 0.185, 0.185)])
def test_worse_of_the_two_points(tmp_path, low, high, worse):
    found, _ = ratio(tmp_path, with_ratios(low, high))
    assert found["ratio_a_low"] == pytest.approx(low, rel=0.005)
    assert found["ratio_a_high"] == pytest.approx(high, rel=0.005)
    assert found["ratio_a"] == pytest.approx(worse, rel=0.005)


def test_open_input_gives_no_ratio(tmp_path):
    text = with_ratios(0.2, 0.2).replace("vdrop vdd fd 0.8", "vdrop vdd fdo 0.8\nropen fdo fd 1g")
    found, log = ratio(tmp_path, text)
    assert "ratio_a" not in found
    assert "input current at the low boundary not reached" in log


def test_garbled_mirror_gives_no_ratio(tmp_path):
    text = with_ratios(0.2, 0.2).replace("(i(vdrop) - 2.8u)/9.8u)", "(i(vdrop) - 2.8u)/9.8u")
    found, _ = ratio(tmp_path, text)
    assert "ratio_a" not in found


def test_missing_mirror_gives_no_ratio(tmp_path):
    found, _ = ratio(tmp_path, "* no mirror here\n.param ratio_low=0.2 ratio_high=0.2\n")
    assert "ratio_a" not in found
