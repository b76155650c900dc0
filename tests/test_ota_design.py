# ----------------------------------------------------------------------------
# test_ota_design.py   OTA devices against fresh operating points
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
import tomllib

import pytest

from conftest import ROOT, TILES, ngspice

sys.path.insert(0, str(ROOT / "lut"))
import sweep  # noqa: E402

BOUND = 0.05
NOMINAL = "tt_27c"

with open(ROOT / "signoff/ota.limits.toml", "rb") as handle:
    CORNERS = {c["name"]: (c["process"], c["temp"]) for c in tomllib.load(handle)["corner"]}

AXES = {
    "nfet_01v8_lvt": ("l_um", "vgs", "vds", "vsb"),
    "pfet_01v8_lvt": ("l_um", "vsg", "vsd"),
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
DEVICE = re.compile(rf"^device (\w+) (\w+) finger=({NUMBER}) l=({NUMBER}) fingers=(\d+)((?: \w+={NUMBER})+)$")
PREDICT = re.compile(rf"^predict (\w+) (\w+) id=({NUMBER}) gm=({NUMBER})$")
FRESH = re.compile(rf"^fresh (\w+) (id|gm) = ({NUMBER})$")

# Devices of the design, in the order that `tiles ota --devices` prints them
DEVICES = ("M9", "M7", "M6", "M11", "M1", "M5", "M2", "MS", "M9S", "M1S", "M11S")

# Listed misses (doc/misses.md): the tables are swept at W = 10 um, in the
# model's bin from 7 um up, so a finger in another width bin misses
NARROW = pytest.mark.xfail(reason="listed miss: finger under 1 um, in the model's 0.42 to 1 um width bin, "
                                  "against the 10 um table", strict=False)
LISTED_MISSES = {"M11": NARROW, "M11S": NARROW}


class CheckError(Exception):
    pass


# ----------------------------------------------------------------------------
# Devices and predictions
# ----------------------------------------------------------------------------

def parse_devices(text):
    """Every device of `tiles ota --devices` with its bias point and its
    predicted current and gm at each corner."""
    devices = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("device"):
            match = DEVICE.match(line)
            if not match:
                raise CheckError(f"line {number}: garbled device line '{line}'")
            name, model, finger, length, fingers, words = match.groups()
            if model not in AXES:
                raise CheckError(f"line {number}: unknown model '{model}'")
            if name in devices:
                raise CheckError(f"line {number}: {name} printed twice")
            bias = dict(word.split("=") for word in words.split())
            if tuple(bias) != AXES[model]:
                raise CheckError(f"line {number}: {name} has axes {' '.join(bias)}, "
                                 f"its table {' '.join(AXES[model])}")
            bias = {axis: float(value) for axis, value in bias.items()}
            if bias["l_um"] != float(length):
                raise CheckError(f"line {number}: {name} has l={length} and l_um={bias['l_um']}")
            devices[name] = {"model": model, "finger": float(finger), "l": float(length),
                             "fingers": int(fingers), "bias": bias, "predict": {}}
        elif line.startswith("predict"):
            match = PREDICT.match(line)
            if not match:
                raise CheckError(f"line {number}: garbled predict line '{line}'")
            name, corner, current, gm = match.groups()
            if name not in devices:
                raise CheckError(f"line {number}: predict line for {name} before its device line")
            if corner not in CORNERS:
                raise CheckError(f"line {number}: unknown corner '{corner}'")
            if corner in devices[name]["predict"]:
                raise CheckError(f"line {number}: {name} at {corner} printed twice")
            devices[name]["predict"][corner] = (float(current), float(gm))
    if not devices:
        raise CheckError("no device lines")
    for name, device in devices.items():
        for corner in CORNERS:
            if corner not in device["predict"]:
                raise CheckError(f"{name}: no predict line at {corner}")
    return devices


def cells_of(text):
    """Element lines of every subcircuit of a netlist, by cell name."""
    cells = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            current = cells.setdefault(words[1], [])
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            current.append(words)
    return cells


def drawn_fingers(cells, name, device):
    """Fingers of a device as the netlist draws them: side A of its pair
    cell, or its row in ota_core. Each finger is (source first, sizes)."""
    pair = f"ota_{name.lower()}"
    if pair in cells:
        lines = [words for words in cells[pair] if words[0].startswith("XA")]
        source = "S"
    else:
        lines = [words for words in cells.get("ota_core", []) if words[0].startswith(f"X{name}_")]
        source = "VDDA" if device["model"].startswith("pfet") else "VSS"
    if len(lines) != device["fingers"]:
        raise CheckError(f"{name}: {len(lines)} fingers drawn, {device['fingers']} printed")
    fingers = []
    for words in lines:
        if len(words) != 12 or words[5] != f"sky130_fd_pr__{device['model']}":
            raise CheckError(f"{name}: unread finger '{' '.join(words)}'")
        if source not in (words[1], words[3]):
            raise CheckError(f"{name}: finger {words[0]} is not on {source}")
        sizes = dict(word.split("=", 1) for word in words[6:])
        if set(sizes) != {"W", "L", "ad", "pd", "as", "ps"}:
            raise CheckError(f"{name}: finger {words[0]} without W, L, ad, pd, as and ps")
        if float(sizes["W"]) != device["finger"] or float(sizes["L"]) != device["l"]:
            raise CheckError(f"{name}: finger {words[0]} is W={sizes['W']} L={sizes['L']}")
        fingers.append((words[3] != source, sizes))
    return fingers


# ----------------------------------------------------------------------------
# Fresh operating points
# ----------------------------------------------------------------------------

def corner_deck(pdk_root, corner, devices, drawn):
    """Every device of the design at its bias point, each with its own
    sources and its source on ground, one instance per drawn finger."""
    process, temp = CORNERS[corner]
    lines = [f"ota device check at {corner}",
             f".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice {process}",
             f".temp {temp}",
             f".options gmin={sweep.GMIN}"]
    control = [".control", "op"]
    for name, device in devices.items():
        node = name.lower()
        bias = device["bias"]
        model = f"sky130_fd_pr__{device['model']}"
        if device["model"].startswith("nfet"):
            drain, gate, bulk = f"{node}_d", f"{node}_g", f"{node}_b"
            lines += [f"v{node}_g {gate} 0 {bias['vgs']}",
                      f"v{node}_d {drain} 0 {bias['vds']}",
                      f"v{node}_b {bulk} 0 {-bias['vsb']}"]
        else:
            drain, gate, bulk = f"{node}_d", f"{node}_g", f"{node}_g"
            lines += [f"v{node}_g 0 {gate} {bias['vsg']}",
                      f"v{node}_d 0 {drain} {bias['vsd']}"]
        control += [f"let {node}_id = 0", f"let {node}_gm = 0"]
        for index, (source_first, sizes) in enumerate(drawn[name], start=1):
            first, third = ("0", drain) if source_first else (drain, "0")
            instance = f"x{node}_{index}"
            lines.append(f"{instance} {first} {gate} {third} {bulk} {model} W={sizes['W']} L={sizes['L']} nf=1 "
                         f"ad={sizes['ad']} pd={sizes['pd']} as={sizes['as']} ps={sizes['ps']}")
            vector = f"@m.{instance}.m{model}"
            control.append(f"let {node}_id = {node}_id + abs({vector}[id])")
            control.append(f"let {node}_gm = {node}_gm + {vector}[gm]")
        control.append(f"echo \"fresh {name} id = $&{node}_id\"")
        control.append(f"echo \"fresh {name} gm = $&{node}_gm\"")
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


def parse_fresh(text, names, corner):
    """Current and gm of every device from one corner's run."""
    found = {}
    for line in text.splitlines():
        match = FRESH.match(line.strip())
        if match:
            name, figure, value = match.groups()
            if (name, figure) in found:
                raise CheckError(f"{corner}: {name} {figure} printed twice")
            found[(name, figure)] = float(value)
    fresh = {}
    for name in names:
        for figure in ("id", "gm"):
            if (name, figure) not in found:
                raise CheckError(f"{corner}: {name} {figure} missing from the run")
        fresh[name] = (found[(name, "id")], found[(name, "gm")])
    return fresh


def run_corner(folder, pdk_root, corner, devices, drawn):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "check.sp").write_text(corner_deck(pdk_root, corner, devices, drawn))
    run = ngspice(folder, "check.sp")
    if run.returncode != 0:
        raise CheckError(f"{corner}: ngspice exited with {run.returncode}: {run.stderr.strip()}")
    sweep.check_log(run.stdout + run.stderr, f"{corner}/check.sp")
    return parse_fresh(run.stdout, devices, corner)


# ----------------------------------------------------------------------------
# Errors and their report
# ----------------------------------------------------------------------------

def errors_of(devices, fresh):
    """Relative error of the predicted current and gm against the fresh
    operating point, by device and corner."""
    errors = {}
    for name, device in devices.items():
        errors[name] = {}
        for corner in CORNERS:
            if corner not in fresh or name not in fresh[corner]:
                raise CheckError(f"{name}: no fresh operating point at {corner}")
            if 0.0 in fresh[corner][name]:
                raise CheckError(f"{name}: no current or gm at {corner}")
            pairs = zip(device["predict"][corner], fresh[corner][name])
            errors[name][corner] = tuple((predicted - found) / found for predicted, found in pairs)
    return errors


def misses(errors, bound=BOUND):
    """Corner and figure of every error past the bound."""
    return [f"{corner} {figure} {error:+.2%}"
            for corner, pair in errors.items()
            for figure, error in zip(("id", "gm"), pair)
            if not abs(error) <= bound]


def worst_corners(errors, count=2):
    """The corners other than tt_27c where the larger of the current and
    gm errors is greatest, greatest first."""
    others = [corner for corner in errors if corner != NOMINAL]
    if len(others) < count:
        raise CheckError(f"{len(others)} corners besides {NOMINAL}, {count} wanted")
    return sorted(others, key=lambda corner: max(abs(e) for e in errors[corner]), reverse=True)[:count]


def table(devices, errors):
    def cell(pair):
        return f"{pair[0]:+.2%} | {pair[1]:+.2%}"

    lines = ["| Device | Finger, um | L, um | Fingers | tt_27c id | tt_27c gm "
             "| Worst corner | id | gm | Second corner | id | gm |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for name, device in devices.items():
        first, second = worst_corners(errors[name])
        lines.append(f"| {name} | {device['finger']:g} | {device['l']:g} | {device['fingers']} "
                     f"| {cell(errors[name][NOMINAL])} | {first} | {cell(errors[name][first])} "
                     f"| {second} | {cell(errors[name][second])} |")
    return "\n".join(lines) + "\n"


def design_check(folder, pdk_root):
    """Runs `tiles ota --devices` and every corner's deck, and returns the
    devices and their errors."""
    made = subprocess.run([str(TILES), "ota", "--out", str(folder / "tiles"), "--devices"],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    if made.returncode != 0:
        raise CheckError(f"tiles ota exited with {made.returncode}: {made.stderr.strip()}")
    devices = parse_devices(made.stdout)
    cells = cells_of((folder / "tiles/spice/ota.spice").read_text())
    drawn = {name: drawn_fingers(cells, name, device) for name, device in devices.items()}
    fresh = {corner: run_corner(folder / corner, pdk_root, corner, devices, drawn) for corner in CORNERS}
    return devices, errors_of(devices, fresh)


@pytest.fixture(scope="module")
def check(pdk_root, tmp_path_factory):
    assert TILES.is_file(), "run 'make views' first"
    return design_check(tmp_path_factory.mktemp("design"), pdk_root)


# ----------------------------------------------------------------------------
# The design against the kit
# ----------------------------------------------------------------------------

def test_devices_are_the_design(check):
    devices, _ = check
    assert tuple(devices) == DEVICES


def test_table_of_errors(check):
    devices, errors = check
    print()
    print(table(devices, errors))


@pytest.mark.parametrize("name", [pytest.param(name, marks=LISTED_MISSES.get(name, ())) for name in DEVICES])
def test_device_within_bound(check, name):
    _, errors = check
    found = misses(errors[name])
    assert not found, f"{name}: {', '.join(found)}"


# ----------------------------------------------------------------------------
# The check itself
# ----------------------------------------------------------------------------

DEVICE_TEXT = """iref_ua = 0.1100
# M9    nfet W = 2 x 10 um, L = 4 um
device M9 nfet_01v8_lvt finger=10 l=4 fingers=2 l_um=4 vgs=0.3 vds=0.3 vsb=-0.35
""" + "".join(f"predict M9 {corner} id=4.400000e-7 gm=1.066120e-5\n" for corner in CORNERS) + """\
device M1 pfet_01v8_lvt finger=10 l=4 fingers=4 l_um=4 vsg=0.2995397314585715 vsd=0.3
""" + "".join(f"predict M1 {corner} id=2.200000e-7 gm=3.994243e-6\n" for corner in CORNERS)


def test_device_lines_read():
    devices = parse_devices(DEVICE_TEXT)
    assert list(devices) == ["M9", "M1"]
    assert devices["M9"]["bias"] == {"l_um": 4, "vgs": 0.3, "vds": 0.3, "vsb": -0.35}
    assert devices["M1"]["bias"]["vsg"] == pytest.approx(0.2995397314585715)
    assert devices["M1"]["predict"]["ss_0c"] == (2.2e-7, 3.994243e-6)


@pytest.mark.parametrize("change, message", [
    (("predict M1 fs_85c id=2.200000e-7 gm=3.994243e-6\n", ""), "M1: no predict line at fs_85c"),
    (("predict M9 tt_0c id=4.400000e-7 gm=1.066120e-5\n", ""), "M9: no predict line at tt_0c"),
    (("fingers=2 l_um=4", "fingers=2.5 l_um=4"), "garbled device line"),
    (("finger=10 l=4 fingers=4", "finger=10 l=4"), "garbled device line"),
    (("vgs=0.3 vds=0.3", "vgs=0.3 vds=0.3x"), "garbled device line"),
    (("vds=0.3 vsb=-0.35", "vds=0.3"), "has axes l_um vgs vds"),
    (("pfet_01v8_lvt finger", "pfet_01v8_hvt finger"), "unknown model"),
    (("M9 ss_0c id=4.400000e-7", "M9 ss_0c id=4.4e-7x"), "garbled predict line"),
    (("predict M9 ss_0c", "predict M8 ss_0c"), "before its device line"),
])
def test_damaged_device_text_fails(change, message):
    text = DEVICE_TEXT.replace(*change)
    assert text != DEVICE_TEXT
    with pytest.raises(CheckError, match=message):
        parse_devices(text)


def test_no_device_lines_fail():
    with pytest.raises(CheckError, match="no device lines"):
        parse_devices("iref_ua = 0.1100\n")


def nominal_errors(id_error, gm_error):
    errors = {corner: (0.01, -0.01) for corner in CORNERS}
    errors[NOMINAL] = (id_error, gm_error)
    return errors


@pytest.mark.parametrize("id_error, gm_error", [(0.0501, 0.0), (-0.0501, 0.0), (0.0, 0.0501), (0.0, -0.0501)])
def test_error_just_past_the_bound_is_a_miss(id_error, gm_error):
    assert len(misses(nominal_errors(id_error, gm_error))) == 1


@pytest.mark.parametrize("id_error, gm_error", [(0.0499, -0.0499), (-0.0499, 0.0499)])
def test_error_just_inside_the_bound_passes(id_error, gm_error):
    assert misses(nominal_errors(id_error, gm_error)) == []


def test_an_error_that_is_not_a_number_is_a_miss():
    assert len(misses(nominal_errors(float("nan"), 0.0))) == 1


@pytest.mark.parametrize("order", [("ss_0c", "ff_85c"), ("ff_85c", "ss_0c")])
def test_worst_corners_follow_the_values(order):
    larger, smaller = order
    errors = {corner: (0.01, -0.01) for corner in CORNERS}
    errors[NOMINAL] = (0.2, 0.2)
    errors[larger] = (0.02, -0.09)
    errors[smaller] = (0.08, 0.03)
    assert worst_corners(errors) == [larger, smaller]


def test_worst_corners_need_two_corners():
    with pytest.raises(CheckError):
        worst_corners({NOMINAL: (0.0, 0.0), "ss_0c": (0.0, 0.0)})


def test_missing_fresh_figure_fails():
    text = "fresh M9 id = 4.4e-07\nfresh M9 gm = 1.07e-05\nfresh M1 id = 2.2e-07\n"
    with pytest.raises(CheckError, match="M1 gm missing"):
        parse_fresh(text, ["M9", "M1"], "ss_0c")


def test_drawn_finger_count_must_match():
    devices = parse_devices(DEVICE_TEXT)
    cells = {"ota_m9": [
        "XD1 DA S DA B sky130_fd_pr__nfet_01v8_lvt W=10 L=4 ad=2.85 pd=20.57 as=1.4 ps=10.28".split(),
        "XA1 DA GA S B sky130_fd_pr__nfet_01v8_lvt W=10 L=4 ad=1.4 pd=10.28 as=1.4 ps=10.28".split(),
    ]}
    with pytest.raises(CheckError, match="1 fingers drawn, 2 printed"):
        drawn_fingers(cells, "M9", devices["M9"])


if __name__ == "__main__":
    import os
    import pathlib
    import tempfile

    with tempfile.TemporaryDirectory() as scratch:
        found_devices, found_errors = design_check(pathlib.Path(scratch), pathlib.Path(os.environ["PDK_ROOT"]))
    print(table(found_devices, found_errors), end="")
