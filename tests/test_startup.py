# ----------------------------------------------------------------------------
# test_startup.py   startup and powerdown benches
# ----------------------------------------------------------------------------

import importlib.util
import math

import pytest

from conftest import ROOT, figures_of, ngspice, run_bench_deck

_spec = importlib.util.spec_from_file_location("servo", ROOT / "benches/servo/servo.py")
servo = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(servo)

STARTUP = ROOT / "benches/startup.sp"
POWERDOWN = ROOT / "benches/powerdown.sp"
CASES = ROOT / "tests/cases"
NETLIST = ROOT / "build/spice/ota.spice"

LOADS = "foreach load 1e-18 10p"
LOADS_SWAPPED = "foreach load 10p 1e-18"
RUN_FIGURES = ("settle_us_unloaded", "settle_us_loaded")

# The EN ramp of 10 ns delays a stand-in's lag by about 5 ns, and the
# solver's steps of at most 100 ns add well under 0.1 %.
LAG_TOLERANCE = 0.005

# Known draw of powerdown_load.sp
DRAW_NA = 12.5
IREF_NA = 27.5

# Hand estimate of the start-up
CL = 2e-12
OUT_SWING = 0.3


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_stand_in(folder, bench, cells):
    """A bench at 0.6 V and 27 C with a stand-in for ota in front of it. The
    kit's models are left out because the stand-ins hold none of its
    devices."""
    lines = bench.read_text().splitlines()
    (folder / "bench.sp").write_text("\n".join([lines[0], ".param vdd=0.6", ".temp 27", *cells, *lines[1:]]) + "\n")
    run = ngspice(folder, "bench.sp")
    return run, figures_of(run.stdout)


def swapped_copy(folder):
    """The startup bench with its loaded run first."""
    text = STARTUP.read_text()
    lines = [line.strip() for line in text.splitlines()]
    assert lines.count(LOADS) == 1, f"the startup bench has no single line '{LOADS}'"
    path = folder / "startup_swapped.sp"
    path.write_text(text.replace(LOADS, LOADS_SWAPPED))
    return path


def lag(tau_unloaded, tau_loaded, offset=0.0):
    return [f".param tau_unloaded={tau_unloaded} tau_loaded={tau_loaded} offset={offset}",
            f".include {CASES / 'startup_lag.sp'}"]


def single(figures, name):
    values = figures.get(name, [])
    assert len(values) == 1, f"{name} printed {len(values)} times"
    return values[0]


def settle_figures(run, figures):
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return {name: single(figures, name) for name in ("settle_us", *RUN_FIGURES)}


def assert_void(run, figures, name="settle_us"):
    assert run.returncode != 0, f"exit 0 with {figures}"
    assert name not in figures


# ----------------------------------------------------------------------------
# Measure on stand-ins
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("tau", [0.5e-6, 2e-6, 5e-6], ids=["0.5us", "2us", "5us"])
def test_lag_settles_in_tau_ln100(tmp_path, tau):
    run, figures = run_stand_in(tmp_path, STARTUP, lag(tau, tau))
    found = settle_figures(run, figures)
    expected = 1e6 * tau * math.log(100)
    print(f"\ntau {1e6 * tau:g} us: settle_us {found['settle_us']:.5f} against {expected:.5f}")
    for name, value in found.items():
        assert value == pytest.approx(expected, rel=LAG_TOLERANCE), name


@pytest.mark.parametrize("offset", [0.04, -0.04], ids=["40mV_high", "40mV_low"])
def test_output_off_input_voids_the_run(tmp_path, offset):
    run, figures = run_stand_in(tmp_path, STARTUP, lag(2e-6, 2e-6, offset))
    assert_void(run, figures)
    assert "more than 30 mV from INP" in run.stdout


def test_output_inside_30_mv_is_measured(tmp_path):
    run, figures = run_stand_in(tmp_path, STARTUP, lag(2e-6, 2e-6, 0.02))
    assert settle_figures(run, figures)["settle_us"] > 0


# A ringing of 9 mV at 1 MHz that ends the run at a zero crossing, inside
# the band, still leaves the band in the run's last 5 us.
RINGING = [
    pytest.param(30.25 / 30e-6, id="peak_at_end"),
    pytest.param(1e6, id="zero_at_end"),
]


@pytest.mark.parametrize("ring_hz", RINGING)
def test_sustained_ringing_voids_the_run(tmp_path, ring_hz):
    cells = [f".param ring_hz={ring_hz:.9g}", f".include {CASES / 'startup_ringing.sp'}"]
    run, figures = run_stand_in(tmp_path, STARTUP, cells)
    print(f"\nring_hz {ring_hz:.7g}: exit {run.returncode}, settle_us {figures.get('settle_us')}")
    assert_void(run, figures)


# ----------------------------------------------------------------------------
# Netlists that must fail
# ----------------------------------------------------------------------------

def broken_netlist(folder, source, change):
    text = source.read_text()
    path = folder / f"{change}.sp"
    if change == "missing":
        return path
    if change == "cut":
        text = text[:text.index(".ends")]
    elif change == "renamed":
        text = text.replace(".subckt ota ", ".subckt ota_x ").replace(".ends ota", ".ends ota_x")
    elif change == "empty":
        text = ""
    elif change == "extra_value":
        text = text.replace("1meg\n", "1meg 2meg xyz\n", 1)
    path.write_text(text)
    return path


CHANGES = ["missing", "empty", "cut", "renamed", "extra_value"]


@pytest.mark.parametrize("change", CHANGES)
def test_broken_netlist_fails_startup(tmp_path, change):
    path = broken_netlist(tmp_path, CASES / "startup_lag.sp", change)
    run, figures = run_stand_in(tmp_path, STARTUP, [lag(2e-6, 2e-6)[0], f".include {path}"])
    assert_void(run, figures)
    assert not any(name in figures for name in RUN_FIGURES)


@pytest.mark.parametrize("change", CHANGES)
def test_broken_netlist_fails_powerdown(tmp_path, change):
    path = broken_netlist(tmp_path, CASES / "powerdown_load.sp", change)
    run, figures = run_stand_in(tmp_path, POWERDOWN, [f".include {path}"])
    assert_void(run, figures, "ipd_na")


# ----------------------------------------------------------------------------
# Power-down current on a stand-in
# ----------------------------------------------------------------------------

def test_powerdown_reads_the_known_draw(tmp_path):
    run, figures = run_stand_in(tmp_path, POWERDOWN, [f".include {CASES / 'powerdown_load.sp'}"])
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    found = single(figures, "ipd_na")
    print(f"\nipd_na {found:.6g} against {DRAW_NA + IREF_NA:g}")
    assert found == pytest.approx(DRAW_NA + IREF_NA, rel=1e-3)


# ----------------------------------------------------------------------------
# Later of the two runs
# ----------------------------------------------------------------------------

# Each run's figures are taken from its own plot, so the order of the
# deck's two runs must not matter.
ORDERS = [
    pytest.param(("unloaded", "loaded"), id="as_written"),
    pytest.param(("loaded", "unloaded"), id="swapped"),
]
EN_EDGE = 1e-6


def bench_of(folder, loads):
    return STARTUP if loads == ("unloaded", "loaded") else swapped_copy(folder)


def own_figures(figures, loads):
    """Each run's settling time from its own 'entry' measure, which the
    bench prints once a run, in the order of its foreach line."""
    entries = figures.get("entry", [])
    assert len(entries) == 2, f"entry printed {len(entries)} times"
    return {f"settle_us_{load}": 1e6 * (entry - EN_EDGE) for load, entry in zip(loads, entries)}


def assert_later_run_kept(found, own):
    print("\n" + ", ".join(f"{name} {value:.4f}" for name, value in found.items())
          + "; runs' own " + ", ".join(f"{name} {value:.4f}" for name, value in own.items()))
    for name, value in own.items():
        assert found[name] == pytest.approx(value, rel=1e-5), name
    assert found["settle_us"] == pytest.approx(max(own.values()), rel=1e-5)


@pytest.mark.parametrize("loads", ORDERS)
@pytest.mark.parametrize("taus", [(2e-6, 4e-6), (4e-6, 2e-6)], ids=["loaded_later", "unloaded_later"])
def test_later_run_is_kept_on_stand_in(tmp_path, loads, taus):
    run, figures = run_stand_in(tmp_path, bench_of(tmp_path, loads), lag(*taus))
    found = settle_figures(run, figures)
    own = own_figures(figures, loads)
    for name, tau in zip(RUN_FIGURES, taus):
        assert own[name] == pytest.approx(1e6 * tau * math.log(100), rel=LAG_TOLERANCE), name
    assert_later_run_kept(found, own)


@pytest.fixture(scope="module")
def ota_runs(pdk_root, built, tmp_path_factory):
    """The startup bench at tt_27c on the OTA in both orders of its runs."""
    assert NETLIST.is_file(), f"no netlist {NETLIST}"
    runs = {}
    for loads in (("unloaded", "loaded"), ("loaded", "unloaded")):
        folder = tmp_path_factory.mktemp("startup_" + "_".join(loads))
        runs[loads] = run_bench_deck(folder, pdk_root, bench_of(folder, loads), [f".include {NETLIST}"])
    return runs


@pytest.mark.parametrize("loads", ORDERS)
def test_later_run_is_kept_on_ota(ota_runs, loads):
    run, figures = ota_runs[loads]
    assert_later_run_kept(settle_figures(run, figures), own_figures(figures, loads))


# ----------------------------------------------------------------------------
# Hand estimate at tt_27c
# ----------------------------------------------------------------------------

def stage2_names(text):
    """ngspice names of stage 2's mirror output fingers and of the Cc units
    on OUT."""
    cells = servo.opcheck.read_cells(text)
    instances = {words[0]: words for words in cells["ota_core"][1]}
    mirror, cc = instances.get("xm1s"), instances.get("xcc")
    assert mirror and mirror[-1] == "ota_m1s" and mirror[1] == "out", "no ota_m1s with its drain A on OUT"
    assert cc and cc[-1] == "ota_cc" and cc[2] == "out", "no ota_cc with its bottom plate A on OUT"

    ports = cells["ota_m1s"][0]
    fingers = [words for words in cells["ota_m1s"][1] if words[1:3] == [ports[0], ports[2]]]
    ports = cells["ota_cc"][0]
    units = [words for words in cells["ota_cc"][1] if words[1:3] == ports[:2]]
    assert fingers and units
    currents = [f"@m.xdut.xcore.xm1s.{words[0]}.m{words[5]}[id]" for words in fingers]
    capacitors = [f"@c.xdut.xcore.xcc.{words[0]}.c1[capacitance]" for words in units]
    return currents, capacitors


def stage2_figures(folder, pdk_root):
    currents, capacitors = stage2_names(NETLIST.read_text())
    bench = folder / "stage2.sp"
    bench.write_text("\n".join([
        "stage 2 current and Cc of the OTA as a unity-gain buffer",
        "vdd  vdd  0 {vdd}",
        "vref ref  0 {vdd}",
        "ven  en   0 {vdd}",
        "iref ref  iref 27.5n",
        "vinp inp  0 0.3",
        "xdut vdd 0 inp out out en iref vbn vnr vl ota",
        "cl   out  0 2p",
        ".control",
        "op",
        "let stage_two_current = abs(" + " + ".join(currents) + ")",
        "let cc_farad = " + " + ".join(capacitors),
        "print stage_two_current cc_farad",
        ".endc",
        ".end"]) + "\n")
    run, figures = run_bench_deck(folder, pdk_root, bench, [f".include {NETLIST}"])
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    return single(figures, "stage_two_current"), single(figures, "cc_farad")


def test_settle_time_against_hand_estimate(ota_runs, pdk_root, tmp_path):
    measured = settle_figures(*ota_runs[("unloaded", "loaded")])["settle_us"]

    # Slowest servo loop, rails unloaded
    loops = servo.run_corner(tmp_path / "servo", pdk_root, "tt_27c", NETLIST)
    unloaded = {loop: figures["ugf_hz"] for (loop, load), figures in loops.items() if load == "none"}
    assert unloaded and all(math.isfinite(value) for value in unloaded.values()), unloaded
    slowest = min(unloaded, key=unloaded.get)
    tau_slow = 1 / (2 * math.pi * unloaded[slowest])

    # Slew of OUT from VSS to INP
    current, cc = stage2_figures(tmp_path, pdk_root)
    slew = current / (CL + cc)
    estimate = 1e6 * (tau_slow + OUT_SWING / slew)

    print(f"\n{slowest} loop UGF {unloaded[slowest] / 1e3:.2f} kHz, tau {1e6 * tau_slow:.3f} us; "
          f"stage 2 {1e6 * current:.3f} uA, Cc {1e12 * cc:.3f} pF, slew {slew / 1e6:.3f} V/us")
    print(f"settle_us {measured:.3f} against an estimate of {estimate:.3f} us")
    assert estimate / 2 <= measured <= 2 * estimate
