# ----------------------------------------------------------------------------
# test_noise_sum.py   OTA input noise by hand against the noise bench
# ----------------------------------------------------------------------------

import subprocess
import sys

import pytest

from conftest import ROOT, garble_last_line

sys.path.insert(0, str(ROOT / "benches"))
import hand_model  # noqa: E402
import noise_sum  # noqa: E402

SCRIPT = ROOT / "benches/noise_sum.py"


# ----------------------------------------------------------------------------
# The design at tt_27c
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def design(pdk_root, tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise")
    netlist = noise_sum.NETLIST
    groups = noise_sum.groups_of(netlist.read_text())
    stages = noise_sum.stages_of(netlist.read_text())
    op_file, noise_file = noise_sum.run_sum(folder, pdk_root, netlist)
    figure_file = noise_sum.run_bench(folder / "bench", pdk_root, netlist)
    op = hand_model.read_dump(op_file, noise_sum.op_probes(groups, stages))
    noise = noise_sum.read_noise(noise_file, groups)
    return {"groups": groups, "stages": stages, "op_file": op_file, "noise_file": noise_file,
            "figure_file": figure_file, "noise": noise, "model": noise_sum.predict(groups, op, noise, stages),
            "bench": noise_sum.read_figure(figure_file), "folder": folder}


def test_report(design):
    print()
    print(noise_sum.report(design["model"], noise_sum.compare(design["model"]["vn_nv"], design["bench"])))


def test_sum_agrees_with_the_bench(design):
    hand, bench, error, within = noise_sum.compare(design["model"]["vn_nv"], design["bench"])
    assert within, f"{hand:.2f} nV/rtHz by hand against {bench:.2f} nV/rtHz, {100 * error:+.1f} %"


def test_held_devices_carry_the_bench_noise(design):
    noise = design["noise"]
    held = sum(noise[(device["path"], figure)] ** 2
               for members in design["groups"].values() for device, _ in members
               for figure in noise_sum.NOISE_FIGURES)
    assert held / noise[("total", "onoise")] ** 2 > 0.99


# ngspice's model gives 0.5 to 1.6 times 2q|Id| (tnoimod = 1), so a factor of
# three holds the hand referral while a lost stage 1 gain is off by 1600.
@pytest.mark.parametrize("group", ["stage2_input", "stage2_mirror", "stage2_cross"])
def test_stage2_is_referred_through_stage1(design, group):
    parts = design["model"]["groups"][group]
    assert 1 / 3 < parts["thermal"] / parts["ngspice_thermal"] < 3


def test_stage2_devices_from_the_netlist(design):
    sides = {(device["path"].split(".")[2].split("_")[0], drain)
             for group in ("stage2_input", "stage2_mirror", "stage2_cross")
             for device, drain in design["groups"][group]}
    assert sides == {("xm9s", "out"), ("xm9s", "y2"), ("xm1s", "out"), ("xm1s", "y2"),
                     ("xm11s", "out"), ("xm12s", "y2")}


# ----------------------------------------------------------------------------
# Bound
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("factor, within", [(1.21, False), (1.19, True), (0.79, False), (0.81, True)])
def test_bound(factor, within):
    assert noise_sum.compare(100.0 * factor, 100.0)[3] is within


def figure_file(tmp_path, value):
    path = tmp_path / "figure.txt"
    path.write_text(f"vn_nv = {value!r}\n")
    return path


def command(design, tmp_path, op=None, noise=None, figure=None):
    return subprocess.run([sys.executable, str(SCRIPT), str(tmp_path),
                           "--op", str(op or design["op_file"]),
                           "--noise", str(noise or design["noise_file"]),
                           "--figure", str(figure or design["figure_file"])],
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("factor, code", [(1.21, 1), (1.19, 0), (0.79, 1), (0.81, 0)])
def test_command_fails_past_the_bound(design, tmp_path, factor, code):
    run = command(design, tmp_path, figure=figure_file(tmp_path, design["model"]["vn_nv"] / factor))
    assert run.returncode == code, run.stdout + run.stderr
    assert ("vn: pass" in run.stdout) is (code == 0)


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def garbled(path, change, tmp_path):
    lines = garble_last_line(path.read_text().splitlines(), change)
    out = tmp_path / path.name
    out.write_text("\n".join(lines) + "\n")
    return out


@pytest.mark.parametrize("change", ["value", "nan", "dropped", "twice", "empty"])
def test_garbled_op_fails(design, tmp_path, change):
    path = garbled(design["op_file"], change, tmp_path)
    with pytest.raises(noise_sum.HandError):
        hand_model.read_dump(path, noise_sum.op_probes(design["groups"], design["stages"]))
    assert command(design, tmp_path, op=path).returncode == 1


@pytest.mark.parametrize("change", ["value", "nan", "dropped", "twice", "negative", "empty"])
def test_garbled_noise_fails(design, tmp_path, change):
    path = garbled(design["noise_file"], change, tmp_path)
    with pytest.raises(noise_sum.HandError):
        noise_sum.read_noise(path, design["groups"])
    assert command(design, tmp_path, noise=path).returncode == 1


@pytest.mark.parametrize("total", ["onoise", "inoise", "frequency"])
def test_noise_totals_are_checked(design, tmp_path, total):
    value = "1e4" if total == "frequency" else "0"
    lines = [f"total {total} = {value}" if line.startswith(f"total {total} ") else line
             for line in design["noise_file"].read_text().splitlines()]
    path = tmp_path / "noise_sum.noise"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(noise_sum.HandError):
        noise_sum.read_noise(path, design["groups"])


@pytest.mark.parametrize("which", ["op", "noise", "figure"])
def test_missing_input_fails(design, tmp_path, which):
    missing = tmp_path / "none.txt"
    run = command(design, tmp_path, **{which: missing})
    assert run.returncode == 1 and "none.txt" in run.stderr


@pytest.mark.parametrize("text", ["", "vn_nv = 0\n", "vn_nv = -89\n", "vn_nv = nan\n", "vn_nv = 8.9e+O1\n",
                                  "vn_nv = 89\nvn_nv = 90\n", "vn_mv = 89\n"])
def test_garbled_figure_fails(tmp_path, text):
    path = tmp_path / "figure.txt"
    path.write_text(text)
    with pytest.raises(noise_sum.HandError):
        noise_sum.read_figure(path)


@pytest.mark.parametrize("old, new", [
    ("XM1S OUT Y2 Y2 Y2 VDDA Y2 ota_m1s\n", ""),
    ("XM12S_1 Y2 X2 VSS OUT", "XM12S_1 OUT X2 VSS OUT"),
])
def test_netlist_with_stage2_rewired_fails(old, new):
    text = noise_sum.NETLIST.read_text()
    assert old in text
    with pytest.raises(noise_sum.HandError):
        noise_sum.groups_of(text.replace(old, new))


def test_bench_without_a_density_is_void(design, pdk_root, tmp_path):
    text = noise_sum.BENCH.read_text().replace("noise v(out) vinp", "noise v(out) vnone")
    assert text != noise_sum.BENCH.read_text()
    deck = tmp_path / "noise.sp"
    deck.write_text(text)
    with pytest.raises(noise_sum.HandError, match="exited with 1"):
        noise_sum.run_bench(tmp_path / "run", pdk_root, noise_sum.NETLIST, deck)
