import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "flow"))
import seq_flow

CASES = Path(__file__).resolve().parent / "cases"


def known_report():
    return (CASES / "seq_sta_slow.log").read_text()


def test_known_report():
    setup, hold = seq_flow.parse_timing(known_report())
    assert setup == pytest.approx(13.0868, abs=1e-4)
    assert hold == pytest.approx(0.4809, abs=1e-4)


def test_worst_in_either_order():
    lines = ["            1.5000   slack (MET)", "           -0.2500   slack (VIOLATED)", "            0.7500   slack (MET)"]
    assert seq_flow.worst_slack(lines) == -0.25
    assert seq_flow.worst_slack(list(reversed(lines))) == -0.25


def test_worst_path_later_in_report():
    text = known_report().replace("13.1333   slack (MET)", "-0.0042   slack (VIOLATED)")
    assert seq_flow.parse_timing(text)[0] == pytest.approx(-0.0042)


@pytest.mark.parametrize("damage", [
    ("13.0868   slack (MET)", "13.08.68   slack (MET)"),
    ("13.0868   slack (MET)", "-13.0868   slack (MET)"),
    ("0.4809   slack (MET)", "slack (MET)"),
    ("== end", ""),
    ("== hold", "== setup"),
    ("== checks", "== checks\nWarning: There is 1 unconstrained endpoint."),
])
def test_garbled_report_fails(damage):
    text = known_report().replace(*damage)
    assert text != known_report()
    with pytest.raises(ValueError):
        seq_flow.parse_timing(text)


def test_section_without_paths_fails():
    text = known_report()
    hold = text[text.index("== hold"):text.index("== end")]
    with pytest.raises(ValueError):
        seq_flow.parse_timing(text.replace(hold, "== hold\nNo paths found.\n"))


def test_route_count_after_last_iteration():
    text = (CASES / "seq_route.log").read_text()
    assert seq_flow.parse_route(text) == 0
    final = "Number of violations = 0."
    last = text.rindex(final)
    assert seq_flow.parse_route(text[:last] + "Number of violations = 7." + text[last + len(final):]) == 7


def test_route_unfinished_or_missing_fails():
    text = (CASES / "seq_route.log").read_text()
    with pytest.raises(ValueError):
        seq_flow.parse_route(text.replace("Complete detail routing.", ""))
    with pytest.raises(ValueError):
        seq_flow.parse_route(text.replace("Number of violations", "Number of violation"))
