# ----------------------------------------------------------------------------
# test_cmrr_hand.py   CMRR of one draw against gm over delta-gm
# ----------------------------------------------------------------------------

import math
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import cmrr_hand  # noqa: E402

SCRIPT = ROOT / "benches/cmrr_hand.py"

# The candidates are the sign-off's mismatch samples 1 to 3 at tt_27c, fixed
# before any run. The draw whose pair has the largest delta-gm over gm is
# compared, because gm over delta-gm assumes that the pair's own mismatch
# sets the common-mode gain, and that draw is where the assumption is
# strongest. None of the three is sample 10, whose stage 1 is latched.
SEEDS = (1, 2, 3)

# Listed miss (doc/misses.md), seed 1 at tt_27c with stage 2 in the mirror form
CMRR_MISS = ("listed miss: seed 1 gives 42.70 dB from the bench against 27.80 dB from gm over delta-gm "
             "of M9 and M10 (-4.07 %), +14.90 dB; X, VX and VCMC follow the input common mode, so the "
             "other matched pairs of stage 1 convert it too (doc/ota.md, section 12)")


# ----------------------------------------------------------------------------
# Draws at tt_27c
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def draws(pdk_root, tmp_path_factory):
    folder = tmp_path_factory.mktemp("cmrr")
    return [cmrr_hand.check(folder / f"seed_{seed}", pdk_root, seed) for seed in SEEDS]


@pytest.fixture(scope="module")
def chosen(draws):
    return cmrr_hand.pick(draws)


def test_report(draws, chosen):
    print()
    for result in draws:
        print(cmrr_hand.report(result))
    print(f"compared: seed {chosen['seed']}")


@pytest.mark.xfail(reason=CMRR_MISS, strict=True, raises=AssertionError)
def test_cmrr_agrees_with_gm_over_delta_gm(chosen):
    assert chosen["within"], (f"seed {chosen['seed']}: {chosen['cmrr_db']:.2f} dB from the bench against "
                              f"{chosen['hand']['cmrr_db']:.2f} dB by hand")


def test_each_draw_has_mismatch(draws):
    for result in draws:
        assert abs(result["hand"]["delta_gm"]) / result["hand"]["gm"] > 1e-3


def test_pair_from_the_netlist():
    fingers = cmrr_hand.pair_fingers(cmrr_hand.NETLIST.read_text())
    assert [path for path, _ in fingers["m9"]] == ["xdut.xcore.xm9.xa1", "xdut.xcore.xm9.xa2"]
    assert [path for path, _ in fingers["m10"]] == ["xdut.xcore.xm9.xb1", "xdut.xcore.xm9.xb2"]


# ----------------------------------------------------------------------------
# Bound
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("step, within", [(3.01, False), (-3.01, False), (2.99, True), (-2.99, True)])
def test_bound(step, within):
    assert cmrr_hand.compare(40.0 + step, 40.0)[1] is within
    assert cmrr_hand.compare(40.0, 40.0 - step)[1] is within


@pytest.mark.parametrize("bench, hand", [(math.nan, 40.0), (40.0, math.nan),
                                         (math.inf, 40.0), (40.0, -math.inf)])
def test_missing_figure_fails_the_comparison(bench, hand):
    with pytest.raises(cmrr_hand.HandError):
        cmrr_hand.compare(bench, hand)


def draw(seed, gm, delta):
    return {"seed": seed, "hand": {"gm": gm, "delta_gm": delta}}


@pytest.mark.parametrize("order", [1, -1])
def test_pick_takes_the_largest_share(order):
    results = [draw(1, 10e-6, -0.10e-6), draw(2, 10e-6, 0.20e-6), draw(3, 5e-6, 0.09e-6)][::order]
    assert cmrr_hand.pick(results)["seed"] == 2


def test_pick_refuses_a_tie_and_no_draws():
    with pytest.raises(cmrr_hand.HandError):
        cmrr_hand.pick([draw(1, 10e-6, 0.1e-6), draw(2, 10e-6, -0.1e-6)])
    with pytest.raises(cmrr_hand.HandError):
        cmrr_hand.pick([])


def test_hand_figure():
    model = cmrr_hand.hand({"m9": 10.05e-6, "m10": 9.95e-6})
    assert model["cmrr_db"] == pytest.approx(40.0, abs=1e-9)


@pytest.mark.parametrize("gm", [{"m9": 10e-6, "m10": 10e-6}, {"m9": 0.0, "m10": 10e-6},
                                {"m9": 10e-6, "m10": math.nan}])
def test_hand_refuses_a_pair_without_mismatch_or_gm(gm):
    with pytest.raises(cmrr_hand.HandError):
        cmrr_hand.hand(gm)


# ----------------------------------------------------------------------------
# Reading a run
# ----------------------------------------------------------------------------

FINGERS = cmrr_hand.pair_fingers(cmrr_hand.NETLIST.read_text())
PRINTED = """cmrr_db = 4.276553e+01
psrr_db = 4.942766e+01
 Reference value :  0.00000e+00
gm xdut.xcore.xm9.xa1 = 5.16741E-06
gm xdut.xcore.xm9.xa2 = 4.96322E-06
gm xdut.xcore.xm9.xb1 = 5.21243E-06
gm xdut.xcore.xm9.xb2 = 5.09272E-06
"""


def test_printed_figures_are_read():
    figures = cmrr_hand.parse(PRINTED, FINGERS)
    assert figures["cmrr_db"] == 42.76553 and figures["psrr_db"] == 49.42766
    assert figures["gm"]["m9"] == pytest.approx(10.13063e-6)
    assert figures["gm"]["m10"] == pytest.approx(10.30515e-6)


@pytest.mark.parametrize("old, new", [
    ("cmrr_db = 4.276553e+01\n", ""),
    ("cmrr_db = 4.276553e+01\n", "cmrr_db = 4.276553e+01\ncmrr_db = 4.3e+01\n"),
    ("cmrr_db = 4.276553e+01", "cmrr_db = nan"),
    ("cmrr_db = 4.276553e+01", "cmrr_db = 4.27x553e+01"),
    ("psrr_db = 4.942766e+01\n", ""),
    ("gm xdut.xcore.xm9.xb2 = 5.09272E-06\n", ""),
    ("5.09272E-06", "5.0927ZE-06"),
    ("5.09272E-06", "nan"),
    ("5.09272E-06", "-5.09272E-06"),
    ("gm xdut.xcore.xm9.xb2 = 5.09272E-06\n", "gm xdut.xcore.xm9.xb2 = 5.09272E-06\n" * 2),
    ("gm xdut.xcore.xm9.xb2", "gm xdut.xcore.xm9.xd1"),
    ("cmrr_db = 4.276553e+01\n", "Error: no such vector gain_cm\n"),
    ("psrr_db = 4.942766e+01\n", "psrr_db = 4.942766e+01\nWarning: Transient op started\n"),
])
def test_missing_or_garbled_figure_fails(old, new):
    assert old in PRINTED
    with pytest.raises(cmrr_hand.HandError):
        cmrr_hand.parse(PRINTED.replace(old, new), FINGERS)


def test_netlist_without_the_pair_fails():
    text = cmrr_hand.NETLIST.read_text()
    stripped = "\n".join(line for line in text.splitlines() if not line.startswith("XM9 "))
    with pytest.raises(cmrr_hand.HandError):
        cmrr_hand.pair_fingers(stripped)


def test_command_fails_without_a_netlist(tmp_path):
    run = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path), "--seed", "1",
                          "--netlist", str(tmp_path / "none.spice")],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 1 and "none.spice" in run.stderr
