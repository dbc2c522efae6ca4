import pytest

import spicerun

FAKE = spicerun.ROOT / "tests/cases/fake_power.sp"
# the bench's rows 0 to 15
CELLS = [6e3, 200e3, 6e3, 200e3, 35e3, 200e3, 6e3, 35e3, 6e3, 200e3, 35e3, 200e3, 6e3, 200e3, 6e3, 200e3]
# reference current and the 100 MOhm beside its sink, with iref 0.4 V below vdd
REFERENCE = 2.52e-6 + 1.4 / 100e6


def expected(ibias):
    """Average supply current in uA while every row is read once at 0.2 V."""
    cells = sum(0.2 / cell for cell in CELLS) / len(CELLS)
    return (ibias + REFERENCE + cells) * 1e6


def power(tmp_path, text):
    fake = tmp_path / "fake.sp"
    fake.write_text(text)
    log = spicerun.run("benches/power.sp", {"../spice/column.sp": fake}, tmp_path)
    return spicerun.figures(log), log


def with_currents(ibias, ioff="1m"):
    return FAKE.read_text().replace(".param ibias=20u ioff=1m", f".param ibias={ibias} ioff={ioff}")


@pytest.mark.parametrize("ibias", [20e-6, 60e-6])
def test_known_supply_current(tmp_path, ibias):
    found, log = power(tmp_path, with_currents(ibias))
    assert found["idd_ua"] == pytest.approx(expected(ibias), rel=0.002), log[-3000:]


def test_current_flowing_back_reads_negative(tmp_path):
    found, log = power(tmp_path, with_currents(-60e-6, ioff="-1m"))
    assert expected(-60e-6) < 0
    assert found["idd_ua"] == pytest.approx(expected(-60e-6), rel=0.002), log[-3000:]


def test_missing_column_gives_no_figure(tmp_path):
    found, _ = power(tmp_path, "* no column here\n.param ibias=20u ioff=1m\n")
    assert "idd_ua" not in found


def test_column_with_a_port_missing_gives_no_figure(tmp_path):
    found, log = power(tmp_path, with_currents(20e-6).replace("int15 sl\n", "int15\n"))
    assert "idd_ua" not in found
