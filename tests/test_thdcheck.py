# ----------------------------------------------------------------------------
# test_thdcheck.py   thd.py against ngspice's fourier at tt_27c
# ----------------------------------------------------------------------------

import importlib.util
import math

import pytest

from conftest import ROOT

_spec = importlib.util.spec_from_file_location("thdcheck", ROOT / "benches/thd/thdcheck.py")
thdcheck = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(thdcheck)


# ----------------------------------------------------------------------------
# The two methods at tt_27c
# ----------------------------------------------------------------------------

def test_methods_agree_at_tt_27c(pdk_root, built, tmp_path):
    script, fourier = thdcheck.run(tmp_path, pdk_root)
    print()
    print(f"thd.py {script:.4f} %, fourier {fourier:.4f} %")
    assert thdcheck.agree(script, fourier), f"thd.py {script:.4f} % against fourier {fourier:.4f} %"


# ----------------------------------------------------------------------------
# Bound
# ----------------------------------------------------------------------------

def test_equal_figures_agree():
    assert thdcheck.agree(16.0, 16.0)


@pytest.mark.parametrize("other", [10.49, 9.53])
@pytest.mark.parametrize("order", ["script_off", "fourier_off"])
def test_inside_the_bound_agrees(other, order):
    pair = (other, 10.0) if order == "script_off" else (10.0, other)
    assert thdcheck.agree(*pair)


@pytest.mark.parametrize("other", [10.51, 9.52])
@pytest.mark.parametrize("order", ["script_off", "fourier_off"])
def test_just_past_the_bound_is_a_miss(other, order):
    pair = (other, 10.0) if order == "script_off" else (10.0, other)
    assert not thdcheck.agree(*pair)


@pytest.mark.parametrize("value", [math.nan, math.inf, 0.0])
@pytest.mark.parametrize("side", ["script", "fourier"])
def test_missing_or_zero_figure_is_a_miss(value, side):
    pair = (value, 10.0) if side == "script" else (10.0, value)
    assert not thdcheck.agree(*pair)


# ----------------------------------------------------------------------------
# Reading fourier
# ----------------------------------------------------------------------------

PRINTED = """No. of Data Rows : 52061
Fourier analysis for v(out):
  No. Harmonics: 11, THD: 16.2783 %, Gridsize: 20000, Interpolation Degree: 1

Harmonic Frequency   Magnitude   Phase       Norm. Mag   Norm. Phase
-------- ---------   ---------   -----       ---------   -----------
 0       0           0.300512    0           0           0
 1       1000        0.105561    -0.79       1           0
"""


def test_fourier_thd_is_read():
    assert thdcheck.fourier_thd(PRINTED) == 16.2783


@pytest.mark.parametrize("text", [
    "",
    PRINTED.replace("  No. Harmonics: 11, THD: 16.2783 %, Gridsize: 20000, Interpolation Degree: 1\n", ""),
    PRINTED.replace("16.2783", "-nan"),
    PRINTED.replace("No. Harmonics: 11", "No. Harmonics: 10"),
    PRINTED.replace("v(out)", "v(inp)"),
    PRINTED + PRINTED,
    PRINTED + "doAnalyses: TRAN:  Timestep too small; time = 0.000189395\n",
    PRINTED + "tran simulation(s) aborted\n",
])
def test_missing_or_garbled_fourier_fails(text):
    with pytest.raises(thdcheck.CheckError):
        thdcheck.fourier_thd(text)


def test_missing_netlist_fails(tmp_path, pdk_root):
    with pytest.raises(thdcheck.CheckError):
        thdcheck.run(tmp_path, pdk_root, netlist=tmp_path / "ota.spice")


# ----------------------------------------------------------------------------
# Check deck
# ----------------------------------------------------------------------------

def test_check_deck_keeps_more_than_a_period_with_fourier():
    lines = thdcheck.deck_text("/pdk").splitlines()
    assert thdcheck.CHECK_TRAN in lines and thdcheck.BENCH_TRAN not in lines
    assert thdcheck.BENCH_FINISH in lines
    assert lines.index("fourier 1k v(out)") < lines.index("linearize v(out)")


# ----------------------------------------------------------------------------
# Last period of the check's record
# ----------------------------------------------------------------------------

STEP = 50e-9


def write_record(path, start, stop, share=0.0, header="time v(out)"):
    """A 1 kHz sine with a third harmonic of the given share, on the check's
    grid from start to stop."""
    count = round((stop - start) / STEP)
    lines = [header]
    for index in range(count + 1):
        time = start + index * STEP
        phase = 2 * math.pi * 1e3 * time
        value = 0.3 + 0.1 * math.sin(phase) + share * 0.1 * math.sin(3 * phase + 0.4)
        lines.append(f"{time:.12e} {value:.12e}")
    path.write_text("\n".join(lines) + "\n")


def test_last_period_is_one_whole_period(tmp_path):
    write_record(tmp_path / "all.txt", 0.45e-3, 1.5e-3, share=0.01)
    thdcheck.last_period(tmp_path / "all.txt", tmp_path / "last.txt")
    found = thdcheck.thd.analyse(tmp_path / "last.txt")
    assert found["periods"] == 1
    assert abs(found["thd_pct"] - 1.0) < 0.05


def test_last_period_starts_a_period_before_the_end(tmp_path):
    write_record(tmp_path / "all.txt", 0.45e-3, 1.5e-3)
    thdcheck.last_period(tmp_path / "all.txt", tmp_path / "last.txt")
    times, _ = thdcheck.thd.read_waveform(tmp_path / "last.txt")
    assert abs(times[0] - 0.5e-3) < STEP / 10 and abs(times[-1] - 1.5e-3) < STEP / 10
    assert len(times) == 20001


@pytest.mark.parametrize("start", [0.55e-3, 0.5e-3 + 2 * STEP])
def test_record_shorter_than_a_period_fails(tmp_path, start):
    write_record(tmp_path / "all.txt", start, 1.5e-3)
    with pytest.raises(thdcheck.CheckError, match="shorter than one period"):
        thdcheck.last_period(tmp_path / "all.txt", tmp_path / "last.txt")


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(thdcheck.CheckError):
        thdcheck.last_period(tmp_path / "none.txt", tmp_path / "last.txt")
    write_record(tmp_path / "all.txt", 0.45e-3, 1.5e-3, header="time v(inp)")
    with pytest.raises(thdcheck.CheckError):
        thdcheck.last_period(tmp_path / "all.txt", tmp_path / "last.txt")
    (tmp_path / "short.txt").write_text("time v(out)\n1e-3 0.3\n")
    with pytest.raises(thdcheck.CheckError):
        thdcheck.last_period(tmp_path / "short.txt", tmp_path / "last.txt")


@pytest.mark.parametrize("old, new", [
    (thdcheck.BENCH_TRAN, "tran 50n 4m 1m 50n"),
    (thdcheck.BENCH_FINISH, "if finish < 3.99999e-3"),
    ("linearize v(out)", "linearize v(out) v(inp)"),
])
def test_bench_without_an_expected_line_fails(old, new):
    bench = thdcheck.DECK.read_text().replace(old, new)
    with pytest.raises(thdcheck.CheckError, match="no single line"):
        thdcheck.deck_text("/pdk", bench=bench)
