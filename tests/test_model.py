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
