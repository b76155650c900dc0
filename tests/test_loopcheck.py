# ----------------------------------------------------------------------------
# test_loopcheck.py   Tian probe against Middlebrook injection
# ----------------------------------------------------------------------------

import importlib.util
import math

import pytest

from conftest import ROOT

_spec = importlib.util.spec_from_file_location("loopcheck", ROOT / "benches/loopcheck/loopcheck.py")
loopcheck = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(loopcheck)

AGREED = {"gain_db": 60.0, "ugf_mhz": 0.5, "pm_deg": 41.0}


# ----------------------------------------------------------------------------
# The two methods at tt_27c
# ----------------------------------------------------------------------------

def test_methods_agree_at_tt_27c(pdk_root, built, tmp_path):
    tian = loopcheck.run(tmp_path, pdk_root, "tian")
    middlebrook = loopcheck.run(tmp_path, pdk_root, "middlebrook")
    print()
    print(loopcheck.report(tian, middlebrook))
    assert loopcheck.misses(tian, middlebrook) == []


# ----------------------------------------------------------------------------
# Bounds
# ----------------------------------------------------------------------------

def test_equal_figures_agree():
    assert loopcheck.misses(AGREED, dict(AGREED)) == []


@pytest.mark.parametrize("name, step", [("gain_db", 0.49), ("ugf_mhz", 0.0145), ("pm_deg", 1.99)])
@pytest.mark.parametrize("sign", [1, -1])
def test_inside_each_bound_agrees(name, step, sign):
    tian = dict(AGREED, **{name: AGREED[name] + sign * step})
    assert loopcheck.misses(tian, AGREED) == []
    assert loopcheck.misses(AGREED, tian) == []


@pytest.mark.parametrize("name, step", [("gain_db", 0.501), ("ugf_mhz", 0.01501), ("pm_deg", 2.001)])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("order", ["tian_off", "middlebrook_off"])
def test_just_past_each_bound_is_a_miss(name, step, sign, order):
    moved = dict(AGREED, **{name: AGREED[name] + sign * step})
    pair = (moved, dict(AGREED)) if order == "tian_off" else (dict(AGREED), moved)
    found = loopcheck.misses(*pair)
    assert len(found) == 1 and found[0].startswith(name)


@pytest.mark.parametrize("name", loopcheck.FIGURES)
@pytest.mark.parametrize("side", ["tian", "middlebrook"])
@pytest.mark.parametrize("value", [None, math.nan, math.inf])
def test_missing_figure_is_a_miss(name, side, value):
    broken = dict(AGREED)
    if value is None:
        del broken[name]
    else:
        broken[name] = value
    pair = (broken, dict(AGREED)) if side == "tian" else (dict(AGREED), broken)
    found = loopcheck.misses(*pair)
    assert len(found) == 1 and found[0].startswith(name)


# ----------------------------------------------------------------------------
# Reading a run
# ----------------------------------------------------------------------------

PRINTED = "gain_db = 6.003201e+01\nugf_mhz             =  4.887436e-01\npm_deg              =  4.126456e+01\n"


def test_printed_figures_are_read():
    assert loopcheck.parse(PRINTED, "run") == {"gain_db": 60.03201, "ugf_mhz": 0.4887436, "pm_deg": 41.26456}


def test_failed_measures_at_the_range_ends_are_ignored():
    text = PRINTED + " meas ac ugf_mhz_cm200 find t_mhz when t_db=0 fall=1 failed!\n"
    assert loopcheck.parse(text, "run")["ugf_mhz"] == 0.4887436


@pytest.mark.parametrize("text", [
    PRINTED.replace("ugf_mhz ", "ugf_mhz_cm400 "),
    PRINTED.replace("4.126456e+01", "n/a"),
    PRINTED + "pm_deg = 4.0e+01\n",
    PRINTED + "Warning: Transient op started\n",
    PRINTED + "doAnalyses: TRAN:  Timestep too small\n",
    "",
])
def test_garbled_or_missing_run_fails(text):
    with pytest.raises(loopcheck.CheckError):
        loopcheck.parse(text, "run")


def test_missing_netlist_fails(tmp_path, pdk_root):
    with pytest.raises(loopcheck.CheckError):
        loopcheck.run(tmp_path, pdk_root, "tian", netlist=tmp_path / "ota.spice")
