import math

import pytest

import spicerun

FAKE = spicerun.ROOT / "tests/cases/fake_comparator_bench.sp"
DEFAULTS = ".param gain=12.5 offset_lo=0 offset_hi=0 tau_lo=1.5n tau_hi=1.5n charge_rise=0 charge_fall=0 cfeed=0 idd=37u"
VLO, VHI = 0.081, 0.363

# load level from each step of the bench's load current, times in ns
LOAD = [
    (0, VLO), (30.1, VLO + 2e-3), (330.1, VLO - 2e-3), (630.1, VLO + 2e-3), (930.1, VHI + 2e-3),
    (1230.1, VHI - 2e-3), (1530.1, VHI + 2e-3), (1830.1, VLO - 2e-3), (2130.1, VHI - 2e-3), (2430.1, 1.12),
    (2527.1, VLO + 2e-3), (2830.1, 1.12), (2927.1, VLO - 2e-3), (3230.1, 1.12), (3327.1, VHI + 2e-3),
    (3630.1, 1.12), (3727.1, VHI - 2e-3),
]
EDGES = [25 + 50 * k for k in range(80)]

# load node: 144 kOhm with 20 fF and about 1 fF of the reset switch drain
RLOAD, CLOAD = 144e3, 21e-15
KICK_TAU = 20e-12


def decisions(offset_lo, offset_hi):
    """Wrong and unchecked decisions of the fake, which goes high above its tap plus offset plus 0.25 mV."""
    errors = unchecked = 0
    for edge in EDGES:
        load = [level for start, level in LOAD if start < edge][-1]
        for tap, offset in ((VLO, offset_lo), (VHI, offset_hi)):
            if abs(load - tap) < 0.5e-3:
                unchecked += 1
            elif (load > tap) != (load - tap > offset + 0.25e-3):
                errors += 1
    return errors, unchecked


def kick_mv(charge):
    """Peak of the load node after a charge that arrives as a current decaying with KICK_TAU."""
    tau = RLOAD * CLOAD
    peak = math.log(tau / KICK_TAU) * KICK_TAU * tau / (tau - KICK_TAU)
    shape = tau / (tau - KICK_TAU) * (math.exp(-peak / tau) - math.exp(-peak / KICK_TAU))
    return charge / CLOAD * shape * 1e3


def comparator(tmp_path, text=None, **params):
    if text is None:
        values = dict(item.split("=") for item in DEFAULTS.split()[1:]) | {name: str(value) for name, value in params.items()}
        text = FAKE.read_text().replace(DEFAULTS, ".param " + " ".join(f"{name}={value}" for name, value in values.items()))
    fake = tmp_path / "fake.sp"
    fake.write_text(text)
    log = spicerun.run("benches/comparator.sp", {}, tmp_path, library=[fake])
    return spicerun.figures(log), log


def test_clean_comparator(tmp_path):
    found, log = comparator(tmp_path)
    assert decisions(0, 0) == (0, 1)
    assert found["errors"] == 0, log[-3000:]
    assert found["unchecked"] == 1
    assert found["preamp_gain"] == pytest.approx(12.5, rel=1e-3)
    assert found["idd_ua"] == pytest.approx(37.0, rel=1e-3)
    assert found["delay_ns"] == pytest.approx(1.5 * math.log(2), abs=0.03)
    assert found["kick_mv"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("offset_lo, offset_hi", [(3e-3, 0), (0, -3e-3), (0.5, 0)])
def test_offsets_give_known_errors(tmp_path, offset_lo, offset_hi):
    found, log = comparator(tmp_path, offset_lo=offset_lo, offset_hi=offset_hi)
    errors, unchecked = decisions(offset_lo, offset_hi)
    assert errors > 0
    assert found["errors"] == errors, log[-3000:]
    assert found["unchecked"] == unchecked


@pytest.mark.parametrize("slow, fast", [("lo", "hi"), ("hi", "lo")])
def test_slowest_half_and_largest_kick(tmp_path, slow, fast):
    charges = {"charge_rise": 3e-17, "charge_fall": 1.2e-17} if slow == "lo" else {"charge_rise": 1.2e-17, "charge_fall": 3e-17}
    found, log = comparator(tmp_path, **{f"tau_{slow}": "2.5n", f"tau_{fast}": "1n"}, **charges)
    assert found["delay_ns"] == pytest.approx(2.5 * math.log(2), abs=0.03), log[-3000:]
    assert found["kick_mv"] == pytest.approx(kick_mv(3e-17), rel=0.04)
    assert found["errors"] == 0


def test_kick_during_the_clock_edge(tmp_path):
    found, log = comparator(tmp_path, cfeed="15a")
    # the whole clock swing couples through 15 aF, and the edge is short against the 3 ns of the load node
    assert found["kick_mv"] == pytest.approx(1.8 * 15e-18 / (CLOAD + 15e-18) * 1e3, rel=0.1), log[-3000:]


def test_preamp_gain_follows_the_fake(tmp_path):
    found, log = comparator(tmp_path, gain=30)
    assert found["preamp_gain"] == pytest.approx(30, rel=1e-3), log[-3000:]


def test_missing_preamp_node_gives_no_figures(tmp_path):
    found, log = comparator(tmp_path, FAKE.read_text().replace("pre_p_l", "pre_p"))
    assert found == {}
    assert "xwindow.pre_p_l" in log


def test_missing_comparator_gives_no_figures(tmp_path):
    found, _ = comparator(tmp_path, "* no comparator here\n")
    assert found == {}
