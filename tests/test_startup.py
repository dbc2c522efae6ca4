import math

import pytest

import spicerun

FAKE = spicerun.ROOT / "tests/cases/fake_column_startup.sp"


def on_edges(tau, step):
    """Settling to 1 %, seen on samples 0.5 ns before each step after enable."""
    return step * math.ceil((tau * math.log(100) + 0.5e-9) / step) * 1e6


def startup(tmp_path, **params):
    fake = tmp_path / "fake.sp"
    text = FAKE.read_text()
    values = {"taubl": "100n", "taulo": "200n", "tauhi": "150n", "tright": "420n"} | params
    text = text.replace(".param taubl=100n taulo=200n tauhi=150n tright=420n", ".param " + " ".join(f"{k}={v}" for k, v in values.items()))
    fake.write_text(text)
    log = spicerun.run("benches/startup.sp", {"../spice/column.sp": fake}, tmp_path)
    return spicerun.figures(log), log


def test_slowest_node_sets_the_time(tmp_path):
    found, log = startup(tmp_path)
    assert found["settle_us"] == pytest.approx(on_edges(200e-9, 50e-9), abs=0.002), log[-1500:]


def test_late_right_read_sets_the_time(tmp_path):
    found, _ = startup(tmp_path, tright="1.3u")
    # ren rises at 100 ns and the clock edges follow every 50 ns; the first right sample is that of the 1.4 us edge
    assert found["settle_us"] == pytest.approx(1.3, abs=0.01)


def test_each_node_in_turn(tmp_path):
    found, _ = startup(tmp_path, taubl="250n", taulo="50n", tauhi="50n")
    assert found["settle_us"] == pytest.approx(on_edges(250e-9, 1e-9), abs=0.003)
    found, _ = startup(tmp_path, taubl="50n", taulo="50n", tauhi="300n")
    assert found["settle_us"] == pytest.approx(on_edges(300e-9, 50e-9), abs=0.002)


def test_a_missing_node_gives_no_figure(tmp_path):
    fake = tmp_path / "fake.sp"
    fake.write_text(FAKE.read_text().replace("xread vdd vss ren fakeread", "* no read path"))
    log = spicerun.run("benches/startup.sp", {"../spice/column.sp": fake}, tmp_path)
    assert "settle_us" not in spicerun.figures(log)
    assert "settle_us" not in log.split("has no final value")[-1]
