# ----------------------------------------------------------------------------
# test_junction.py   junction and terminal currents against ngspice
# ----------------------------------------------------------------------------

import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, TILES, figures_of, ngspice

sys.path.insert(0, str(ROOT / "lut"))
import junction as generator  # noqa: E402
import sweep  # noqa: E402

LUT = ROOT / "lut"
GMIN = float(sweep.GMIN)

# The table's own diffusion, and a 3.75 um finger on a column shared by two
# fingers, which takes half of the column's area and perimeter
TABLE_DIFFUSION = {"w": 10, "ad": 2.9, "pd": 20.58, "as": 2.9, "ps": 20.58}
FINGER = {"w": 3.75, "ad": 0.525, "pd": 4.03, "as": 0.525, "ps": 4.03}

LIMIT = 0.02


def within_limit(found, fresh):
    return abs(found / fresh - 1) <= LIMIT


def tiles(*args):
    return subprocess.run([str(TILES), *map(str, args)], capture_output=True, text=True, timeout=60)


def printed(run):
    assert run.returncode == 0, run.stderr
    return {name: values[0] for name, values in figures_of(run.stdout).items()}


def words(values):
    return [f"{name}={value}" for name, value in values.items()]


def kit_line(pdk_root, corner):
    process, temp = sweep.CORNERS[corner]
    return (f".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice {process}\n"
            f".temp {temp}\n.options gmin={sweep.GMIN}\n")


def size_text(drawn, l_um):
    return (f"W={drawn['w']:g} L={l_um:g} nf=1 as={drawn['as']:g} ad={drawn['ad']:g} "
            f"ps={drawn['ps']:g} pd={drawn['pd']:g}")


# ----------------------------------------------------------------------------
# A fourth geometry from the three densities
# ----------------------------------------------------------------------------

BIASES = (0.3, 0.45)


def finger_fresh(folder, pdk_root, device, corner):
    """Junction current of the finger's source at each bias of BIASES, gmin
    taken out as the tables take it out."""
    well = "b" if device == "n" else "w"
    source = "vj b 0 0" if device == "n" else "vj 0 w 0"
    name = f"m.xfinger.msky130_fd_pr__{device}fet_01v8_lvt"
    deck = (f"finger junction\n{kit_line(pdk_root, corner)}"
            f"xfinger 0 0 0 {well} sky130_fd_pr__{device}fet_01v8_lvt {size_text(FINGER, 1)}\n"
            f"{source}\n.control\n"
            f"foreach bias {' '.join(map(str, BIASES))}\n  alter vj dc = $bias\n  op\n"
            f"  let current = @{name}[ibs]\n  print current\nend\n.endc\n.end\n")
    (folder / "finger.sp").write_text(deck)
    run = ngspice(folder, "finger.sp")
    assert run.returncode == 0, run.stderr
    sweep.check_log(run.stdout + run.stderr, "finger.sp")
    currents = figures_of(run.stdout).get("current", [])
    assert len(currents) == len(BIASES), run.stdout
    return [current - GMIN * bias for current, bias in zip(currents, BIASES)]


@pytest.mark.parametrize("corner", ["ss_0c", "ff_85c"])
@pytest.mark.parametrize("device", ["n", "p"])
def test_finger_junction_from_the_densities(built, pdk_root, tmp_path, device, corner):
    fresh = finger_fresh(tmp_path, pdk_root, device, corner)
    for bias, expected in zip(BIASES, fresh):
        found = printed(tiles("junction", LUT / f"{device}fet_01v8_lvt_{corner}.jun", f"vj={bias}",
                              "w=3.75", "area=0.525", "perimeter=4.03"))["current"]
        print(f"{device}fet {corner} vj {bias} V: densities {found:.4g} A, fresh {expected:.4g} A, "
              f"{found / expected - 1:+.3%}")
        assert within_limit(found, expected)


# ----------------------------------------------------------------------------
# Terminal currents against a fresh operating point
# ----------------------------------------------------------------------------

def terminal_fresh(folder, pdk_root, device, corner, drawn, bias):
    """Drain, source and bulk currents of one device, counted as the sizing
    library counts them (in the direction of the channel current)."""
    sizes = size_text(drawn, bias["l_um"])
    if device == "n":
        body = (f"x1 d g s b sky130_fd_pr__nfet_01v8_lvt {sizes}\n"
                f"vs s 0 0\nvg g 0 {bias['vgs']}\nvd d 0 {bias['vds']}\nvb b 0 {-bias['vsb']}\n")
        currents = "let drain = -i(vd)\nlet source = i(vs)\nlet bulk = -i(vb)\n"
    else:
        body = (f"x1 d g s g sky130_fd_pr__pfet_01v8_lvt {sizes}\n"
                f"vs s 0 0\nvg 0 g {bias['vsg']}\nvd 0 d {bias['vsd']}\n")
        currents = "let drain = -i(vd)\nlet source = -i(vs)\nlet bulk = -i(vg)\n"
    deck = (f"terminal currents\n{kit_line(pdk_root, corner)}{body}.control\nop\n{currents}"
            "print drain source bulk\n.endc\n.end\n")
    (folder / "terminal.sp").write_text(deck)
    run = ngspice(folder, "terminal.sp")
    assert run.returncode == 0, run.stderr
    sweep.check_log(run.stdout + run.stderr, "terminal.sp")
    figures = figures_of(run.stdout)
    for name in ("drain", "source", "bulk"):
        assert len(figures.get(name, [])) == 1, f"{name} not printed"
    return {name: values[0] for name, values in figures.items()}


def terminal_query(device, corner, drawn, bias):
    name = f"{device}fet_01v8_lvt_{corner}"
    return printed(tiles("terminal", LUT / f"{name}.lut", LUT / f"{name}.jun",
                         *words(drawn), *words(bias)))


# The drain junction forward by 0.35 V at sf_85c takes 35 % of the
# channel current out of the drain terminal
REVIEW = ("n", "sf_85c", TABLE_DIFFUSION, {"l_um": 2, "vgs": 0.15, "vds": 0.1, "vsb": -0.45})

# The pfet with its well on its gate: both junctions forward
LOAD = ("p", "fs_85c", TABLE_DIFFUSION, {"l_um": 1, "vsg": 0.45, "vsd": 0.1})

# The input device M9 of the bias range note at its VBN of fs_0c, 4 um,
# drawn as 3.75 um fingers on shared columns
INPUT = ("n", "fs_0c", FINGER, {"l_um": 4, "vgs": 0.3, "vds": 0.3, "vsb": -0.5})

POINTS = {"review": REVIEW, "load": LOAD, "input": INPUT}


@pytest.fixture(scope="module")
def fresh_points(pdk_root, tmp_path_factory):
    """Fresh operating point of each point, run once for its three terminals."""
    found = {}

    def fresh(name):
        if name not in found:
            device, corner, drawn, bias = POINTS[name]
            folder = tmp_path_factory.mktemp(name)
            found[name] = terminal_fresh(folder, pdk_root, device, corner, drawn, bias)
        return found[name]
    return fresh


def compare(fresh_points, name, terminal):
    """The library's current at a terminal of a point and the fresh one."""
    device, corner, drawn, bias = POINTS[name]
    fresh = fresh_points(name)
    found = terminal_query(device, corner, drawn, bias)
    width = drawn["w"]
    print(f"{device}fet {corner} {bias}: {terminal} {found[terminal] / width:.4g} A/um, fresh "
          f"{fresh[terminal] / width:.4g} A/um, {found[terminal] / fresh[terminal] - 1:+.3%}; "
          f"channel {found['channel'] / width:.4g} A/um")
    return found[terminal], fresh[terminal]


@pytest.mark.parametrize("terminal", ["drain", "source", "bulk"])
def test_review_point_against_fresh_op(built, fresh_points, terminal):
    assert fresh_points("review")["drain"] / 10 == pytest.approx(5.14e-9, rel=0.005)
    assert within_limit(*compare(fresh_points, "review", terminal))


@pytest.mark.parametrize("terminal", ["drain", "source", "bulk"])
def test_pfet_point_against_fresh_op(built, fresh_points, terminal):
    assert within_limit(*compare(fresh_points, "load", terminal))


# Listed misses (doc/misses.md): the channel current per um of a 3.75 um
# finger, in another width bin of the model, is far below the 10 um table's
@pytest.mark.parametrize("terminal", [
    pytest.param("drain", marks=pytest.mark.xfail(
        reason="listed miss: channel current of a 3.75 um finger against the 10 um table", strict=False)),
    pytest.param("source", marks=pytest.mark.xfail(
        reason="listed miss: channel current of a 3.75 um finger against the 10 um table", strict=False)),
    "bulk",
])
def test_input_device_finger_against_fresh_op(built, fresh_points, terminal):
    assert within_limit(*compare(fresh_points, "input", terminal))


def test_limit_holds_in_both_directions():
    assert not within_limit(1.021, 1.0) and not within_limit(0.979, 1.0)
    assert within_limit(1.019, 1.0) and within_limit(0.981, 1.0)
    assert not within_limit(-1.0, 1.0)


def test_fresh_op_fails_on_a_missing_figure(pdk_root, tmp_path, monkeypatch):
    monkeypatch.setattr(sys.modules[__name__], "figures_of", lambda text: {"drain": [1.0]})
    device, corner, drawn, bias = REVIEW
    with pytest.raises(AssertionError, match="source not printed"):
        terminal_fresh(tmp_path, pdk_root, device, corner, drawn, bias)


# ----------------------------------------------------------------------------
# Edges, missing and garbled junction tables
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("vj, answered", [(0.6, True), (0.601, False), (-0.65, True), (-0.651, False)])
def test_junction_axis_edges(built, vj, answered):
    run = tiles("junction", LUT / "nfet_01v8_lvt_tt_27c.jun", f"vj={vj}")
    if answered:
        assert run.returncode == 0, run.stderr
    else:
        assert run.returncode == 2 and f"vj = {vj} is off the grid of -0.65 to 0.6" in run.stderr


def test_terminal_at_the_reverse_edge_of_the_drain_junction(built):
    # vsb 0.05 V and vds 0.6 V put the drain junction at -0.65 V
    found = terminal_query("n", "tt_27c", TABLE_DIFFUSION,
                           {"l_um": 1, "vgs": 0.3, "vds": 0.6, "vsb": 0.05})
    assert found["drain_junction"] < 0 < found["drain"]


def terminal_with_junction(path):
    name = "nfet_01v8_lvt_tt_27c"
    return tiles("terminal", LUT / f"{name}.lut", path, *words(TABLE_DIFFUSION),
                 "l_um=1", "vgs=0.3", "vds=0.3", "vsb=-0.3")


def test_missing_junction_table_is_refused(built, tmp_path):
    run = terminal_with_junction(tmp_path / "nfet_01v8_lvt_tt_27c.jun")
    assert run.returncode == 2 and "cannot read" in run.stderr


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[:20] + [" ".join(lines[20].split()[:3])] + lines[21:], "line 21: 3 fields"),
    (lambda lines: [line for line in lines if not line.startswith("# dw_um")], "dw_um is missing"),
    (lambda lines: lines[:20] + lines[21:], "grid point(s) missing"),
    (lambda lines: lines[:20] + [lines[20].replace("e-", "e_", 1)] + lines[21:], "is not a number"),
])
def test_garbled_junction_table_is_refused(built, tmp_path, damage, message):
    lines = (LUT / "nfet_01v8_lvt_tt_27c.jun").read_text().splitlines()
    path = tmp_path / "nfet_01v8_lvt_tt_27c.jun"
    path.write_text("\n".join(damage(lines)) + "\n")
    run = terminal_with_junction(path)
    assert run.returncode == 2 and message in run.stderr, run.stderr
    shutil.copy(LUT / "nfet_01v8_lvt_tt_27c.jun", path)
    assert terminal_with_junction(path).returncode == 0


# ----------------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------------

def synthetic_columns(junction, sizes, dw=0.052, bend=0.0, unlike=None):
    """Sweep columns of diffusions that follow the model's junction form,
    with `bend` adding a constant per diffusion from 0.2 V up, inside the
    width fit's window."""
    bias = np.array(generator.JUNCTION_MV) / 1000
    shape = np.expm1(bias / 0.035)
    columns = {"scale": bias, junction.node: bias if junction.node == "b" else -bias}
    for name, (width, area, perimeter) in sizes.items():
        current = (2e-15 * area + 4e-16 * (perimeter - width + dw) + 1e-17 * (width - dw)) * shape
        current = current + GMIN * bias + bend * (bias > 0.2) * shape
        prefix = f"@m.{name}.msky130_fd_pr__{junction.device}"
        columns[f"{prefix}[ibs]"] = current
        columns[f"{prefix}[ibd]"] = current * (1.01 if name == unlike else 1)
    return columns


def committed_sizes(junction):
    return generator.diffusions(junction.deck.read_text(), junction.deck)


@pytest.mark.parametrize("device, node", [("nfet_01v8_lvt", "b"), ("pfet_01v8_lvt", "w")])
def test_generator_separates_the_parts(device, node):
    junction = generator.Junction(device, "tt_27c")
    assert junction.node == node
    sizes = committed_sizes(junction)
    bias, values, dw = generator.junction_rows(junction, synthetic_columns(junction, sizes), sizes, "synthetic")
    assert dw == 0.052
    assert list(bias) == list(generator.JUNCTION_MV)
    forward = bias > 0
    shape = np.expm1(bias[forward] / 1000 / 0.035)
    np.testing.assert_allclose(values[forward] / shape[:, None], [[2e-15, 4e-16, 1e-17]] * forward.sum(),
                               rtol=1e-6)


def test_generator_reads_the_deck_sizes():
    sizes = committed_sizes(generator.Junction("nfet_01v8_lvt", "ss_0c"))
    assert sizes == {"xbase": (10, 2.9, 20.58), "xarea": (10, 5.8, 20.58),
                     "xside": (10, 2.9, 30.58), "xwide": (20, 2.9, 20.58)}


def test_generator_rejects_a_deck_that_cannot_separate():
    text = generator.Junction("nfet_01v8_lvt", "tt_27c").deck.read_text()
    with pytest.raises(sweep.SweepError, match="3 device lines"):
        generator.diffusions(text.replace("xwide", "* xwide"), "deck")
    with pytest.raises(sweep.SweepError, match="drain unlike its source"):
        generator.diffusions(text.replace("ad=5.8", "ad=5.9"), "deck")
    junction = generator.Junction("nfet_01v8_lvt", "tt_27c")
    sizes = committed_sizes(junction)
    sizes["xwide"] = (10, 2.9, 40.58)
    with pytest.raises(sweep.SweepError, match="three diffusions of one width"):
        generator.junction_rows(junction, synthetic_columns(junction, sizes), sizes, "synthetic")


def test_generator_rejects_a_wandering_junction_width():
    junction = generator.Junction("nfet_01v8_lvt", "tt_85c")
    sizes = committed_sizes(junction)
    columns = synthetic_columns(junction, sizes, bend=4e-18)
    with pytest.raises(sweep.SweepError, match="junction width offset spreads"):
        generator.junction_rows(junction, columns, sizes, "synthetic")


def test_generator_rejects_unlike_source_and_drain():
    junction = generator.Junction("pfet_01v8_lvt", "ff_0c")
    sizes = committed_sizes(junction)
    with pytest.raises(sweep.SweepError, match="xarea carries unlike source and drain"):
        generator.junction_rows(junction, synthetic_columns(junction, sizes, unlike="xarea"),
                                sizes, "synthetic")


def test_generator_rejects_a_missing_bias_and_vector():
    junction = generator.Junction("nfet_01v8_lvt", "tt_27c")
    sizes = committed_sizes(junction)
    columns = synthetic_columns(junction, sizes)
    short = {name: np.delete(values, 5) for name, values in columns.items()}
    with pytest.raises(sweep.SweepError, match="1 junction biases missing, first -600 mV"):
        generator.junction_rows(junction, short, sizes, "synthetic")
    del columns["@m.xside.msky130_fd_pr__nfet_01v8_lvt[ibd]"]
    with pytest.raises(sweep.SweepError, match=r"no vector .*xside.*\[ibd\]"):
        generator.junction_rows(junction, columns, sizes, "synthetic")


def test_generator_output_reads_back(built, tmp_path):
    junction = generator.Junction("pfet_01v8_lvt", "sf_85c")
    sizes = committed_sizes(junction)
    bias, values, dw = generator.junction_rows(junction, synthetic_columns(junction, sizes, dw=0),
                                               sizes, "synthetic")
    path = tmp_path / f"{junction.name}.jun"
    path.write_text(generator.junction_text(junction, sizes, bias, values, dw, "ngspice-45"))
    found = printed(tiles("junction", path, "vj=0.4"))
    expected = np.expm1(0.4 / 0.035) * np.array([2e-15, 4e-16, 1e-17])
    np.testing.assert_allclose([found["j_area"], found["j_perimeter"], found["j_gate"]], expected,
                               rtol=1e-3)
