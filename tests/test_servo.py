# ----------------------------------------------------------------------------
# test_servo.py   servo loops of the bias cell
# ----------------------------------------------------------------------------

import importlib.util
import math

import numpy as np
import pytest

from conftest import ROOT

_spec = importlib.util.spec_from_file_location("servo", ROOT / "benches/servo/servo.py")
servo = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(servo)

LOOPS = [loop for loop, _, _ in servo.BREAKS]
CORNERS = list(servo.CORNERS)
FREQUENCY = servo.FREQUENCY

# Listed misses (doc/misses.md). A rail at its floor leaves its servo with
# less than unity gain, in both load cases.
LISTED_MISSES = {
    ("vnr", "sf_85c"): "listed miss: VNR at its floor (0.047 V) at sf_85c, loop gain -4.45 dB at 1 Hz",
    ("vl", "ff_85c"): "listed miss: VL at its floor (0.030 V) at ff_85c, loop gain -4.86 dB at 1 Hz "
                      "(design review R39)",
    ("vl", "fs_85c"): "listed miss: VL at its floor (0.066 V) at fs_85c, loop gain -2.44 dB at 1 Hz "
                      "(design review R39)",
}


# ----------------------------------------------------------------------------
# The three loops at every corner
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def runs(pdk_root, built, tmp_path_factory):
    """Figures, errors and run time of every corner, two ngspice at once."""
    return servo.run_all(tmp_path_factory.mktemp("servo"), pdk_root, CORNERS, jobs=2)


def entry(runs, corner, loop, load):
    results, errors, _ = runs
    if corner in errors:
        raise servo.CheckError(errors[corner])
    return results[corner][(loop, load)]


def test_table(runs):
    results, errors, seconds = runs
    print()
    print(servo.table(results))
    print("run time: " + ", ".join(f"{corner} {seconds[corner]:.1f} s" for corner in CORNERS))
    print(servo.verdict(results, errors))
    assert not errors, "; ".join(errors.values())
    assert list(results) == CORNERS
    assert all(set(figures) == {(loop, load) for loop in LOOPS for load in servo.LOADS}
               for figures in results.values())


# A run that fails raises CheckError, which is not an expected failure.
def listed(loop, corner):
    if (loop, corner) not in LISTED_MISSES:
        return ()
    return pytest.mark.xfail(reason=LISTED_MISSES[(loop, corner)], raises=AssertionError, strict=False)


@pytest.mark.parametrize("loop, load, corner", [
    pytest.param(loop, load, corner, marks=listed(loop, corner))
    for loop in LOOPS for load in servo.LOADS for corner in CORNERS])
def test_loop_meets_its_margin(runs, loop, load, corner):
    figures = entry(runs, corner, loop, load)
    assert figures["miss"] is None, figures["miss"]
    assert figures["gain_db"] > 0 and figures["crossings"] >= 1


# ----------------------------------------------------------------------------
# Unity-gain frequency of the VL loop by hand
# ----------------------------------------------------------------------------

# The hand value gm_ME * A_p / (2 pi C_VL) leaves out VL's own capacitance
# (the junctions on VL and the bulks of M6 and MH6, a few hundred fF against
# 10.9 pF) and the loop's further poles. Both lower the simulated crossing,
# so the ratio of simulated to hand value is expected a little under 1. A
# factor of two either way, or C_VL taken as one unit instead of six, falls
# outside the bound.
UGF_RATIO = (0.8, 1.1)
UGF_MISS = ("listed miss: the VL loop crosses unity at 212.1 kHz against 170.6 kHz by hand (1.244), "
            "because A_p rises from 2.26 at DC to 2.9 near the crossing")


@pytest.fixture(scope="module")
def plant(pdk_root, built, tmp_path_factory):
    """XME's gm, A_p and C_VL at tt_27c, kept as its error if the runs failed."""
    try:
        return servo.vl_plant(tmp_path_factory.mktemp("plant"), pdk_root, "tt_27c")
    except servo.CheckError as error:
        return error


@pytest.mark.xfail(reason=UGF_MISS, raises=AssertionError, strict=True)
def test_vl_unity_gain_against_hand_value(runs, plant):
    if isinstance(plant, Exception):
        raise plant
    measured = entry(runs, "tt_27c", "vl", "none")["ugf_hz"]
    if not math.isfinite(measured):
        raise servo.CheckError("tt_27c: the VL loop has no unity-gain frequency")
    hand = plant["gm_me"] * plant["a_p"] / (2 * math.pi * plant["c_vl"])
    ratio = measured / hand
    print()
    print(f"gm_ME {plant['gm_me'] * 1e6:.4f} uS, A_p {plant['a_p']:.4f}, "
          f"C_VL {plant['c_vl'] * 1e12:.4f} pF ({plant['units']} units)")
    print(f"UGF simulated {measured / 1e3:.2f} kHz, by hand {hand / 1e3:.2f} kHz, ratio {ratio:.3f}")
    assert UGF_RATIO[0] <= ratio <= UGF_RATIO[1], f"ratio {ratio:.3f} outside {UGF_RATIO[0]} to {UGF_RATIO[1]}"


# ----------------------------------------------------------------------------
# Margins of synthetic loop gains
# ----------------------------------------------------------------------------

def single_pole(gain, pole, delay=0.0):
    return gain / (1 + 1j * FREQUENCY / pole) * np.exp(-2j * np.pi * FREQUENCY * delay)


def with_margin(margin, gain=1000.0, pole=100.0):
    """A single pole and a delay whose phase margin is exactly margin."""
    unity = pole * math.sqrt(gain ** 2 - 1)
    lag = 180 - math.degrees(math.atan(unity / pole)) - margin
    return single_pole(gain, pole, lag / (360 * unity)), unity


def shaped(level_db, phase_deg):
    return 10 ** (level_db / 20) * np.exp(1j * np.radians(phase_deg))


def test_single_pole_margin():
    entry = servo.margins(FREQUENCY, single_pole(1000.0, 100.0))
    unity = 100.0 * math.sqrt(1000.0 ** 2 - 1)
    assert entry["gain_db"] == pytest.approx(60.0, abs=1e-3)
    assert entry["ugf_hz"] == pytest.approx(unity, rel=1e-3)
    assert entry["pm_deg"] == pytest.approx(180 - math.degrees(math.atan(unity / 100.0)), abs=0.02)
    assert entry["crossings"] == 1 and entry["miss"] is None


@pytest.mark.parametrize("margin, passes", [(59.8, False), (60.2, True)])
def test_margin_at_the_bound(margin, passes):
    loop, unity = with_margin(margin)
    entry = servo.margins(FREQUENCY, loop)
    assert entry["pm_deg"] == pytest.approx(margin, abs=0.05)
    assert entry["ugf_hz"] == pytest.approx(unity, rel=1e-3)
    assert (entry["miss"] is None) == passes


@pytest.mark.parametrize("first, second", [(-150.0, -100.0), (-100.0, -150.0)])
def test_the_worse_of_two_crossings_is_reported(first, second):
    # 0 dB at 100 Hz, then a peak of 10 dB near 100 kHz crossing down again
    decade = np.log10(FREQUENCY)
    level = 20 - 10 * decade + 40 * np.exp(-((decade - 5) / 0.3) ** 2)
    phase = np.interp(decade, [0, 1, 3.5, 4, 8], [0, first, first, second, second])
    entry = servo.margins(FREQUENCY, shaped(level, phase))
    assert entry["crossings"] == 2
    assert entry["pm_deg"] == pytest.approx(30.0, abs=0.01)
    if first < second:
        assert entry["ugf_hz"] == pytest.approx(100.0, rel=1e-3)
    else:
        assert 1e5 < entry["ugf_hz"] < 2e5
    assert entry["miss"].startswith("PM 30.0 deg")


def test_phase_through_180_reads_a_negative_margin():
    decade = np.log10(FREQUENCY)
    entry = servo.margins(FREQUENCY, shaped(40 - 10 * decade, np.interp(decade, [0, 3, 4], [0, 90, 90])))
    assert entry["pm_deg"] == pytest.approx(-90.0, abs=0.01)
    assert entry["miss"] is not None


@pytest.mark.parametrize("loop, message", [
    (-single_pole(1000.0, 100.0), "Re T negative at 1 Hz"),
    (single_pole(0.5, 100.0), "under 0 dB at 1 Hz"),
    (np.full(len(FREQUENCY), 10.0 + 0j), "no 0 dB crossing from 1 Hz to 100 MHz"),
    (shaped(20 - 10 * np.log10(FREQUENCY) + 70 * (FREQUENCY > 1e6), np.full(len(FREQUENCY), -45.0)),
     "still above 0 dB at 100 MHz"),
])
def test_undecided_loops_are_misses(loop, message):
    entry = servo.margins(FREQUENCY, loop)
    assert entry["miss"] == message


@pytest.mark.parametrize("loop, gain_db", [
    (-single_pole(1000.0, 100.0), -60.0),
    (single_pole(0.5, 100.0), -6.0206),
    (-single_pole(0.5, 100.0), 6.0206),
])
def test_dc_gain_carries_the_sign_of_re_t(loop, gain_db):
    assert servo.margins(FREQUENCY, loop)["gain_db"] == pytest.approx(gain_db, abs=1e-3)


def test_tian_formula_against_a_driver_with_output_resistance():
    # Amplifier of gain A driving the old net through Ro, Zi at the new net
    gain, output = 100.0, 1e6
    input_impedance = 1 / (1e-7 + 2j * np.pi * FREQUENCY * 1e-12)
    tv = gain + output / input_impedance
    ti = input_impedance * (1 + gain) / output
    expected = gain * input_impedance / (input_impedance + output)
    assert servo.loop_gain(tv, ti) == pytest.approx(expected, rel=1e-9)


# ----------------------------------------------------------------------------
# Reading a run
# ----------------------------------------------------------------------------

def data_text(rows=None):
    rows = [(f, 9.0, -0.1, 197.0, -0.1) for f in FREQUENCY] if rows is None else rows
    return " frequency tv tv ti ti\n" + "".join(" ".join(f"{v:.12e}" for v in row) + "\n" for row in rows)


def test_data_is_read():
    frequency, tv, ti = servo.parse_data(data_text(), "run")
    assert len(frequency) == 401 and tv[0] == 9.0 - 0.1j and ti[-1] == 197.0 - 0.1j


@pytest.mark.parametrize("change", ["dropped", "twice", "value", "nan", "columns", "header", "empty"])
def test_garbled_data_fails(change):
    rows = [(f, 9.0, -0.1, 197.0, -0.1) for f in FREQUENCY]
    text = data_text(rows)
    if change == "dropped":
        text = data_text(rows[:200] + rows[201:])
    elif change == "twice":
        text = data_text(rows[:201] + rows[200:])
    elif change == "value":
        text = text.replace("9.000000000000e+00", "9.0000000000e+0x", 1)
    elif change == "nan":
        text = text.replace("9.000000000000e+00", "nan", 1)
    elif change == "columns":
        text = text.replace(" 1.970000000000e+02", "", 1)
    elif change == "header":
        text = text.replace("frequency tv tv ti ti", "frequency tv tv tv tv ti ti")
    else:
        text = ""
    with pytest.raises(servo.CheckError):
        servo.parse_data(text, "run")


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(servo.CheckError, match="no none_vl.data"):
        servo.read_data(tmp_path / "none_vl.data", "tt_27c none vl")


@pytest.mark.parametrize("log, returncode", [
    ("No. of Data Rows : 401\n", 1),
    ("Error: no such vector tv\n", 0),
    ("Error: no such device or model name v.xdut.xbias.vprobe_vl\n", 0),
    ("Warning: Transient op started\n", 0),
    ("doAnalyses: iteration limit reached\nac simulation(s) aborted\n", 0),
])
def test_failed_ngspice_run_fails(log, returncode):
    with pytest.raises(servo.CheckError):
        servo.check_log(log, returncode, "tt_27c")


def test_a_run_that_ngspice_refuses_fails(pdk_root, built, tmp_path, netlist):
    damaged = tmp_path / "ota.spice"
    damaged.write_text(netlist.replace(".ends ota_bias", "XBOGUS_1 VBN VBN VSS VSS no_such_cell\n.ends ota_bias"))
    with pytest.raises(servo.CheckError, match="tt_27c: ngspice"):
        servo.run_corner(tmp_path / "run", pdk_root, "tt_27c", damaged)


def test_missing_netlist_fails(pdk_root, tmp_path):
    with pytest.raises(servo.CheckError, match="no netlist"):
        servo.run_corner(tmp_path, pdk_root, "tt_27c", tmp_path / "ota.spice")


# ----------------------------------------------------------------------------
# Breaking the loops
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def netlist(built):
    return (built / "spice/ota.spice").read_text()


@pytest.fixture(scope="module")
def top_nets():
    return servo.dut_nets(servo.DECK.read_text())


def bias_rows(text):
    cells = servo.opcheck.read_cells(text)
    return {words[0]: words for words in cells["ota_bias"][1]}


def test_the_loops_are_broken_inside_ota_bias(netlist, top_nets):
    text, probes = servo.break_loops(netlist, top_nets)
    rows = bias_rows(text)
    assert rows["xmr9_1"][4] == "break_vbn"
    assert all(rows[f"xmr11_{n}"][4] == "break_vnr" for n in range(1, 13))
    assert rows["xme_1"][2] == "break_vl"
    assert rows["vprobe_vl"][1:3] == ["break_vl", "xr"] and rows["iprobe_vl"][1:3] == ["0", "xr"]
    assert probes["vbn"]["old"] == "xdut.vbni" and probes["vl"]["old"] == "xdut.xbias.xr"
    assert probes["vnr"]["new"] == "xdut.xbias.break_vnr"
    assert probes["vl"]["vprobe"] == "v.xdut.xbias.vprobe_vl"
    unchanged = {name: words for name, words in bias_rows(netlist).items()
                 if not name.startswith(("xmr9_", "xmr11_", "xme_"))}
    assert all(rows[name] == words for name, words in unchanged.items())


def test_a_prefix_without_rows_fails(netlist, top_nets):
    with pytest.raises(servo.CheckError, match="vl: no row XMEX_<n> in ota_bias"):
        servo.break_loops(netlist, top_nets, (("vl", "XMEX", "gate"),))


def test_rows_on_different_nets_fail(netlist, top_nets):
    line = "XMR11_3 VNR VCM VSS VNR"
    assert line in netlist
    damaged = netlist.replace(line, "XMR11_3 VNR VCM VSS VBN")
    with pytest.raises(servo.CheckError, match="vnr: the rows XMR11_<n> disagree on their bulk"):
        servo.break_loops(damaged, top_nets)


def test_a_net_named_like_the_break_fails(netlist, top_nets):
    damaged = netlist.replace(".ends ota_bias", "XMT_1 BREAK_VL VCM VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=1\n"
                                                ".ends ota_bias")
    with pytest.raises(servo.CheckError, match="already holds a net break_vl"):
        servo.break_loops(damaged, top_nets)


def test_a_port_of_ota_takes_the_deck_net(netlist, top_nets):
    cells = servo.opcheck.read_cells(netlist)
    assert servo.flat_net(cells, "vdd", top_nets) == "vdd"
    assert servo.flat_net(cells, "vss", top_nets) == "0"
    assert servo.flat_net(cells, "vl", top_nets) == "xdut.vli"


# ----------------------------------------------------------------------------
# Opening the VL loop for its plant
# ----------------------------------------------------------------------------

def test_the_plant_names(netlist, top_nets):
    names = servo.vl_plant_names(netlist, top_nets)
    assert names["row"] == "xme_1" and names["drain"] == "vl"
    assert names["vl"] == "xdut.vli" and names["xr"] == "xdut.xbias.xr"
    assert names["gm"] == "@m.xdut.xbias.xme_1.msky130_fd_pr__nfet_01v8_lvt[gm]"
    assert names["units"] == 6
    assert names["c_vl"] == pytest.approx(6 * 2e-15 * 30.15 ** 2, rel=1e-12)


def test_the_vl_loop_is_opened_at_the_drain_of_xme(netlist, top_nets):
    names = servo.vl_plant_names(netlist, top_nets)
    text = servo.open_vl_loop(netlist, names, 0.374)
    rows = bias_rows(text)
    assert rows["xme_1"][1:5] == ["open_vl", "xr", "vss", "vbn"]
    assert rows["vhold_vl"] == ["vhold_vl", "open_vl", "0", "dc", "0.374"]
    assert rows["vdrive_vl"] == ["vdrive_vl", "vl", "0", "dc", "0.374", "ac", "1"]
    unchanged = {name: words for name, words in bias_rows(netlist).items() if name != "xme_1"}
    assert all(rows[name] == words for name, words in unchanged.items())


@pytest.mark.parametrize("line, damaged, message", [
    ("XCVL_3 VL VDDA", "XCVL_3 VDDA VL", "xcvl_3 has its top plate on vdda"),
    ("XCVL_3 VL VDDA sky130_fd_pr__cap_mim_m3_1 W=30 L=30", "XCVL_3 VL VDDA sky130_fd_pr__cap_mim_m3_1 W=30",
     "not a plain"),
    ("XME_1 VL XR", "XME_2 VL XR VSS VBN sky130_fd_pr__nfet_01v8_lvt W=10 L=4\nXME_1 VL XR", "2 rows XME_<n>"),
], ids=["plates_swapped", "no_length", "two_fingers"])
def test_a_changed_vl_loop_fails(netlist, top_nets, line, damaged, message):
    assert line in netlist
    with pytest.raises(servo.CheckError, match=message):
        servo.vl_plant_names(netlist.replace(line, damaged), top_nets)
