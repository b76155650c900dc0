# ----------------------------------------------------------------------------
# test_opcheck.py   operating-point check of the OTA at eleven corners
# ----------------------------------------------------------------------------

import importlib.util
import math

import pytest

from conftest import ROOT

# Loaded under its own name, because the bias range study's run.py is
# imported as "run" by another test
_spec = importlib.util.spec_from_file_location("opcheck", ROOT / "benches/opcheck/opcheck.py")
opcheck = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(opcheck)

CORNERS = list(opcheck.CORNERS)
KINDS = ("plain", "tc")

# Listed misses (doc/misses.md), with the figures of the design of step 6's
# first half after the VNR replica was mended. At ff_85c and fs_85c VL stands
# at its floor, X rises and M11 with it.
LISTED_MISSES = {
    ("plain", "rails"): "listed miss: VNR 0.043 V at sf_85c and VL 0.028 V at ff_85c, under 0.05 V",
    ("plain", "x_level"): "listed miss: X 23.3 mV above 0.3 V at ff_85c, where VL stands at its floor",
    ("plain", "stage1_ratio"): "listed miss: stage 1 ratio 0.934 at ff_85c and 0.906 at fs_85c, over 0.9; "
                               "0.53 to 0.64 at the other corners",
    ("plain", "rail_share"): "listed miss: VNR share 1.30 to 2.84 % at ss_85c, fs_0c and fs_85c, "
                             "VL share 1.24 to 2.61 % at ss_0c, ss_85c and fs_0c, nearly all junction current",
    ("tc", "rails"): "listed miss: VNR 0.043 V at sf_85c, VL 0.022 V at ff_85c and 0.032 V at fs_85c",
    ("tc", "x_level"): "listed miss: X 33.7 mV above 0.3 V at ff_85c and 31.5 mV at fs_85c",
    ("tc", "stage1_ratio"): "listed miss: stage 1 ratio 1.009 at ff_85c and 1.050 at fs_85c, latched",
    ("tc", "rail_share"): "listed miss: VNR share 1.30 to 2.47 % at ss_85c, fs_0c and fs_85c, "
                          "VL share 1.19 to 2.53 % at ss_0c, ss_85c and fs_0c",
}


# ----------------------------------------------------------------------------
# The design at every corner
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def runs(pdk_root, built, tmp_path_factory):
    """Each netlist kind run once at every corner, two ngspice at once. A
    run that failed is kept as its error, so every case of that kind fails
    without running it again."""
    done = {}

    def run(kind):
        if kind not in done:
            try:
                done[kind] = opcheck.run_all(tmp_path_factory.mktemp(kind), pdk_root, kind, jobs=2)
            except opcheck.CheckError as error:
                done[kind] = error
        if isinstance(done[kind], Exception):
            raise done[kind]
        return done[kind]

    return run


@pytest.mark.parametrize("kind", KINDS)
def test_table(runs, kind):
    results = runs(kind)
    assert list(results) == CORNERS
    print()
    print(opcheck.report(kind, results, opcheck.judge(results)))


def listed(kind, criterion):
    if (kind, criterion) not in LISTED_MISSES:
        return ()
    return pytest.mark.xfail(reason=LISTED_MISSES[(kind, criterion)], strict=False)


@pytest.mark.parametrize("kind, criterion", [
    pytest.param(kind, criterion, marks=listed(kind, criterion))
    for kind in KINDS for criterion in opcheck.CRITERIA])
def test_criterion(runs, kind, criterion):
    found = opcheck.misses(runs(kind), criterion)
    assert not found, "; ".join(found)


# ----------------------------------------------------------------------------
# Bounds
# ----------------------------------------------------------------------------

def passing():
    """Figures that meet every bound at every corner."""
    figures = {"vbn": 0.3, "vnr": 0.3, "vl": 0.3, "x_level": 0.3, "y_level": 0.29,
               "stage1_ratio": 0.65, "stage2_ratio": 0.2}
    for rail in opcheck.RAILS:
        figures.update({f"{rail}_junction": 0.004, f"{rail}_npn": 0.0001, f"{rail}_share": 0.0041})
    return {corner: dict(figures) for corner in CORNERS}


def with_figure(corner, name, value):
    results = passing()
    results[corner][name] = value
    return results


def test_passing_figures_have_no_miss():
    assert opcheck.judge(passing()) == {criterion: [] for criterion in opcheck.CRITERIA}


@pytest.mark.parametrize("rail", opcheck.RAILS)
@pytest.mark.parametrize("value", [0.0499, 0.5501, math.nan])
def test_rail_just_outside_is_a_miss(rail, value):
    found = opcheck.misses(with_figure("sf_85c", rail, value), "rails")
    assert len(found) == 1 and rail.upper() in found[0] and "sf_85c" in found[0]


@pytest.mark.parametrize("rail", opcheck.RAILS)
@pytest.mark.parametrize("value", [0.05, 0.55])
def test_rail_at_its_bound_passes(rail, value):
    assert opcheck.misses(with_figure("sf_85c", rail, value), "rails") == []


@pytest.mark.parametrize("value", [0.3201, 0.2799, math.nan])
def test_x_level_just_outside_is_a_miss(value):
    found = opcheck.misses(with_figure("fs_85c", "x_level", value), "x_level")
    assert len(found) == 1 and "fs_85c" in found[0]


@pytest.mark.parametrize("value", [0.3199, 0.2801])
def test_x_level_just_inside_passes(value):
    assert opcheck.misses(with_figure("fs_85c", "x_level", value), "x_level") == []


@pytest.mark.parametrize("value, count", [(0.9001, 1), (0.9, 0), (math.nan, 1)])
def test_stage1_ratio_bound(value, count):
    assert len(opcheck.misses(with_figure("ff_0c", "stage1_ratio", value), "stage1_ratio")) == count


@pytest.mark.parametrize("value, count", [(0.5001, 1), (0.5, 0), (math.nan, 1)])
def test_stage2_ratio_bound(value, count):
    assert len(opcheck.misses(with_figure("sf_85c", "stage2_ratio", value), "stage2_ratio")) == count


@pytest.mark.parametrize("rail", opcheck.RAILS)
@pytest.mark.parametrize("value, count", [(0.0101, 1), (0.01, 0), (math.nan, 1)])
def test_rail_share_bound(rail, value, count):
    found = opcheck.misses(with_figure("fs_85c", f"{rail}_share", value), "rail_share")
    assert len(found) == count
    assert all(rail.upper() in line for line in found)


def test_unknown_criterion_fails():
    with pytest.raises(opcheck.CheckError):
        opcheck.misses(passing(), "gain")


def test_a_missing_corner_fails():
    results = passing()
    del results["ss_0c"]
    with pytest.raises(opcheck.CheckError, match="ss_0c"):
        opcheck.judge(results)


# ----------------------------------------------------------------------------
# Worst corners
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second", [("ss_0c", "ff_85c"), ("ff_85c", "ss_0c")])
def test_extremes_follow_the_values(first, second):
    values = {corner: 0.3 for corner in CORNERS}
    values[first] = 0.45
    values[second] = 0.1
    assert opcheck.extreme(values) == (first, 0.45)
    assert opcheck.extreme(values, largest=False) == (second, 0.1)


@pytest.mark.parametrize("first, second", [("sf_85c", "fs_0c"), ("fs_0c", "sf_85c")])
def test_strongest_stage2_corner_is_named(first, second):
    results = with_figure(first, "stage2_ratio", 0.51)
    results[second]["stage2_ratio"] = 0.49
    found = opcheck.misses(results, "stage2_ratio")
    assert len(found) == 1 and f"0.510 at its strongest corner {first}" in found[0]


@pytest.mark.parametrize("low, high", [("sf_85c", "fs_0c"), ("fs_0c", "sf_85c")])
def test_both_rail_extremes_are_named(low, high):
    results = with_figure(low, "vnr", 0.0499)
    results[high]["vnr"] = 0.5501
    found = opcheck.misses(results, "rails")
    assert found == [f"VNR 0.0499 V at {low}, outside 0.05 to 0.55 V",
                     f"VNR 0.5501 V at {high}, outside 0.05 to 0.55 V"]


def test_a_value_that_is_not_a_number_is_the_extreme():
    values = {corner: 0.3 for corner in CORNERS}
    values["tt_0c"] = math.nan
    assert opcheck.extreme(values)[0] == "tt_0c"
    assert opcheck.extreme(values, largest=False)[0] == "tt_0c"


# ----------------------------------------------------------------------------
# Output of a run
# ----------------------------------------------------------------------------

EXPECTED = {"i_vdd": "i_vdd", "v_vbn": "v_vbn", "p0": "gm of xdut.xcore.xm11.xa1"}
OUTPUT = """No. of Data Rows : 1
i_vdd = 8.2089846469e-06
v_vbn = 3.4182362871e-01
p0 = 2.6238640225e-07
Note: Simulation executed from .control section
"""


def test_output_is_read():
    assert opcheck.parse(OUTPUT, EXPECTED, "tt_27c") == {"i_vdd": 8.2089846469e-06, "v_vbn": 0.34182362871,
                                                         "p0": 2.6238640225e-07}


@pytest.mark.parametrize("change, message", [
    (("p0 = 2.6238640225e-07\n", ""), "gm of xdut.xcore.xm11.xa1 missing"),
    (("v_vbn = 3.4182362871e-01\n", ""), "v_vbn missing"),
    (("p0 = 2.6238640225e-07", "p0 = 2.62386.40225e-07"), "garbled line"),
    (("p0 = 2.6238640225e-07", "p0 = nan"), "garbled line"),
    (("p0 = 2.6238640225e-07", "p0 = 2.6238640225e-07 A"), "garbled line"),
    (("p0 = 2.6238640225e-07", "p0 = 2.6238640225e-07\np0 = 2.6e-07"), "printed twice"),
])
def test_damaged_output_fails(change, message):
    text = OUTPUT.replace(*change)
    assert text != OUTPUT
    with pytest.raises(opcheck.CheckError, match=message):
        opcheck.parse(text, EXPECTED, "tt_27c")


# Lines of ngspice-45: the fall-back to a transient run after the DC
# operating point failed, and a probe of a device that is not there
FAILED_OP = """Warning: singular matrix:  check node a
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully
"""
NO_DEVICE = "Error: no such device or model name m.xdut.xcore.xm11.xa3.msky130_fd_pr__nfet_01v8_lvt\n"


@pytest.mark.parametrize("log", [FAILED_OP, NO_DEVICE])
def test_a_failed_run_fails(log):
    with pytest.raises(opcheck.CheckError, match="ngspice reported"):
        opcheck.parse(log + OUTPUT, EXPECTED, "tt_27c")


def test_a_converged_run_with_gmin_stepping_is_read():
    log = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    assert opcheck.parse(log + OUTPUT, EXPECTED, "tt_27c")["p0"] == 2.6238640225e-07


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def test_a_missing_netlist_fails(tmp_path):
    for kind in KINDS:
        with pytest.raises(opcheck.CheckError, match="no netlist"):
            opcheck.netlist_of(kind, opcheck.CORNERS["tt_27c"], tmp_path)


def test_a_temperature_without_tc_netlist_fails(tmp_path):
    corner = dict(opcheck.CORNERS["tt_27c"], temp=50)
    with pytest.raises(opcheck.CheckError, match="no tc netlist at 50 C"):
        opcheck.netlist_of("tc", corner, tmp_path)


@pytest.fixture(scope="module")
def netlist(built):
    return (built / "spice/ota.spice").read_text()


def test_rails_are_read_from_the_netlist(netlist):
    groups = opcheck.Design(netlist).groups
    paths = {rail: {device["path"] for device in groups[rail]} for rail in opcheck.RAILS}
    assert "xdut.xcore.xm11.xa1" in paths["vnr"] and "xdut.xbias.xmr11_1" in paths["vnr"]
    assert "xdut.xcore.xm9s.xd2" in paths["vbn"] and "xdut.xbias.xme_1" in paths["vbn"]
    assert "xdut.xcore.xm6s_1" in paths["vl"] and "xdut.xbias.xmh6_1" in paths["vl"]
    assert not paths["vbn"] & paths["vnr"] and not paths["vnr"] & paths["vl"]


def test_stage1_devices_sit_on_x1(netlist):
    groups = opcheck.Design(netlist).groups
    stage1 = groups["stage1_pos"] + groups["stage1_neg"]
    assert {device["nets"]["d"] for device in stage1} == {"xdut.xcore.x1"}
    assert {device["nets"]["g"] for device in groups["stage1_neg"]} == {"xdut.xcore.x2"}


def test_a_pair_on_the_wrong_net_fails(netlist):
    damaged = netlist.replace("XM11 X1 X2 X2 X1 VSS VNR ota_m11", "XM11 X2 X1 X2 X1 VSS VNR ota_m11")
    assert damaged != netlist
    with pytest.raises(opcheck.CheckError, match="M11"):
        opcheck.Design(damaged)


def test_a_netlist_without_the_core_fails(netlist):
    damaged = netlist.replace(".subckt ota_core", ".subckt ota_kern")
    damaged = damaged.replace(".ends ota_core", ".ends ota_kern")
    with pytest.raises(opcheck.CheckError, match="ota_core"):
        opcheck.Design(damaged)


def test_too_little_current_through_r1_fails(netlist):
    design = opcheck.Design(netlist)
    raw = {name: 1e-7 for name in design.expected()}
    raw.update({"v_x1": 0.3, "v_vx": 0.3, "i_r1": 50e-12})
    with pytest.raises(opcheck.CheckError, match="through R1"):
        opcheck.figures_of(design, raw)


def test_capacitance_at_a_diode_node():
    # M5 of one finger: drain, gate and bulk on the node, source held
    matrix = {"cgg": 1.86176e-13, "cgs": -1.44931e-13, "cgd": -7.70495e-16, "cgb": -4.04748e-14,
              "cbg": -5.1998e-14, "cbd": -5.78017e-16, "cbs": -3.17178e-14, "cbb": 8.42938e-14,
              "cdg": -5.41654e-14, "cdd": 1.0486e-15, "cds": 7.08446e-14, "cdb": -1.77278e-14,
              "csg": -8.00126e-14, "csd": 2.99915e-16, "css": 1.05804e-13, "csb": -2.60912e-14,
              "cgso": 2.6e-15, "cgdo": 2.5e-15, "cgbo": 1e-20, "capbd": 3.6e-15, "capbs": 6.9e-15}
    device = {"nets": {"d": "n", "g": "n", "s": "vdda", "b": "n"}}
    capacitance = opcheck.node_capacitance(device, "n", matrix.get)
    assert capacitance == pytest.approx(matrix["css"] + matrix["cgso"] + matrix["capbs"], rel=1e-4)
