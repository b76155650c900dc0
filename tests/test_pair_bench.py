# ----------------------------------------------------------------------------
# test_pair_bench.py   pair bench against pairs with a planted offset
# ----------------------------------------------------------------------------

import re
import subprocess

import pytest

CELLS = {"pair_s": "n", "pair_m": "n", "pair_l": "p"}
FIGURE = re.compile(r"^\s*([a-z_]+)\s*=\s*([-+0-9.eE]+)\s*$")


def stand_in(spice, flavour, offset_uv, side):
    """Schematic pair with a DC source of offset_uv in series with one gate.

    The diode-connected side then sits offset_uv higher at its drain too,
    and its output conductance takes back gds/gm of the offset, about one
    per cent here, so the bench reads slightly less than was planted.
    """
    lines = []
    for line in spice.read_text().splitlines():
        words = line.split()
        if words and words[0].startswith("X" + side):
            words[2] = "g_planted"
            line = " ".join(words)
        lines.append(line)
    gate = "G" + side
    if flavour == "n":
        planted = f"vplant {gate} g_planted {offset_uv}u"
    else:
        planted = f"vplant g_planted {gate} {offset_uv}u"
    lines.insert(-1, planted)
    return "\n".join(lines) + "\n"


def run_bench(root, pdk_root, tmp_path, offsets, drop=None):
    bench = (root / "benches/pair.sp").read_text().splitlines()
    deck = [bench[0],
            f".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice tt",
            ".param vdd=0.6",
            ".temp 27"]
    for cell, flavour in CELLS.items():
        if cell == drop:
            continue
        offset_uv, side = offsets.get(cell, (0, "A"))
        deck.append(stand_in(root / f"build/spice/{cell}.spice", flavour, offset_uv, side))
    deck.extend(bench[1:])
    (tmp_path / "bench.sp").write_text("\n".join(deck) + "\n")
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    run = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path,
                         capture_output=True, text=True, timeout=300)
    figures = {}
    for line in run.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return run, figures


@pytest.fixture(scope="module")
def clean(root, pdk_root, built, tmp_path_factory):
    return run_bench(root, pdk_root, tmp_path_factory.mktemp("clean"), {})


def test_matched_schematic_pair_reads_zero(clean):
    run, figures = clean
    assert run.returncode == 0, run.stderr
    for size in "sml":
        values = figures[f"{size}_dvgs_uv"]
        assert len(values) == 2
        # Only the shorted dummies' junction leakage is left
        assert all(0 <= v < 0.05 for v in values)
        assert len(figures[f"{size}_delta_uv"]) == 1


def test_vgs_is_printed_in_millivolts(clean):
    _, figures = clean
    # pair_s at 1 uA/um of an lvt NMOS, W/L = 20/1, sits near threshold
    assert 300 < figures["s_vgs_mv"][0] < 700


@pytest.mark.parametrize("cell,size", [("pair_s", "s"), ("pair_l", "l")])
def test_offset_just_past_the_limit(root, pdk_root, built, tmp_path, cell, size):
    _, figures = run_bench(root, pdk_root, tmp_path, {cell: (103, "A")})
    assert all(100 < v <= 103 for v in figures[f"{size}_dvgs_uv"])
    assert 100 < figures[f"{size}_delta_uv"][0] <= 103


def test_offset_just_under_the_limit(root, pdk_root, built, tmp_path):
    _, figures = run_bench(root, pdk_root, tmp_path, {"pair_m": (99, "A")})
    assert all(98 < v < 100 for v in figures["m_dvgs_uv"])


@pytest.mark.parametrize("cell,size", [("pair_s", "s"), ("pair_l", "l")])
def test_sign_follows_the_side(root, pdk_root, built, tmp_path, cell, size):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    _, on_a = run_bench(root, pdk_root, tmp_path / "a", {cell: (50, "A")})
    _, on_b = run_bench(root, pdk_root, tmp_path / "b", {cell: (50, "B")})
    assert 48.5 < on_a[f"{size}_delta_uv"][0] <= 50
    assert -50 <= on_b[f"{size}_delta_uv"][0] < -48.5
    assert on_a[f"{size}_dvgs_uv"] == pytest.approx(on_b[f"{size}_dvgs_uv"], abs=0.1)


def test_missing_cell_voids_the_run(root, pdk_root, built, tmp_path):
    run, figures = run_bench(root, pdk_root, tmp_path, {}, drop="pair_m")
    failed = run.returncode != 0 or re.search(r"error", run.stdout + run.stderr, re.I)
    assert failed
    assert "m_dvgs_uv" not in figures
