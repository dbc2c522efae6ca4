import math
import re

import pytest

import spicerun

FAKE = spicerun.ROOT / "tests/cases/fake_slice_readtime.sp"
CASES = ["lrs", "undefined", "hrs", "lrs_limit", "undefined_low", "undefined_high", "hrs_limit"]
CELLS = [6e3, 35e3, 200e3, 10e3, 25e3, 50e3, 100e3]
OPPOSITE = [1e6, 1e6, 6e3, 1e6, 1e6, 1e6, 6e3]
STEP = 96e-9 / 32
PERIOD = 50e-9


def settle(start, final, rise, fall):
    """Time for the filtered signal to be right: above the threshold it must cross, below the ones it must not."""
    need = [(threshold, final > threshold) for threshold in (1.26, 0.28)]
    times = [0.0]
    for threshold, above in need:
        tau = rise if final > start else fall
        if above and start < threshold:
            times.append(-tau * math.log((final - threshold) / (final - start)))
        if not above and start > threshold:
            times.append(-tau * math.log((threshold - final) / (start - final)))
    return max(times)


def expected(rise, fall):
    """Read time of each case and mode from ren (mode 0) or from the edge before (mode 1, plus the 1 ns address delay);
    in mode 1 the opposite row has been read for one period."""
    times = {}
    for name, cell, opposite in zip(CASES, CELLS, OPPOSITE):
        final = 0.2 / cell * 1e5
        times[f"rt_{name}_0_ns"] = settle(0.0, final, rise, fall)
        before = 0.2 / opposite * 1e5 * (1 - math.exp(-(PERIOD + 1e-9) / rise))
        times[f"rt_{name}_1_ns"] = 1e-9 + settle(before, final, rise, fall)
    return times


def readtime(tmp_path, rrise, rfall):
    fake = tmp_path / "fake.sp"
    fake.write_text(FAKE.read_text().replace(".param rrise=20k rfall=20k", f".param rrise={rrise} rfall={rfall}"))
    log = spicerun.run("benches/readtime_a.sp", {"../spice/column.sp": fake}, tmp_path)
    return spicerun.figures(log), log


def within(log):
    """Cases the search left at the worst time found so far, with that time in ns."""
    return {f"rt_{case}_{mode}_ns": float(bound) for case, mode, bound in
            re.findall(r"\* (\w+) after (\d) rows: right within ([\d.]+) ns", log)}


@pytest.mark.parametrize("rfall", [20e3, 2e3])
def test_read_times_and_the_worst(tmp_path, rfall):
    found, log = readtime(tmp_path, 20e3, rfall)
    times = expected(20e-9, rfall * 1e-12)
    bounded = within(log)
    assert bounded, log[-1500:]
    for name, time in times.items():
        low, high = max(time, 4e-9) * 1e9 - 0.3, max(time, 4e-9) * 1e9 + STEP * 1e9 + 0.8
        if name in bounded:
            assert name not in found
            assert low <= bounded[name] + 0.8, (name, bounded[name], time, log[-1500:])
        else:
            assert low <= found[name] <= high, (name, found[name], time, log[-1500:])
    worst = max(times, key=times.get)
    assert found["read_time_ns"] == pytest.approx(found[worst], abs=1e-6)
    assert found["read_time_ns"] == pytest.approx(max(found[name] for name in times if name in found), abs=1e-6)
    written = [f"rt_{name}_{mode}_ns" for name in CASES[:3] for mode in (0, 1)]
    assert found["read_time_written_ns"] == pytest.approx(max(found[name] for name in written if name in found), abs=1e-6)
    assert found["read_time_written_ns"] * 1e-9 >= max(times[name] for name in written) - 0.3e-9


def test_a_read_wrong_at_two_periods_is_reported(tmp_path):
    # a 1 us rise keeps every LRS read below the high threshold for two periods, while HRS reads are right at once
    found, log = readtime(tmp_path, 1e6, 20e3)
    assert found["rt_lrs_1_ns"] == 1000 and found["rt_lrs_limit_1_ns"] == 1000, log[-1500:]
    assert "lrs after 1 rows: wrong even at two periods" in log
    assert found["read_time_ns"] == 1000 and found["read_time_written_ns"] == 1000
    assert "hrs after 0 rows: right within 1000 ns" in log


def test_the_worst_is_not_always_last(tmp_path):
    assert max(expected(20e-9, 20e-9).items(), key=lambda item: item[1])[0] == "rt_hrs_limit_1_ns"
    assert max(expected(20e-9, 2e-9).items(), key=lambda item: item[1])[0] == "rt_undefined_high_1_ns"
