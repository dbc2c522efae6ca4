import math

import numpy
import pytest

import spicerun

FAKE = spicerun.ROOT / "tests/cases/fake_clamp_loop.sp"
MIRROR = spicerun.ROOT / "tests/cases/fake_clamp_mirror.sp"
CELLS = [1e12, 2e6, 200e3, 50e3, 20e3, 5e3]
# the source line and the selected access device in series with the cell
SERIES = 150


def margin(g2):
    """Phase margin and crossing of 1000/((1 + s/p1)(1 + s/p2)), p1 at 10 kHz, p2 = g2/(2 pi 9.24 pF)."""
    p1, p2 = 1 / (2 * math.pi * 1e6 * 15.915e-12), g2 / (2 * math.pi * 9.24e-12)
    frequency = numpy.logspace(5, 9, 200001)
    gain = 1000 / numpy.sqrt((1 + (frequency / p1) ** 2) * (1 + (frequency / p2) ** 2))
    crossing = frequency[numpy.argmax(gain < 1)]
    return 180 - math.degrees(math.atan(crossing / p1) + math.atan(crossing / p2)), crossing


def currents():
    return [0.2 / (cell + SERIES) for cell in CELLS]


def loop(tmp_path, text):
    fake = tmp_path / "fake.sp"
    fake.write_text(text)
    swaps = {"../build/xschem/clamp.spice": fake, "../build/xschem/mirror.spice": MIRROR}
    log = spicerun.run("benches/clamp_loop.sp", swaps, tmp_path)
    return spicerun.figures(log), log


def with_pole(kpole):
    return FAKE.read_text().replace(".param kpole=0", f".param kpole={kpole}")


def test_known_two_pole_loop(tmp_path):
    found, log = loop(tmp_path, with_pole(0))
    expected, crossing = margin(1e-3)
    assert found["pm_deg"] == pytest.approx(expected, abs=1.5), log[-3000:]
    assert found["ugf_mhz"] == pytest.approx(crossing / 1e6, rel=0.05)


def test_worst_case_is_the_largest_current(tmp_path):
    found, _ = loop(tmp_path, with_pole(-12.5))
    margins = [margin(1e-3 - 12.5 * current)[0] for current in currents()]
    assert min(margins) == margins[-1]
    assert found["pm_deg"] == pytest.approx(margins[-1], abs=1.5)


def test_worst_case_is_the_open_cell(tmp_path):
    found, _ = loop(tmp_path, with_pole(50))
    margins = [margin(1e-3 + 50 * current)[0] for current in currents()]
    assert min(margins) == margins[0]
    assert found["pm_deg"] == pytest.approx(margins[0], abs=1.5)


def test_open_loop_gives_no_margin(tmp_path):
    text = with_pole(0).replace("g1 n1 vss bl ref 1m", "g1 n1 vss bl ref 1n")
    found, log = loop(tmp_path, text)
    assert "pm_deg" not in found
    assert "below unity at the lowest frequency" in log


def test_garbled_clamp_gives_no_margin(tmp_path):
    text = with_pole(0).replace("i = v(n2,og)*(1m + {kpole}*i(vsense))", "i = v(n2,og)*(1m + {kpole}*i(vsense)")
    found, _ = loop(tmp_path, text)
    assert "pm_deg" not in found


def test_missing_clamp_gives_no_margin(tmp_path):
    found, _ = loop(tmp_path, "* no clamp here\n.param kpole=0\n")
    assert "pm_deg" not in found
