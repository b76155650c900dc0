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

# Listed misses (doc/misses.md), with the figures of stage 2 in its mirror
# form. At ff_85c VL stands at its floor and X rises with it, and at sf_85c
# the wells on PB draw a fifth of the net's conductance.
LISTED_MISSES = {
    ("plain", "rails"): "listed miss: VNR 0.0466 V at sf_85c and VL 0.0297 V at ff_85c, under 0.05 V",
    ("plain", "vl_spare"): "listed miss: VL 0.0297 V at ff_85c and 0.5282 V at ss_0c, outside 0.10 to 0.50 V",
    ("plain", "x_level"): "listed miss: X 21.3 mV above 0.3 V at ff_85c, against 20 mV",
    ("plain", "rail_share"): "listed miss: VNR share 1.44 to 3.06 % at ss_85c, fs_0c and fs_85c, "
                             "VL share 1.38 to 2.92 % at ss_0c, ss_85c and fs_0c, nearly all junction current",
    ("plain", "well_share"): "listed miss: PB well share 20.23 % at sf_85c, over 10 %",
    ("tc", "rails"): "listed miss: VNR 0.0467 V at sf_85c and VL 0.0227 V at ff_85c, under 0.05 V",
    ("tc", "vl_spare"): "listed miss: VL 0.0227 V at ff_85c and 0.5268 V at ss_0c, outside 0.10 to 0.50 V",
    ("tc", "x_level"): "listed miss: X 31.9 mV above 0.3 V at ff_85c and 29.1 mV at fs_85c, against 20 mV",
    ("tc", "stage1_ratio"): "listed miss: stage 1 ratio 0.947 at ff_85c, over 0.9",
    ("tc", "rail_share"): "listed miss: VNR share 1.45 to 2.67 % at ss_85c, fs_0c and fs_85c, "
                          "VL share 1.34 to 2.81 % at ss_0c, ss_85c and fs_0c",
    ("tc", "well_share"): "listed miss: PB well share 20.23 % at sf_85c, over 10 %",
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
    return pytest.mark.xfail(reason=LISTED_MISSES[(kind, criterion)], strict=True)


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
    figures = {"vbn": 0.3, "vnr": 0.3, "vl": 0.3, "x_level": 0.3, "y2": 0.3,
               "stage1_ratio": 0.65, "stage2_ratio": 0.2}
    for rail in opcheck.RAILS:
        figures.update({f"{rail}_junction": 0.004, f"{rail}_npn": 0.0001, f"{rail}_share": 0.0041})
    wells = {"PB": 0.002, "VX": 0.0001, "VCMC": 0.0001, "Y2": 0.0001}
    return {corner: dict(figures, wells=dict(wells)) for corner in CORNERS}


# The remaining figures of a table row, from the tt_27c run
TABLE_FIGURES = {"cancel": 0.377, "i_m1": 2.85e-7, "iq": 6.84e-6, "i_core": 5.25e-6, "i_bias": 1.48e-6,
                 "i_ref": 1.1e-7, "r1": 1.88e6, "stage1_gneg": 4.27e-7, "stage1_gpos": 6.77e-7,
                 "g_y2": 4.45e-5, "mirror": 0.969, "y2_share": 0.00144, "stage2_gneg": 6.22e-8,
                 "stage2_gpos": 1.41e-6, "gm5": 5.93e-6, "c_vcmc": 3.01e-13, "f_vcmc": 3.14e6}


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


@pytest.mark.parametrize("value", [0.0999, 0.5001, math.nan])
def test_vl_without_its_spare_is_a_miss(value):
    found = opcheck.misses(with_figure("ff_85c", "vl", value), "vl_spare")
    assert len(found) == 1 and "VL" in found[0] and "ff_85c" in found[0]


@pytest.mark.parametrize("value", [0.1001, 0.4999])
def test_vl_with_its_spare_passes(value):
    assert opcheck.misses(with_figure("ff_85c", "vl", value), "vl_spare") == []


@pytest.mark.parametrize("low, high", [("ff_85c", "ss_0c"), ("ss_0c", "ff_85c")])
def test_both_vl_extremes_are_named(low, high):
    results = with_figure(low, "vl", 0.0999)
    results[high]["vl"] = 0.5001
    assert opcheck.misses(results, "vl_spare") == [f"VL 0.0999 V at {low}, outside 0.10 to 0.50 V",
                                                   f"VL 0.5001 V at {high}, outside 0.10 to 0.50 V"]


def test_vl_missing_from_a_corner_fails():
    results = passing()
    del results["tt_27c"]["vl"]
    with pytest.raises(KeyError):
        opcheck.misses(results, "vl_spare")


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


@pytest.mark.parametrize("value, count", [(0.5001, 1), (0.5, 0), (0.4999, 0), (math.nan, 1)])
def test_stage2_ratio_bound(value, count):
    assert len(opcheck.misses(with_figure("sf_85c", "stage2_ratio", value), "stage2_ratio")) == count


@pytest.mark.parametrize("rail", opcheck.RAILS)
@pytest.mark.parametrize("value, count", [(0.0101, 1), (0.01, 0), (math.nan, 1)])
def test_rail_share_bound(rail, value, count):
    found = opcheck.misses(with_figure("fs_85c", f"{rail}_share", value), "rail_share")
    assert len(found) == count
    assert all(rail.upper() in line for line in found)


@pytest.mark.parametrize("net", ["PB", "VX", "Y2"])
@pytest.mark.parametrize("value, count", [(0.1001, 1), (0.1, 0), (0.0999, 0), (math.nan, 1)])
def test_well_share_bound(net, value, count):
    results = passing()
    results["sf_85c"]["wells"][net] = value
    found = opcheck.misses(results, "well_share")
    assert len(found) == count
    assert all(line.startswith(f"{net} well share") and "sf_85c" in line for line in found)


def test_a_corner_without_well_nets_fails():
    results = passing()
    results["tt_85c"]["wells"] = {}
    with pytest.raises(opcheck.CheckError, match="no well nets at tt_85c"):
        opcheck.misses(results, "well_share")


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


@pytest.mark.parametrize("first, second", [("sf_85c", "ss_85c"), ("ss_85c", "sf_85c")])
def test_the_corner_past_the_well_bound_is_named(first, second):
    results = passing()
    results[first]["wells"]["PB"] = 0.1001
    results[second]["wells"]["PB"] = 0.0999
    assert opcheck.misses(results, "well_share") == [f"PB well share 10.01 % at {first}, over 10 %"]


@pytest.mark.parametrize("first, second", [("PB", "Y2"), ("Y2", "PB")])
def test_worst_well_is_named(first, second):
    figures = passing()["tt_27c"]
    figures["wells"][first] = 0.05
    figures["wells"][second] = 0.04
    assert opcheck.worst_well(figures) == (first, 0.05)
    table = opcheck.table({"tt_27c": dict(figures, **TABLE_FIGURES)})
    rows = [line for line in table.splitlines() if line.startswith("| tt_27c |")]
    assert any(f"| {first} | 5.00 |" in row for row in rows)


def test_a_well_share_that_is_not_a_number_is_the_worst():
    figures = passing()["tt_27c"]
    figures["wells"]["VX"] = math.nan
    assert opcheck.worst_well(figures)[0] == "VX"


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
    assert "xdut.xcore.xm6_1" in paths["vl"] and "xdut.xbias.xmh6_1" in paths["vl"]
    assert not paths["vbn"] & paths["vnr"] and not paths["vnr"] & paths["vl"]


def test_stage1_devices_sit_on_x1(netlist):
    groups = opcheck.Design(netlist).groups
    stage1 = groups["stage1_pos"] + groups["stage1_neg"]
    assert {device["nets"]["d"] for device in stage1} == {"xdut.xcore.x1"}
    assert {device["nets"]["g"] for device in groups["stage1_neg"]} == {"xdut.xcore.x2"}


def test_stage2_devices_sit_on_out_and_y2(netlist):
    groups = opcheck.Design(netlist).groups
    placed = {"m9s": ("out", "xdut.xcore.x1", "xdut.vbni"),
              "m10s": ("xdut.xcore.y2", "xdut.xcore.x2", "xdut.vbni"),
              "m1s": ("out", "xdut.xcore.y2", "xdut.xcore.y2"),
              "m4s": ("xdut.xcore.y2", "xdut.xcore.y2", "xdut.xcore.y2"),
              "m11s": ("out", "xdut.xcore.x1", "xdut.xcore.y2"),
              "m12s": ("xdut.xcore.y2", "xdut.xcore.x2", "out")}
    for group, (drain, gate, bulk) in placed.items():
        nets = {(d["nets"]["d"], d["nets"]["g"], d["nets"]["b"]) for d in groups[group]}
        assert nets == {(drain, gate, bulk)}, group


def test_a_pair_on_the_wrong_net_fails(netlist):
    damaged = netlist.replace("XM11 X1 X2 X2 X1 VSS VNR ota_m11", "XM11 X2 X1 X2 X1 VSS VNR ota_m11")
    assert damaged != netlist
    with pytest.raises(opcheck.CheckError, match="M11"):
        opcheck.Design(damaged)


@pytest.mark.parametrize("line, damaged, message", [
    ("XM9S OUT Y2 X1 X2 VSS VBN ota_m9s", "XM9S Y2 OUT X1 X2 VSS VBN ota_m9s", "M9S"),
    ("XM1S OUT Y2 Y2 Y2 VDDA Y2 ota_m1s", "XM1S OUT Y2 Y2 Y2 VDDA VDDA ota_m1s", "M1S"),
    ("XM1S OUT Y2 Y2 Y2 VDDA Y2 ota_m1s", "XM1S Y2 OUT Y2 Y2 VDDA Y2 ota_m1s", "M1S"),
    ("XM1S OUT Y2 Y2 Y2 VDDA Y2 ota_m1s", "", "no fingers A under xdut.xcore.xm1s"),
    ("XM9S OUT Y2 X1 X2 VSS VBN ota_m9s", "", "no fingers A under xdut.xcore.xm9s"),
])
def test_a_stage2_instance_off_its_nets_fails(netlist, line, damaged, message):
    assert line in netlist
    with pytest.raises(opcheck.CheckError, match=message):
        opcheck.Design(netlist.replace(line, damaged))


@pytest.mark.parametrize("rows", ["XM11S", "XM12S"])
def test_missing_stage2_rows_fail(netlist, rows):
    damaged = "\n".join(line for line in netlist.splitlines() if not line.startswith(f"{rows}_"))
    assert damaged != netlist
    with pytest.raises(opcheck.CheckError, match=f"no rows xdut.xcore.{rows.lower()}_N"):
        opcheck.Design(damaged)


@pytest.mark.parametrize("rows", ["XM11S", "XM12S"])
def test_stage2_rows_on_the_wrong_bulk_fail(netlist, rows):
    lines = netlist.splitlines()
    damaged = "\n".join(line.replace(" VSS Y2 ", " VSS VSS ").replace(" VSS OUT ", " VSS VSS ")
                         if line.startswith(f"{rows}_") else line for line in lines)
    assert damaged != netlist
    with pytest.raises(opcheck.CheckError, match=rows[1:]):
        opcheck.Design(damaged)


def test_well_nets_are_read_from_the_netlist(netlist):
    wells = opcheck.Design(netlist).wells
    assert {well["label"] for well in wells.values()} == {"PB", "VXR", "VCR", "VCMC", "VX", "Y2"}
    bulk = {well["label"]: {d["path"] for d in well["bulk"]} for well in wells.values()}
    assert {"xdut.xcore.xm1s.xa1", "xdut.xcore.xm1s.xb1", "xdut.xcore.xm1s.xd1",
            "xdut.xcore.xm11s_1"} <= bulk["Y2"]
    assert {"xdut.xbias.xmpb_1", "xdut.xbias.xmq9_1", "xdut.xcore.xms_1"} <= bulk["PB"]
    assert "xdut.xcore.xm1.xd2" in bulk["VX"] and "xdut.xcore.xm2.xa1" in bulk["VCMC"]


def test_a_new_well_net_is_found(netlist):
    added = netlist.replace(".ends ota_bias",
                            "XMT_1 VCMF VCMF VDDA VCMF sky130_fd_pr__pfet_01v8_lvt W=1 L=1\n.ends ota_bias")
    wells = opcheck.Design(added).wells
    assert wells["xdut.xbias.vcmf"]["label"] == "VCMF"
    assert [d["path"] for d in wells["xdut.xbias.vcmf"]["bulk"]] == ["xdut.xbias.xmt_1"]


def test_a_core_net_without_its_well_fails(netlist):
    damaged = netlist.replace("XM1 X1 X2 VX VX VDDA VX ota_m1", "XM1 X1 X2 VX VX VDDA VDDA ota_m1")
    assert damaged != netlist
    with pytest.raises(opcheck.CheckError, match="no PMOS with its gate and bulk on xdut.xcore.vx"):
        opcheck.Design(damaged)


def test_strings_on_the_well_nets(netlist):
    design = opcheck.Design(netlist)
    ends = {well["label"]: sorted(design.chains[name]["far"] for name in well["chains"])
            for well in design.wells.values()}
    assert ends == {"PB": [], "VXR": ["xdut.xbias.xr"], "VCR": [], "VCMC": [],
                    "VX": ["xdut.xcore.x1", "xdut.xcore.x2"], "Y2": []}
    assert all(len(design.chains[name]["strips"]) == 2 for well in design.wells.values()
               for name in well["chains"])


def test_a_netlist_without_the_core_fails(netlist):
    damaged = netlist.replace(".subckt ota_core", ".subckt ota_kern")
    damaged = damaged.replace(".ends ota_core", ".ends ota_kern")
    with pytest.raises(opcheck.CheckError, match="ota_core"):
        opcheck.Design(damaged)


# ----------------------------------------------------------------------------
# Figures from the probes
# ----------------------------------------------------------------------------

PROBE_VALUES = {"gm": 4e-6, "gmbs": 1.4e-6, "gds": 1e-7, "gbs": 3e-10, "gbd": 1e-12, "id": 1e-7,
                "ibs": 1e-12, "ibd": 1e-12}


def raw_of(design):
    """Raw values of one run: each probe by its figure, every string
    at 1 MOhm with 10 nA through it, X1, X2 and XR 10 mV above VX and VXR."""
    raw = {name: 1e-15 for name in design.expected()}
    raw.update({name: PROBE_VALUES.get(figure, 1e-15) for (_, figure), name in design.probes.items()})
    raw.update({name: 0.3 for name in opcheck.PORT_FIGURES if name.startswith("v_")})
    raw.update({f"i_{name}": 1e-8 for name in design.chains})
    raw.update({name: 0.29 if net.endswith(("vx", "vxr")) else 0.3 for net, name in design.voltages.items()})
    return raw


@pytest.fixture(scope="module")
def design(netlist):
    return opcheck.Design(netlist)


def test_strings_read_one_megaohm(design):
    figures = opcheck.figures_of(design, raw_of(design))
    assert figures["r1"] == pytest.approx(1e6)


def test_stage2_ratio_from_the_probes(design):
    figures = opcheck.figures_of(design, raw_of(design))
    count = {group: len(design.groups[group]) for group in ("m9s", "m10s", "m1s", "m4s", "m11s", "m12s")}
    gm, gmbs, gds = PROBE_VALUES["gm"], PROBE_VALUES["gmbs"], PROBE_VALUES["gds"]
    g_y2 = count["m4s"] * (gm + gmbs + gds) + (count["m10s"] + count["m12s"]) * gds
    mirror = count["m1s"] * (gm + gmbs) / g_y2
    negative = count["m12s"] * gmbs * mirror + count["m11s"] * gmbs * count["m12s"] * gmbs / g_y2
    positive = (count["m9s"] + count["m1s"] + count["m11s"]) * gds
    assert figures["g_y2"] == pytest.approx(g_y2)
    assert figures["mirror"] == pytest.approx(mirror)
    assert figures["stage2_ratio"] == pytest.approx(negative / positive)


def test_well_shares_from_the_probes(design):
    figures = opcheck.figures_of(design, raw_of(design))
    gm, gmbs, gds = PROBE_VALUES["gm"], PROBE_VALUES["gmbs"], PROBE_VALUES["gds"]
    gbs, gbd = PROBE_VALUES["gbs"], PROBE_VALUES["gbd"]
    # VX: M1's ten wells, two rows of M6, four of MS, the pull-down and R1's two strings
    assert figures["wells"]["VX"] == pytest.approx(10 * (gbs + gbd) / (7 * gds + 2 / 1e6))
    # Y2: the drains on Y2 take no gbd, and M4S is a diode with its bulk on Y2
    n1, n4, n11 = (len(design.groups[group]) for group in ("m1s", "m4s", "m11s"))
    junction = (n1 + 2 + n11) * (gbs + gbd) + n4 * gbs
    load = n4 * (gm + gds + gmbs) + (len(design.groups["m10s"]) + len(design.groups["m12s"]) + 1) * gds
    assert figures["wells"]["Y2"] == pytest.approx(junction / load)


@pytest.mark.parametrize("terminals, parts", [
    ({"d": "n", "g": "a", "s": "v", "b": "v"}, ("gds",)),
    ({"d": "n", "g": "n", "s": "v", "b": "n"}, ("gm", "gds", "gmbs")),
    ({"d": "n", "g": "n", "s": "v", "b": "v"}, ("gm", "gds")),
    ({"d": "a", "g": "a", "s": "n", "b": "v"}, ("gm", "gds", "gmbs")),
    ({"d": "a", "g": "n", "s": "v", "b": "n"}, ()),
    ({"d": "n", "g": "v", "s": "n", "b": "a"}, ()),
])
def test_conductance_of_a_fet_at_a_net(terminals, parts):
    values = {"gm": 4e-6, "gds": 1e-7, "gmbs": 1.4e-6}
    conductance = opcheck.node_conductance({"nets": terminals}, "n", values.get)
    assert conductance == pytest.approx(sum(values[part] for part in parts), abs=1e-20)


@pytest.mark.parametrize("terminals, expected", [
    ({"d": "a", "g": "n", "s": "v", "b": "n"}, 3e-10 + 1e-12),
    ({"d": "n", "g": "n", "s": "v", "b": "n"}, 3e-10),
    ({"d": "n", "g": "v", "s": "n", "b": "n"}, 0),
])
def test_junctions_off_the_net(terminals, expected):
    values = {"gbs": 3e-10, "gbd": 1e-12}
    assert opcheck.junction_conductance({"nets": terminals}, "n", values.get) == pytest.approx(expected)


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


@pytest.mark.parametrize("chain, message", [
    ("r1", "through R1"), ("s0", "through the string from xdut.xbias.vxr")])
def test_too_little_current_through_a_string_fails(design, chain, message):
    raw = raw_of(design)
    raw[f"i_{chain}"] = 50e-12
    with pytest.raises(opcheck.CheckError, match=message):
        opcheck.figures_of(design, raw)


def test_a_string_read_backwards_fails(design):
    raw = raw_of(design)
    raw["i_s0"] = -1e-8
    with pytest.raises(opcheck.CheckError, match="xdut.xbias.vxr to xdut.xbias.xr reads"):
        opcheck.figures_of(design, raw)


# ----------------------------------------------------------------------------
# Output of a whole run
# ----------------------------------------------------------------------------

def run_output(raw):
    return "".join(f"{name} = {value:.10e}\n" for name, value in raw.items())


def test_the_output_of_a_whole_run_is_read(design):
    raw = raw_of(design)
    assert opcheck.parse(run_output(raw), design.expected(), "tt_27c") == pytest.approx(raw)


@pytest.mark.parametrize("group, figure", [("m12s", "gmbs"), ("m4s", "gm"), ("m9s", "gds")])
def test_a_missing_stage2_probe_fails(design, group, figure):
    raw = raw_of(design)
    del raw[design.probes[(design.groups[group][0]["path"], figure)]]
    with pytest.raises(opcheck.CheckError, match=f"{figure} of {design.groups[group][0]['path']} missing"):
        opcheck.parse(run_output(raw), design.expected(), "tt_27c")


@pytest.mark.parametrize("figure", ["gbs", "gbd"])
def test_a_missing_junction_probe_fails(design, figure):
    device = design.wells["xdut.pb"]["bulk"][0]
    raw = raw_of(design)
    del raw[design.probes[(device["path"], figure)]]
    with pytest.raises(opcheck.CheckError, match=f"{figure} of {device['path']} missing"):
        opcheck.parse(run_output(raw), design.expected(), "tt_27c")


@pytest.mark.parametrize("name", ["i_s0", "n0"])
def test_a_missing_string_reading_fails(design, name):
    raw = raw_of(design)
    del raw[name]
    with pytest.raises(opcheck.CheckError, match="missing from the run"):
        opcheck.parse(run_output(raw), design.expected(), "tt_27c")


def test_a_garbled_junction_probe_fails(design):
    device = design.wells["xdut.xcore.y2"]["bulk"][0]
    name = design.probes[(device["path"], "gbs")]
    text = run_output(raw_of(design))
    garbled = text.replace(f"{name} = 3.0000000000e-10", f"{name} = 3.0e-1O")
    assert garbled != text
    with pytest.raises(opcheck.CheckError, match="garbled line"):
        opcheck.parse(garbled, design.expected(), "tt_27c")


@pytest.mark.parametrize("group, figure", [("m12s", "gmbs"), ("m1s", "gm")])
def test_a_garbled_stage2_probe_fails(design, group, figure):
    name = design.probes[(design.groups[group][0]["path"], figure)]
    text = run_output(raw_of(design))
    garbled = text.replace(f"{name} = {PROBE_VALUES[figure]:.10e}", f"{name} = 1.4.0e-06")
    assert garbled != text
    with pytest.raises(opcheck.CheckError, match="garbled line"):
        opcheck.parse(garbled, design.expected(), "tt_27c")
