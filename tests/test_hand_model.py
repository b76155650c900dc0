# ----------------------------------------------------------------------------
# test_hand_model.py   OTA hand model against the loop at tt_27c
# ----------------------------------------------------------------------------

import math
import subprocess
import sys

import pytest

from conftest import ROOT, garble_last_line

sys.path.insert(0, str(ROOT / "benches"))
import hand_model  # noqa: E402

SCRIPT = ROOT / "benches/hand_model.py"


# ----------------------------------------------------------------------------
# The design at tt_27c
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def design(pdk_root, tmp_path_factory):
    folder = tmp_path_factory.mktemp("hand")
    netlist = hand_model.NETLIST
    text = netlist.read_text()
    groups = hand_model.groups_of(text)
    values = hand_model.passives(text)
    dump = hand_model.run_op(folder, pdk_root, netlist)
    loop_file = hand_model.run_bench(folder / "loop", pdk_root, netlist)
    op = hand_model.read_dump(dump, hand_model.probes(groups))
    model = hand_model.predict(groups, op, values)
    return {"groups": groups, "values": values, "dump": dump, "op": op, "model": model,
            "loop": hand_model.read_loop(loop_file), "folder": folder}


def test_report(design):
    result = hand_model.compare(design["model"], design["loop"])
    print()
    print(hand_model.report(design["model"], result))


def test_gain_agrees_with_the_loop(design):
    model, bench, error, within = hand_model.compare(design["model"], design["loop"])["gain"]
    assert within, f"gain {model:.1f} by hand against {bench:.1f}, {100 * error:+.1f} %"


def test_ugf_agrees_with_the_loop(design):
    model, bench, error, within = hand_model.compare(design["model"], design["loop"])["ugf"]
    assert within, f"UGF {model / 1e6:.3f} MHz by hand against {bench / 1e6:.3f} MHz, {100 * error:+.1f} %"


def test_passives_from_the_netlist(design):
    values = design["values"]
    assert sorted(values) == ["cc", "r1", "rc"]
    assert values["r1"] == pytest.approx(1.883e6, rel=1e-3)
    assert values["rc"] == pytest.approx(101.07e3, rel=1e-3)
    assert values["cc"] == pytest.approx(1.3104e-12, rel=1e-3)


def test_model_rule(design):
    model = design["model"]
    assert model["gain"] == pytest.approx(model["stage1_gain"] * model["stage2_gain"], rel=1e-12)
    assert model["ugf"] == pytest.approx(model["stage1_gm"] / (2 * math.pi * model["cc"]), rel=1e-12)
    assert 0.9 < model["mirror_gain"] < 1


def test_stage2_devices_from_the_netlist(design):
    groups = design["groups"]
    core = hand_model.CORE
    assert {d["path"] for d in groups["stage2_negative"]} == {f"{core}.xm12s_{k}" for k in (1, 2, 3)}
    assert {d["path"] for d in groups["mirror_diode"]} == {f"{core}.xm1s.xb{k}" for k in range(1, 9)}
    assert {d["path"] for d in groups["mirror_bulk"]} == {f"{core}.xm11s_{k}" for k in (1, 2, 3)}
    assert {d["path"].split(".")[2].split("_")[0] for d in groups["stage2_output"]} == {"xm9s", "xm1s", "xm11s"}


# ----------------------------------------------------------------------------
# Bound
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("figure", ["gain", "ugf"])
@pytest.mark.parametrize("factor, within", [(1.31, False), (1.29, True), (0.69, False), (0.71, True)])
def test_bound(figure, factor, within):
    loop = {"gain_db": 60.0, "ugf_mhz": 1.0}
    model = {"gain": 1000.0, "ugf": 1e6}
    model[figure] *= factor
    assert hand_model.compare(model, loop)[figure][3] is within


def loop_file(tmp_path, gain, ugf):
    path = tmp_path / "loop.txt"
    path.write_text(f"gain_db = {20 * math.log10(gain)!r}\nugf_mhz = {ugf / 1e6!r}\npm_deg = 50.0\n")
    return path


@pytest.mark.parametrize("figure", ["gain", "ugf"])
@pytest.mark.parametrize("factor, code", [(1.31, 1), (1.29, 0), (0.69, 1), (0.71, 0)])
def test_command_fails_past_the_bound(design, tmp_path, figure, factor, code):
    bench = {name: design["model"][name] for name in ("gain", "ugf")}
    bench[figure] /= factor
    loop = loop_file(tmp_path, bench["gain"], bench["ugf"])
    run = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path), "--op", str(design["dump"]),
                          "--loop", str(loop)], capture_output=True, text=True, timeout=60)
    assert run.returncode == code, run.stdout + run.stderr
    assert (f"{figure}: pass" in run.stdout) is (code == 0)


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read_back(design, text, tmp_path):
    path = tmp_path / "hand_model.op"
    path.write_text(text)
    return hand_model.read_dump(path, hand_model.probes(design["groups"]))


def test_missing_dump_fails(design, tmp_path):
    with pytest.raises(hand_model.HandError):
        hand_model.read_dump(tmp_path / "none.op", hand_model.probes(design["groups"]))
    run = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path), "--op", str(tmp_path / "none.op"),
                          "--loop", str(loop_file(tmp_path, 1000.0, 1e6))],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 1 and "none.op" in run.stderr


@pytest.mark.parametrize("change", ["value", "nan", "dropped", "twice", "empty"])
def test_garbled_dump_fails(design, tmp_path, change):
    lines = garble_last_line(design["dump"].read_text().splitlines(), change)
    with pytest.raises(hand_model.HandError):
        read_back(design, "\n".join(lines) + "\n", tmp_path)


@pytest.mark.parametrize("text", ["", "gain_db = 60\n", "ugf_mhz = 0.5\n", "gain_db = 60\nugf_mhz = 0\n",
                                  "gain_db = sixty\nugf_mhz = 0.5\n", "gain_db = 60\ngain_db = 61\nugf_mhz = 1\n"])
def test_garbled_loop_file_fails(tmp_path, text):
    path = tmp_path / "loop.txt"
    path.write_text(text)
    with pytest.raises(hand_model.HandError):
        hand_model.read_loop(path)


def test_missing_loop_file_fails(tmp_path):
    with pytest.raises(hand_model.HandError):
        hand_model.read_loop(tmp_path / "none.txt")


def test_netlist_without_cc_fails(design):
    text = hand_model.NETLIST.read_text()
    stripped = "\n".join(line for line in text.splitlines() if not line.startswith("XCC "))
    with pytest.raises(hand_model.HandError):
        hand_model.passives(stripped)


@pytest.mark.parametrize("old, new", [
    ("XM1S OUT Y2 Y2 Y2 VDDA Y2 ota_m1s\n", ""),
    ("XM1S OUT Y2 Y2 Y2 VDDA Y2 ota_m1s", "XM1S OUT Y2 Y2 Y2 VDDA VDDA ota_m1s"),
    ("XM12S_2 Y2 X2 VSS OUT", "XM12S_2 Y2 X2 VSS Y2"),
    ("XM11S_3 OUT X1 VSS Y2", "XM11S_3 OUT X1 VSS OUT"),
    ("XM9S OUT Y2 X1 X2 VSS VBN", "XM9S Y2 OUT X1 X2 VSS VBN"),
])
def test_netlist_with_stage2_rewired_fails(old, new):
    text = hand_model.NETLIST.read_text()
    assert old in text
    with pytest.raises(hand_model.HandError):
        hand_model.groups_of(text.replace(old, new))


# ----------------------------------------------------------------------------
# Planted changes
# ----------------------------------------------------------------------------

def planted(design, group, figure, change, tmp_path):
    """The dump with one figure of one group's devices changed."""
    paths = {d["path"] for d in design["groups"][group]}
    lines = []
    for line in design["dump"].read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0] in paths and words[1] == figure:
            line = f"{words[0]} {figure} = {change(float(words[3]))!r}"
        lines.append(line)
    return read_back(design, "\n".join(lines) + "\n", tmp_path)


@pytest.mark.parametrize("stage", ["stage1", "stage2"])
def test_doubled_gds_lowers_the_gain(design, tmp_path, stage):
    op = planted(design, f"{stage}_output", "gds", lambda value: 2 * value, tmp_path)
    changed = hand_model.predict(design["groups"], op, design["values"])
    model = design["model"]
    shunt = 1 / design["values"]["r1"] if stage == "stage1" else 0.0
    gds = model[f"{stage}_conductance"] - shunt
    net = model[f"{stage}_conductance"] - model[f"{stage}_negative"]
    expected = net / (net + gds)
    assert changed["gain"] < model["gain"]
    assert changed["gain"] / model["gain"] == pytest.approx(expected, rel=1e-3)
    assert expected < 0.8


def test_mirror_gain_scales_the_returned_conductance(design, tmp_path):
    op = planted(design, "mirror_load", "gds", lambda value: 10 * value, tmp_path)
    changed = hand_model.predict(design["groups"], op, design["values"])
    model = design["model"]
    assert changed["mirror_gain"] < model["mirror_gain"]
    assert changed["stage2_negative"] / model["stage2_negative"] \
        == pytest.approx(changed["mirror_gain"] / model["mirror_gain"], rel=1e-9)
    assert changed["stage1_gain"] == model["stage1_gain"]


@pytest.mark.parametrize("group, figure", [("stage1_negative", "gm"), ("stage2_negative", "gmbs")])
def test_latched_stage_fails(design, tmp_path, group, figure):
    op = planted(design, group, figure, lambda value: 1e-6, tmp_path)
    with pytest.raises(hand_model.HandError, match="latched"):
        hand_model.predict(design["groups"], op, design["values"])


def test_mirror_without_conductance_fails(design, tmp_path):
    op = hand_model.read_dump(design["dump"], hand_model.probes(design["groups"]))
    for group in ("mirror_diode", "mirror_load"):
        for device in design["groups"][group]:
            for figure in hand_model.FIGURES[group]:
                op[(device["path"], figure)] = 0.0
    with pytest.raises(hand_model.HandError, match="Y2"):
        hand_model.predict(design["groups"], op, design["values"])
