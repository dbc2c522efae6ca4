import numpy
import pytest

import powerup
import readout
import waves

VDD = 1.62
PERIOD = 100e-9
START = 1e-6
STEP = 0.5e-9


def expected_bits(stored=readout.written):
    dout = [stored(row) if row not in powerup.UNDEFINED_ROWS else 0 for row in range(16)]
    uflag = [int(row in powerup.UNDEFINED_ROWS) for row in range(16)]
    return dout, uflag


def waveforms(scans, moved=1.0, sl_peak=0.0, bl_at_ren=0.0):
    """Two scans of 16 rows after ren rises at START: edge 16 * scan + row ends that row's read, and its outputs
    hold the result from 3 ns after the edge to the next edge; each state node rises by ln(moved) over the run."""
    time = numpy.arange(0, START + 34 * PERIOD, STEP)
    ren = numpy.where(time >= START, VDD, 0.0)
    phase = (time - START) % PERIOD
    clk = numpy.where((time >= START + PERIOD - 1e-12) & (phase < PERIOD / 2), VDD, 0.0)
    dout = numpy.zeros_like(time)
    uflag = numpy.zeros_like(time)
    sl = numpy.where(time < START, sl_peak * numpy.clip(2 * time / START, 0.0, 1.0), 0.0)
    bl = numpy.where(time < START + 10e-9, bl_at_ren * numpy.clip(time / START, 0.0, 1.0), 0.2)
    data = {"time": time, "v(clk)": clk, "v(ren)": ren, "v(sl)": sl, "v(xcol.bl)": bl}
    for row in range(16):
        data[f"v(int{row})"] = numpy.zeros_like(time)
        data[f"i(vs{row})"] = numpy.zeros_like(time)
        data[f"v(ncell{row}#state)"] = numpy.log(0.008) + numpy.log(moved) * time / time[-1]
    for scan, (dout_bits, uflag_bits) in enumerate(scans):
        for row in range(16):
            edge = START + (16 * scan + row + 1) * PERIOD
            valid = (time >= edge + 3e-9) & (time < edge + PERIOD + 3e-9)
            dout[valid] = VDD * dout_bits[row]
            uflag[valid] = VDD * uflag_bits[row]
            selected = (time >= edge - PERIOD) & (time < edge)
            data[f"v(int{row})"][selected] = 0.2
            data[f"i(vs{row})"][selected] = 0.2 / 5e3
    data["v(dout)"] = dout
    data["v(uflag)"] = uflag
    return data


def judged(data, stored=readout.written):
    return powerup.wrong_reads(readout.decode(data, scan=powerup.JUDGED_SCAN, stored=stored))


def test_right_second_scan_after_a_wrong_first_scan_gives_no_wrong_reads():
    right = expected_bits()
    wrong = ([1] * 16, [0] * 16)
    assert judged(waveforms([wrong, right])) == 0


def test_wrong_second_scan_counts_each_row_once():
    dout, uflag = expected_bits()
    dout[1] = 1
    uflag[1] = 1
    uflag[5] = 1
    dout[3] = 1
    assert judged(waveforms([expected_bits(), (dout, uflag)])) == 2


def test_first_scan_is_not_the_judged_one():
    dout, uflag = expected_bits()
    dout[6] = 0
    assert judged(waveforms([(dout, uflag), expected_bits()])) == 0
    assert judged(waveforms([expected_bits(), (dout, uflag)])) == 1


def test_undefined_rows_are_those_of_the_power_up_bench():
    dout, uflag = expected_bits()
    uflag[4] = 1
    uflag[3] = 0
    assert judged(waveforms([expected_bits(), (dout, uflag)])) == 2


@pytest.mark.parametrize("moved, percent", [(2.0, 100.0), (0.5, 50.0), (14.6, 1360.0)])
def test_state_change_in_percent_of_the_stored_density(moved, percent):
    assert powerup.state_moved_pct(waveforms([expected_bits()] * 2, moved=moved)) == pytest.approx(percent, rel=1e-3)


def test_largest_state_change_is_taken_in_either_order():
    data = waveforms([expected_bits()] * 2)
    data["v(ncell2#state)"] = data["v(ncell2#state)"] + numpy.log(3.0) * data["time"] / data["time"][-1]
    data["v(ncell9#state)"] = data["v(ncell9#state)"] + numpy.log(1.5) * data["time"] / data["time"][-1]
    assert powerup.state_moved_pct(data) == pytest.approx(200.0, rel=1e-3)
    data["v(ncell2#state)"], data["v(ncell9#state)"] = data["v(ncell9#state)"], data["v(ncell2#state)"]
    assert powerup.state_moved_pct(data) == pytest.approx(200.0, rel=1e-3)


def test_sl_peak_is_printed_in_millivolts(tmp_path, capsys):
    data = waveforms([expected_bits()] * 2, sl_peak=0.93)
    waves.write_table(tmp_path / "powerup.dat", data)
    assert powerup.main(["powerup", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    assert "sl_peak_mv = 930" in printed
    assert "wrong_reads = 0" in printed


def test_even_reset_phase_judges_odd_rows_as_set():
    other = expected_bits(powerup.even_reset)
    assert judged(waveforms([other, other]), stored=powerup.even_reset) == 0
    assert judged(waveforms([other, other])) == 13
    assert judged(waveforms([expected_bits()] * 2), stored=powerup.even_reset) == 13


def test_phase_option_is_read(tmp_path, capsys):
    other = expected_bits(powerup.even_reset)
    waves.write_table(tmp_path / "powerup.dat", waveforms([other, other]))
    assert powerup.main(["powerup", "--even-reset", str(tmp_path)]) == 0
    assert "wrong_reads = 0" in capsys.readouterr().out
    assert powerup.main(["powerup", str(tmp_path)]) == 0
    assert "wrong_reads = 13" in capsys.readouterr().out


def test_unknown_option_fails(tmp_path):
    waves.write_table(tmp_path / "powerup.dat", waveforms([expected_bits()] * 2))
    assert powerup.main(["powerup", "--even-rest", str(tmp_path)]) == 2


def test_bl_at_ren_is_taken_as_ren_rises(tmp_path, capsys):
    data = waveforms([expected_bits()] * 2, bl_at_ren=0.71)
    assert powerup.bl_at_ren(data) == pytest.approx(0.71, abs=0.01)
    waves.write_table(tmp_path / "powerup.dat", data)
    assert powerup.main(["powerup", str(tmp_path)]) == 0
    assert "bl_at_ren_mv = 709.8" in capsys.readouterr().out


def test_missing_bl_fails(tmp_path):
    data = waveforms([expected_bits()] * 2)
    del data["v(xcol.bl)"]
    waves.write_table(tmp_path / "powerup.dat", data)
    assert powerup.main(["powerup", str(tmp_path)]) == 1


def test_one_scan_alone_fails():
    data = waveforms([expected_bits()])
    data["v(clk)"][data["time"] > START + 20 * PERIOD] = 0.0
    with pytest.raises(ValueError):
        readout.decode(data, scan=powerup.JUDGED_SCAN)


def test_missing_state_node_fails():
    data = waveforms([expected_bits()] * 2)
    del data["v(ncell7#state)"]
    with pytest.raises(KeyError):
        powerup.state_moved_pct(data)


def test_missing_file_fails(tmp_path):
    assert powerup.main(["powerup", str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    source = readout.__file__.replace("benches/readout.py", "tests/cases/garbled_read.dat")
    (tmp_path / "powerup.dat").write_text(open(source).read())
    assert powerup.main(["powerup", str(tmp_path)]) == 1
