import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "defects"))

import sweep  # noqa: E402

IDEAL = ROOT / "tests/cases/model_ideal.params"


def run_sweep(tmp_path, least, most, per_decade, pulldown="40", params=IDEAL):
    build = tmp_path / "sweep.vvp"
    sources = [str(sweep.MODEL / name) for name in sweep.SOURCES] + [str(ROOT / "defects/sweep.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(build), "-s", "defect_sweep"] + sources, check=True)
    arguments = [f"+model_params={params}", "+t0=20", "+period_a=50", "+period_b=100", f"+ohms_least={least}",
                 f"+ohms_most={most}", f"+per_decade={per_decade}", "+pulldown_b=40"]
    if pulldown is not None:
        arguments.append(f"+pulldown_a={pulldown}")
    return subprocess.run(["vvp", "-n", str(build)] + arguments, capture_output=True, text=True)


def test_bitline_short_to_ground_flags_and_fails_where_the_currents_say(tmp_path):
    # ideal blocks, HRS 400 kOhm at 0.2 V: flagged once 0.2 V / R + 0.5 uA passes 2.8 uA, wrong past 12.6 uA
    ran = run_sweep(tmp_path, 1e3, 1e6, 4)
    found = sweep.thresholds(sweep.parse_points(ran.stdout))
    assert found[("bl_vss", "a")]["flag"] == pytest.approx(56234, rel=1e-3)
    assert found[("bl_vss", "a")]["wrong"] == pytest.approx(10000, rel=1e-3)


def test_source_line_to_vdd_works_against_the_pulldown(tmp_path):
    # sl = 1.8 V * 40 / (R + 40); the 5 kOhm LRS row (5.16 kOhm with the access device) is flagged once sl passes
    # 0.135 V and reads 0 once sl passes 0.1855 V
    ran = run_sweep(tmp_path, 100, 1000, 10)
    found = sweep.thresholds(sweep.parse_points(ran.stdout))
    assert found[("sl_vdd", "a")]["flag"] == pytest.approx(398.1, rel=1e-3)
    assert found[("sl_vdd", "a")]["wrong"] == pytest.approx(316.2, rel=1e-3)
    assert found[("sl_vss", "a")]["flag"] is None and found[("sl_vss", "a")]["wrong"] is None


def test_missing_pulldown_or_parameters_stop_the_sweep(tmp_path):
    assert run_sweep(tmp_path, 1e3, 1e4, 1, pulldown=None).returncode != 0
    ran = run_sweep(tmp_path, 1e3, 1e4, 1, params=ROOT / "tests/cases/model_garbled.params")
    assert ran.returncode != 0 or "FATAL" in ran.stdout + ran.stderr


def test_thresholds_do_not_depend_on_the_order_of_points():
    points = [("bl_vdd", "a", 1e5, 0, 0), ("bl_vdd", "a", 1e4, 2, 0), ("bl_vdd", "a", 1e3, 1, 1),
              ("bl_vdd", "a", 1e2, 0, 2)]
    for ordered in (points, points[::-1]):
        found = sweep.thresholds(ordered)[("bl_vdd", "a")]
        assert (found["flag"], found["wrong"], found["least"], found["most"]) == (1e4, 1e3, 1e2, 1e5)


def test_garbled_or_unfinished_sweep_output_fails():
    with pytest.raises(sweep.BenchError):
        sweep.parse_points("point bl_vdd a 1e5 0\nsweep done\n")
    with pytest.raises(sweep.BenchError):
        sweep.parse_points("point bl_vdd a 1e5 0 0\n")
