import math
import subprocess

import pytest

import spicerun

FAKE = spicerun.ROOT / "tests/cases/fake_cell.va"
STATES = spicerun.ROOT / "tests/cases/fake_cell_states.sp"
RDISC = 14e3
NMIN, NMAX, NMIN_UNDEFINED, NMAX_UNDEFINED = 0.008, 2.8, 0.28, 0.4
# the 10 us at 0.22 V, between the crossings of 0.21 V on the bench's 0.1 ns edges
DISTURB_TIME = 10e-6


def compile_cell(folder, text):
    source = folder / "cell.va"
    source.write_text(text)
    model = folder / "cell.osdi"
    subprocess.run(["openvaf", str(source), "-o", str(model)], check=True, capture_output=True)
    return model


def cell(tmp_path, osdi=True, **params):
    text = FAKE.read_text()
    for name, value in params.items():
        text = text.replace(f"parameter real {name} = ", f"parameter real {name} = {value}; //", 1)
    models = [compile_cell(tmp_path, text)] if osdi else []
    log = spicerun.run("benches/cell.sp", {"cells.sp": STATES}, tmp_path, osdi=models)
    return spicerun.figures(log), log


def switching(start, stop, rate, threshold, step):
    """Time from the middle of the bench's 0.1 ns step edge until ln n has moved from start to stop."""
    return (math.log(stop / start) / rate + 0.1e-9 * threshold / step - 0.05e-9) * 1e9


def test_written_states_and_switching_times(tmp_path):
    found, log = cell(tmp_path)
    assert found["r_set_kohm"] == pytest.approx(RDISC / NMAX / 1e3, rel=1e-3), log[-3000:]
    assert found["r_reset_kohm"] == pytest.approx(RDISC / NMIN / 1e3, rel=1e-3)
    assert found["r_set_b_kohm"] == pytest.approx(5 * RDISC / NMAX / 1e3, rel=1e-3)
    assert found["r_reset_b_kohm"] == pytest.approx(5 * RDISC / NMIN / 1e3, rel=1e-3)
    assert found["r_undef_set_kohm"] == pytest.approx(RDISC / NMAX_UNDEFINED / 1e3, rel=1e-3)
    assert found["r_undef_reset_kohm"] == pytest.approx(RDISC / NMIN_UNDEFINED / 1e3, rel=1e-3)
    assert found["set_time_ns"] == pytest.approx(switching(NMIN, NMAX / 1.1, 1e8, 0.5, 0.6), abs=0.15)
    assert found["reset_time_ns"] == pytest.approx(switching(NMIN / 0.9, NMAX, 2e8, 0.8, 1.0), abs=0.15)


def test_set_and_reset_rates_swapped(tmp_path):
    found, log = cell(tmp_path, rateset="2e8", ratereset="1e8")
    assert found["set_time_ns"] == pytest.approx(switching(NMIN, NMAX / 1.1, 2e8, 0.5, 0.6), abs=0.15), log[-3000:]
    assert found["reset_time_ns"] == pytest.approx(switching(NMIN / 0.9, NMAX, 1e8, 0.8, 1.0), abs=0.15)


@pytest.mark.parametrize("power", [1, -1])
def test_disturb_is_the_largest_change(tmp_path, power):
    found, log = cell(tmp_path, pdisturb=power)
    # the reset cells move up from their lower bound, the range B one at 5**power times the rate
    changes = [1 - math.exp(-1e3 * scale**power * DISTURB_TIME) for scale in (1, 5)]
    assert changes[0] != pytest.approx(changes[1], rel=0.5)
    assert found["disturb_pct"] == pytest.approx(100 * max(changes), rel=0.01), log[-3000:]


def test_set_that_never_finishes_gives_no_set_time(tmp_path):
    found, log = cell(tmp_path, rateset="1e5")
    assert "set_time_ns" not in found
    assert "set_cross" in log


def test_missing_cell_model_gives_no_figures(tmp_path):
    found, log = cell(tmp_path, osdi=False)
    assert found == {}
    assert "cellmodel" in log
