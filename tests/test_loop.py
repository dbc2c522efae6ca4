import math

import numpy
import pytest

import spicerun

FAKE = spicerun.ROOT / "tests/cases/fake_readpath_loop.sp"
CELLS = [1e12, 2e6, 200e3, 50e3, 20e3, 5e3]


def margin(g2):
    """Phase margin of 1000/((1 + s/p1)(1 + s/p2)), p1 at 10 kHz, p2 = g2/(2 pi 9.24 pF), 9.19 pF and the 50 fF follower gate."""
    p1, p2 = 1 / (2 * math.pi * 1e6 * 15.915e-12), g2 / (2 * math.pi * 9.24e-12)
    frequency = numpy.logspace(5, 9, 200001)
    gain = 1000 / numpy.sqrt((1 + (frequency / p1) ** 2) * (1 + (frequency / p2) ** 2))
    crossing = frequency[numpy.argmax(gain < 1)]
    return 180 - math.degrees(math.atan(crossing / p1) + math.atan(crossing / p2)), crossing


def loop(tmp_path, kpole):
    fake = tmp_path / "fake.sp"
    fake.write_text(FAKE.read_text().replace(".param kpole=0", f".param kpole={kpole}"))
    log = spicerun.run("benches/loop.sp", {"../spice/column.sp": fake}, tmp_path)
    return spicerun.figures(log), log


def test_known_two_pole_loop(tmp_path):
    found, log = loop(tmp_path, 0)
    expected, crossing = margin(1e-3)
    assert found["pm_deg"] == pytest.approx(expected, abs=1.5), log[-3000:]
    assert found["ugf_mhz"] == pytest.approx(crossing / 1e6, rel=0.05)


def test_worst_case_is_the_largest_current(tmp_path):
    found, _ = loop(tmp_path, -12.5)
    currents = [0.2 / cell for cell in CELLS]
    expected = min(margin(1e-3 - 12.5 * current)[0] for current in currents)
    assert found["pm_deg"] == pytest.approx(expected, abs=1.5)


def test_worst_case_is_the_open_cell(tmp_path):
    found, _ = loop(tmp_path, 50)
    currents = [0.2 / cell for cell in CELLS]
    expected = min(margin(1e-3 + 50 * current)[0] for current in currents)
    assert expected == pytest.approx(margin(1e-3)[0], abs=0.01)
    assert found["pm_deg"] == pytest.approx(expected, abs=1.5)
