import pytest

import spicerun

FAKE = spicerun.ROOT / "tests/cases/fake_vcell.sp"
DEFAULTS = ".param v0=0.2 slope=-1000 curve=0 rsl=2k"
# the bench's sweep of the selected cell current
CURRENTS = [step * 2e-6 for step in range(21)]


def expected(v0, slope, curve):
    """Lowest, highest and open cell voltage of the fake over the sweep, in mV."""
    volts = [v0 + slope * current + curve * current**2 for current in CURRENTS]
    return min(volts) * 1e3, max(volts) * 1e3, volts[0] * 1e3


def vcell(tmp_path, text):
    fake = tmp_path / "fake.sp"
    fake.write_text(text)
    log = spicerun.run("benches/vcell.sp", {"../spice/column.sp": fake}, tmp_path)
    return spicerun.figures(log), log


def with_curve(v0, slope, curve):
    return FAKE.read_text().replace(DEFAULTS, f".param v0={v0} slope={slope} curve={curve} rsl=2k")


@pytest.mark.parametrize(
    "v0, slope, curve",
    [(0.2, -1000, 0), (0.2, 1000, 0), (0.19, -4000, 1.2e8)],
    ids=["falling", "rising", "dip"],
)
def test_known_cell_voltage(tmp_path, v0, slope, curve):
    found, log = vcell(tmp_path, with_curve(v0, slope, curve))
    low, high, open_ = expected(v0, slope, curve)
    assert found["vcell_min_mv"] == pytest.approx(low, abs=0.05), log[-3000:]
    assert found["vcell_max_mv"] == pytest.approx(high, abs=0.05)
    assert found["vcell_open_mv"] == pytest.approx(open_, abs=0.05)


def test_dip_is_inside_the_sweep():
    low, high, open_ = expected(0.19, -4000, 1.2e8)
    assert low < open_ < high
    volts = [0.19 - 4000 * current + 1.2e8 * current**2 for current in CURRENTS]
    assert 0 < volts.index(min(volts)) < len(volts) - 1


def test_missing_column_gives_no_figures(tmp_path):
    found, _ = vcell(tmp_path, "* no column here\n" + DEFAULTS + "\n")
    assert not {"vcell_min_mv", "vcell_max_mv", "vcell_open_mv"} & found.keys()


def test_column_with_a_port_missing_gives_no_figures(tmp_path):
    found, _ = vcell(tmp_path, FAKE.read_text().replace("int15 sl\n", "int15\n"))
    assert not {"vcell_min_mv", "vcell_max_mv", "vcell_open_mv"} & found.keys()
