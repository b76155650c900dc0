# ----------------------------------------------------------------------------
# test_pair_bench.py   pair bench against pairs with a planted offset
# ----------------------------------------------------------------------------

import re

import numpy as np
import pytest

from conftest import ngspice, run_bench_deck

CELLS = {"pair_s": "n", "pair_m": "n", "pair_l": "p"}


def stand_in(spice, flavour, offset_uv, side, cap=None):
    """Schematic pair with a DC source of offset_uv in series with one gate.

    The diode-connected side then sits offset_uv higher at its drain too,
    and its output conductance takes back gds/gm of the offset, about one
    per cent here, so the bench reads slightly less than was planted.
    cap = (ff, side) adds a capacitor from that side's drain to ground.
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
    if cap:
        ff, cap_side = cap
        lines.insert(-1, f"cplant D{cap_side} 0 {ff}f")
    return "\n".join(lines) + "\n"


def run_bench(root, pdk_root, tmp_path, offsets, drop=None, caps=None):
    cells = []
    for cell, flavour in CELLS.items():
        if cell == drop:
            continue
        offset_uv, side = offsets.get(cell, (0, "A"))
        cap = (caps or {}).get(cell)
        cells.append(stand_in(root / f"build/spice/{cell}.spice", flavour, offset_uv, side, cap))
    return run_bench_deck(tmp_path, pdk_root, root / "benches/pair.sp", cells)


def run_both_sides(root, pdk_root, tmp_path, cell, offset_uv=0, cap_ff=0):
    """Figures with the same plant in side A of cell, then in side B."""
    readings = []
    for side in "AB":
        folder = tmp_path / side
        folder.mkdir()
        offsets = {cell: (offset_uv, side)} if offset_uv else {}
        caps = {cell: (cap_ff, side)} if cap_ff else None
        readings.append(run_bench(root, pdk_root, folder, offsets, caps=caps)[1])
    return readings


def shifts(base, on_a, on_b, figure):
    """Change of a figure from the matched reading, plant in A and in B."""
    return on_a[figure][0] - base[figure][0], on_b[figure][0] - base[figure][0]


@pytest.fixture(scope="module")
def clean(root, pdk_root, built, tmp_path_factory):
    return run_bench(root, pdk_root, tmp_path_factory.mktemp("clean"), {})


@pytest.mark.parametrize("size", ["s", "m", "l"])
def test_matched_schematic_pair_reads_zero(clean, size):
    run, figures = clean
    assert run.returncode == 0, run.stderr
    values = figures[f"{size}_dvgs_uv"]
    assert len(values) == 2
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
    on_a, on_b = run_both_sides(root, pdk_root, tmp_path, cell, offset_uv=50)
    assert 48.5 < on_a[f"{size}_delta_uv"][0] <= 50
    assert -50 <= on_b[f"{size}_delta_uv"][0] < -48.5
    assert on_a[f"{size}_dvgs_uv"] == pytest.approx(on_b[f"{size}_dvgs_uv"], abs=0.1)


def test_missing_cell_voids_the_run(root, pdk_root, built, tmp_path):
    run, figures = run_bench(root, pdk_root, tmp_path, {}, drop="pair_m")
    failed = run.returncode != 0 or re.search(r"error", run.stdout + run.stderr, re.I)
    assert failed
    assert "m_dvgs_uv" not in figures
    assert "m_dcap_ff" not in figures


@pytest.mark.parametrize("cell,size", [("pair_m", "m"), ("pair_l", "l")])
def test_planted_drain_capacitance_moves_the_sign(root, pdk_root, built, clean, tmp_path,
                                                  cell, size):
    _, base = clean
    on_a, on_b = run_both_sides(root, pdk_root, tmp_path, cell, cap_ff=20)
    assert len(base[f"{size}_dcap_ff"]) == 1
    rise, fall = shifts(base, on_a, on_b, f"{size}_dcap_ff")
    assert rise == pytest.approx(20, abs=1)
    assert fall == pytest.approx(-20, abs=1)


def test_dummy_drain_capacitance_against_hand_value(clean):
    # The real fingers put equal junctions on DA and DB, so pair_m's two
    # dummies make the difference: the overlap and gate-edge junction of
    # their four 5 um diffusion edges, and the drawn junction of both
    # dummies on DA, an end column (1.425 um2, 5.57 um away from the gate)
    # and half an inner column (0.7 um2, 0.28 um) each. Values of the kit's
    # nfet_01v8_lvt card at tt in fF/um and fF/um2: CGDO, CF, CGDL with
    # CKAPPAD at -0.3 V across the overlap, and CJSWGS, CJS and CJSWS with
    # their built-in voltages and grading, reverse biased by 0.3 V.
    cgdo, cf = 0.2393, 0.01
    cgdl = 0.0231 * (1 - (1 + 4 * 0.3 / 0.6) ** -0.5)
    cjswg = 0.1795 * (1 + 0.3 / 0.79644) ** -0.8
    cj = 1.210 * (1 + 0.3 / 0.7477) ** -0.42197
    cjsw = 0.0323 * (1 + 0.3 / 0.1) ** -0.001
    hand = 4 * 5.0 * (cgdo + cf + cgdl + cjswg) + 2 * (1.425 + 0.7) * cj + 2 * (5.57 + 0.28) * cjsw
    _, figures = clean
    assert figures["m_dcap_ff"][0] == pytest.approx(hand, rel=0.15)


def load_imbalance(root, pdk_root, tmp_path, corner, temp, current, leak=None):
    """Relative current difference of pair_l as a load with its body on its
    gates, at the gate voltage where side B carries current. leak = (side,
    amps) adds a current source from the supply into that side's drain."""
    planted = f"ileak vdd d{leak[0].lower()} {leak[1]}" if leak else ""
    deck = f"""pair_l as a load, body on gates
.lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice {corner}
.temp {temp}
.options reltol=1e-7 vntol=1e-10 abstol=1e-15
{(root / "build/spice/pair_l.spice").read_text()}
vdd  vdd 0 0.6
vx   vx  0 0.3
vda  da  0 0.3
vdb  db  0 0.3
xl   da db vx vx vdd vx pair_l
{planted}
.control
dc vx 0.55 0 -1m
wrdata load.txt i(vda) i(vdb)
.endc
.end
"""
    (tmp_path / "load.sp").write_text(deck)
    run = ngspice(tmp_path, "load.sp")
    assert run.returncode == 0, run.stderr
    data = np.loadtxt(tmp_path / "load.txt")
    ia, ib = data[:, 1], data[:, 3]
    index = int(np.argmin(np.abs(np.abs(ib) - current)))
    assert abs(ib[index]) == pytest.approx(current, rel=0.05)
    return (ia[index] - ib[index]) / ib[index]


@pytest.mark.parametrize("corner,temp", [("ff", 85), ("fs", 85)])
def test_dummies_draw_nothing_with_the_body_on_the_gates(root, pdk_root, built, tmp_path,
                                                         corner, temp):
    # 1 uA per side is 0.025 uA/um, the low end of a load's density
    imbalance = load_imbalance(root, pdk_root, tmp_path, corner, temp, 1e-6)
    assert abs(imbalance) < 1e-4


@pytest.mark.parametrize("side,sign", [("A", 1), ("B", -1)])
def test_load_imbalance_reads_a_planted_leak(root, pdk_root, built, tmp_path, side, sign):
    # 0.12 nA at 1 uA lies just past the bound of the case above
    imbalance = load_imbalance(root, pdk_root, tmp_path, "ff", 85, 1e-6, leak=(side, 0.12e-9))
    assert sign * imbalance == pytest.approx(1.2e-4, rel=0.05)
    assert abs(imbalance) > 1e-4


def test_load_imbalance_fails_on_a_garbled_cell(root, pdk_root, built, tmp_path):
    garbled = tmp_path / "root/build/spice"
    garbled.mkdir(parents=True)
    text = (root / "build/spice/pair_l.spice").read_text()
    (garbled / "pair_l.spice").write_text(text.replace(".ends", "* .ends"))
    with pytest.raises((AssertionError, OSError)):
        load_imbalance(tmp_path / "root", pdk_root, tmp_path, "ff", 85, 1e-6)
