import numpy
import pytest

import readout
import waves

VDD = 1.8
PERIOD = 50e-9
START = 100e-9
STEP = 0.1e-9


def waveforms(dout_bits, uflag_bits, kohm=5.0):
    """Read of 16 rows: edge j ends row j, outputs hold its result from 3 to 35 ns after it and the
    inverse elsewhere, so sampling at the wrong time or edge gives wrong bits; cells at 0.2 V."""
    time = numpy.arange(0, START + 18 * PERIOD, STEP)
    ren = numpy.where(time >= START, VDD, 0.0)
    phase = (time - START) % PERIOD
    clk = numpy.where((time >= START + PERIOD - 1e-12) & (phase < PERIOD / 2), VDD, 0.0)
    dout = numpy.zeros_like(time)
    uflag = numpy.zeros_like(time)
    data = {"time": time, "v(clk)": clk, "v(ren)": ren, "v(sl)": numpy.zeros_like(time), "v(xcol.bl)": numpy.zeros_like(time)}
    for row in range(16):
        edge = START + (row + 1) * PERIOD
        valid = (time >= edge + 3e-9) & (time < edge + 35e-9)
        dout[valid] = VDD * dout_bits[row]
        uflag[valid] = VDD * uflag_bits[row]
        garbage = (time >= edge + 35e-9) & (time < edge + PERIOD + 3e-9)
        dout[garbage] = VDD * (1 - dout_bits[row])
        uflag[garbage] = VDD * (1 - uflag_bits[row])
        selected = (time >= edge - PERIOD) & (time < edge)
        data[f"v(int{row})"] = numpy.where(selected, 0.2, 0.0)
        data[f"i(vs{row})"] = numpy.where(selected, 0.2 / (kohm * 1e3), 0.0)
    data["v(dout)"] = dout
    data["v(uflag)"] = uflag
    return data


def expected_bits():
    dout = [readout.written(row) if row not in readout.UNDEFINED_ROWS else 0 for row in range(16)]
    uflag = [int(row in readout.UNDEFINED_ROWS) for row in range(16)]
    return dout, uflag


def test_right_pattern_reads_without_errors():
    rows = readout.decode(waveforms(*expected_bits(), kohm=4.7))
    assert readout.errors(rows) == 0
    assert [row[2] for row in rows] == expected_bits()[0]
    assert rows[3][4] == pytest.approx(4.7, rel=1e-3)


def test_each_wrong_output_counts_once():
    dout, uflag = expected_bits()
    dout[2] = 0
    uflag[5] = 1
    uflag[7] = 0
    assert readout.errors(readout.decode(waveforms(dout, uflag))) == 3


def test_undefined_cell_dout_is_not_counted():
    dout, uflag = expected_bits()
    dout[4] = 1
    assert readout.errors(readout.decode(waveforms(dout, uflag))) == 0


def test_rows_follow_rising_edges_not_falling_ones():
    dout = [1 if row == 6 else 0 for row in range(16)]
    rows = readout.decode(waveforms(dout, [0] * 16))
    assert [row[0] for row in rows if row[2]] == [6]


def test_rising_edges_are_found_where_they_cross():
    time = numpy.arange(0, 100e-9, 1e-9)
    signal = numpy.where((time > 10.5e-9) & (time < 30.5e-9), VDD, 0.0)
    assert readout.rising_edges(time, signal, VDD / 2) == pytest.approx([10.5e-9], abs=1e-12)


def test_missing_file_fails(tmp_path):
    assert readout.main(["readout", str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    source = readout.__file__.replace("benches/readout.py", "tests/cases/garbled_read.dat")
    (tmp_path / "read.dat").write_text(open(source).read())
    assert readout.main(["readout", str(tmp_path)]) == 1


def test_too_few_edges_fail():
    data = waveforms(*expected_bits())
    data["v(clk)"][data["time"] > START + 10 * PERIOD] = 0.0
    with pytest.raises(ValueError):
        readout.decode(data)


def test_rails_inside_the_supply_give_no_excursion():
    data = waveforms(*expected_bits())
    data["v(sl)"] = numpy.where(data["time"] > START, VDD, 0.2)
    assert readout.rail_excursion(data) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("sl_peak, bl_dip, worst", [(VDD + 0.3, -0.1, 0.3), (VDD + 0.1, -0.25, 0.25)])
def test_largest_excursion_of_sl_and_bl(sl_peak, bl_dip, worst):
    data = waveforms(*expected_bits())
    data["v(sl)"][len(data["time"]) // 3] = sl_peak
    data["v(xcol.bl)"][len(data["time"]) // 2] = bl_dip
    assert readout.rail_excursion(data) == pytest.approx(worst, abs=1e-9)


def test_missing_bitline_fails():
    data = waveforms(*expected_bits())
    del data["v(xcol.bl)"]
    with pytest.raises(KeyError):
        readout.rail_excursion(data)


def test_excursion_is_printed_in_millivolts(tmp_path, capsys):
    data = waveforms(*expected_bits())
    data["v(sl)"][100] = VDD + 0.3
    waves.write_table(tmp_path / "read.dat", data)
    assert readout.main(["readout", str(tmp_path)]) == 0
    assert "rail_excursion_mv = 300" in capsys.readouterr().out
