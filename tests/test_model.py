import math
import subprocess
from pathlib import Path

import pytest

import model

CASES = Path(__file__).resolve().parent / "cases"


def search(tmp_path, parameters):
    build = tmp_path / "search.vvp"
    sources = [str(model.MODEL / name) for name in model.SOURCES] + [str(model.MODEL / "boundary_search.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(build), "-s", "boundary_search"] + sources, check=True)
    return subprocess.run(["vvp", "-n", str(build), f"+model_params={parameters}", "+t0=20", "+period_a=50",
                           "+period_b=100"], capture_output=True, text=True)


def test_ideal_blocks_give_the_unit_ratio_boundaries(tmp_path):
    ran = search(tmp_path, CASES / "model_ideal.params")
    assert ran.returncode == 0, ran.stdout + ran.stderr
    found = model.figures(ran.stdout)
    # V_lo = 2 and V_hi = 9 units of 16 kOhm at 2.52 uA against R_L of 9 units
    assert found["model_a_low_ua"] == pytest.approx(2.8, rel=0.01)
    assert found["model_a_high_ua"] == pytest.approx(12.6, rel=0.01)
    assert found["model_b_low_ua"] == pytest.approx(0.56, rel=0.01)
    assert found["model_b_high_ua"] == pytest.approx(2.52, rel=0.01)


def test_swapped_taps_move_the_boundaries(tmp_path):
    text = (CASES / "model_ideal.params").read_text()
    text = text.replace("v_lo 0.08064", "v_lo X").replace("v_hi 0.36288", "v_lo 0.36288").replace("v_lo X", "v_hi 0.08064")
    swapped = tmp_path / "swapped.params"
    swapped.write_text(text)
    found = model.figures(search(tmp_path, swapped).stdout)
    assert found.get("model_a_high_ua", 0) != pytest.approx(12.6, rel=0.1)


@pytest.mark.parametrize("name", ["model_garbled.params", "model_incomplete.params", "no_such_file.params"])
def test_bad_parameter_files_stop_the_model(tmp_path, name):
    ran = search(tmp_path, CASES / name)
    assert ran.returncode != 0
    assert "model_a_low_ua" not in ran.stdout


def test_reader_of_the_script_refuses_a_garbled_file():
    with pytest.raises(model.BenchError):
        model.read_parameters(CASES / "model_garbled.params")


def test_worst_error_is_picked_in_either_order():
    transistor = {"a_low": 3.0, "a_high": 15.0, "b_low": 0.5, "b_high": 2.5}
    first = {"a_low": 3.3, "a_high": 15.0, "b_low": 0.52, "b_high": 2.5}
    second = {"a_low": 3.06, "a_high": 15.0, "b_low": 0.6, "b_high": 2.5}
    assert model.worst_error(first, transistor) == (pytest.approx(10.0), "a_low")
    assert model.worst_error(second, transistor) == (pytest.approx(20.0), "b_low")


def test_worst_error_needs_every_boundary():
    with pytest.raises(model.BenchError):
        model.worst_error({"a_low": 3.0}, {"a_low": 3.0})


def test_slow_mirror_tail_raises_the_high_boundary(tmp_path):
    # the leg follows 20 ns alone for the 49.3 ns from the row change to cclk: 0.2 I (1 - e^-2.465) = 2.52 uA,
    # less the 0.04 uA that the HRS row leaves
    text = (CASES / "model_ideal.params").read_text()
    text = text.replace("mirror_slow_rise_a 0\n", "mirror_slow_rise_a 20e-9\n").replace(
        "mirror_weight_rise_a 0\n", "mirror_weight_rise_a 1\n")
    slow = tmp_path / "slow.params"
    slow.write_text(text)
    ran = search(tmp_path, slow)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    found = model.figures(ran.stdout)
    assert found["model_a_high_ua"] == pytest.approx(13.75, rel=0.02)
    assert found["model_a_low_ua"] == pytest.approx(2.8, rel=0.01)


def test_cell_excess_raises_the_read_current(tmp_path):
    # half again at the row change, 20 ns to settle, read 48.5 ns after the change: 2.8 uA (1 + 0.5 e^-2.425)
    text = (CASES / "model_ideal.params").read_text()
    text = text.replace("cell_excess_fall_a 0\n", "cell_excess_fall_a 0.5\n").replace(
        "cell_settle_fall_a 0\n", "cell_settle_fall_a 20e-9\n")
    settling = tmp_path / "settling.params"
    settling.write_text(text)
    ran = search(tmp_path, settling)
    assert ran.returncode == 0, ran.stdout + ran.stderr
    found = model.figures(ran.stdout)
    assert found["model_a_low_ua"] == pytest.approx(2.924, rel=0.005)
    assert found["model_a_high_ua"] == pytest.approx(12.6, rel=0.01)


LAG_BENCH = """`timescale 1ns/1ps
module lag_bench;
  real target = 0.0;
  real value;
  lag settling (.target(target), .fast_rise(1.0), .slow_rise(40.0), .weight_rise(0.5),
    .fast_fall(10.0), .slow_fall(100.0), .weight_fall(0.0), .value(value));
  initial begin
    target = 1.0;
    #200 $display("settled = %.6f", value);
    target = 0.5;
    #10 $display("fall = %.6f", value);
    target = 1.0;
    #0.1 $display("turned = %.6f", value);
    $finish;
  end
endmodule
"""


def test_lag_turns_without_a_jump(tmp_path):
    # a fall through 10 ns alone, then a rise that starts from where the fall stood, not from the rise's old slow part
    bench = tmp_path / "lag_bench.sv"
    bench.write_text(LAG_BENCH)
    build = tmp_path / "lag.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(build), "-s", "lag_bench", str(model.MODEL / "lag.sv"), str(bench)],
                   check=True)
    found = model.figures(subprocess.run(["vvp", "-n", str(build)], capture_output=True, text=True).stdout)
    assert found["settled"] == pytest.approx(1.0, abs=0.01)
    assert found["fall"] == pytest.approx(0.5 + 0.5 * math.exp(-1), rel=0.02)
    assert found["turned"] == pytest.approx(found["fall"], abs=0.03)


def settling_current(share, settle, final=2e-6, start=5e-9):
    times = [k * 0.5e-9 for k in range(601)]
    values = [final * (1 + (share * math.exp(-(when - start) / settle) if when >= start else 0.0)) for when in times]
    return times, values


@pytest.mark.parametrize("share", [0.3, -0.2])
def test_excess_recovers_a_known_tail(share):
    times, values = settling_current(share, 20e-9)
    found = model.excess(times, values, 5e-9, 50e-9)
    assert found[0] == pytest.approx(share, rel=0.02)
    assert found[1] == pytest.approx(20e-9, rel=0.02)


def test_excess_of_a_settled_or_crossing_current_is_none():
    times, values = settling_current(0.0, 20e-9)
    assert model.excess(times, values, 5e-9, 50e-9) == (0.0, 0.0)
    crossing = [value * (1 + 1e6 * (45e-9 - when)) if when < 100e-9 else value for when, value in zip(times, values)]
    assert model.excess(times, crossing, 5e-9, 50e-9) == (0.0, 0.0)


def test_excess_refuses_a_missing_current():
    times, _ = settling_current(0.3, 20e-9)
    with pytest.raises(model.BenchError):
        model.excess(times, [0.0] * len(times), 5e-9, 50e-9)
    with pytest.raises(model.BenchError):
        model.excess(times[:50], [1e-6] * 50, 5e-9, 50e-9)


def step_response(fast, slow, weight, delay=5e-9):
    times = [k * 0.1e-9 for k in range(3001)]
    values = []
    for when in times:
        age = when - delay
        if age < 0:
            values.append(0.0)
            continue
        tail = (slow * math.exp(-age / slow) - fast * math.exp(-age / fast)) / (slow - fast)
        values.append(2e-6 * (1 - (1 - weight) * math.exp(-age / fast) - weight * tail))
    return times, values


@pytest.mark.parametrize("fast, slow, weight", [(2e-9, 20e-9, 0.3), (3e-9, 30e-9, 0.5)])
def test_two_lags_recovers_a_known_response(fast, slow, weight):
    times, values = step_response(fast, slow, weight)
    found = model.two_lags(times, values, 5e-9, 300e-9, 50e-9)
    assert found[0] == pytest.approx(fast, rel=0.15)
    assert found[1] == pytest.approx(slow, rel=0.1)
    assert found[2] == pytest.approx(weight, rel=0.1)


def test_two_lags_of_a_falling_step_match_the_rising_one():
    times, values = step_response(2e-9, 20e-9, 0.3)
    rising = model.two_lags(times, values, 5e-9, 300e-9, 50e-9)
    falling = model.two_lags(times, [3e-6 - value for value in values], 5e-9, 300e-9, 50e-9)
    assert falling == pytest.approx(rising, rel=1e-6)


def test_two_lags_blanks_spikes_as_an_exponential_fall():
    # spikes up to the blank at 8 ns; a straight line through them gave 1.5 ns
    times, values = step_response(0.5e-9, 20e-9, 0.0)
    spiked = [value + (40e-6 if 5e-9 < when < 8e-9 and int(when * 1e10) % 3 == 0 else 0.0)
              for when, value in zip(times, values)]
    fast, _, _ = model.two_lags(times, spiked, 5e-9, 300e-9, 50e-9, blank=8e-9)
    assert fast == pytest.approx(0.5e-9, rel=0.1)


def test_two_lags_refuses_a_flat_wave():
    times = [k * 1e-9 for k in range(301)]
    with pytest.raises(model.BenchError):
        model.two_lags(times, [1e-6] * len(times), 5e-9, 300e-9, 50e-9)


def test_load_pole_of_a_known_node():
    # 2 uA steps into 144 kOhm with a 12 ns pole
    times = [k * 0.05e-9 for k in range(2001)]
    leg = [2e-6] * len(times)
    voltage = [0.05 + (0.288 - 0.05) * (1 - math.exp(-when / 12e-9)) for when in times]
    assert model.load_pole(times, voltage, leg, 144e3, 1e-9, 50e-9) == pytest.approx(12e-9, rel=0.02)


def test_load_pole_refuses_a_load_that_does_not_rise():
    times = [k * 0.05e-9 for k in range(2001)]
    with pytest.raises(model.BenchError):
        model.load_pole(times, [0.1] * len(times), [2e-6] * len(times), 144e3, 1e-9, 50e-9)
