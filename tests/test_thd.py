# ----------------------------------------------------------------------------
# test_thd.py   post script of the thd bench
# ----------------------------------------------------------------------------

import math
import os
import subprocess
import sys

import numpy
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches/thd"))
import thd  # noqa: E402

SCRIPT = ROOT / "benches/thd/thd.py"

OFFSET = 0.3
AMPLITUDE = 0.1
STEP = 1e-6


def record(periods=2, step=STEP, harmonic=None, share=0.0, phase=0.4):
    """A buffer's output from 1 ms on, its last point closing the record,
    with one harmonic planted at a share of the fundamental."""
    points = round(periods / (thd.FUNDAMENTAL * step)) + 1
    times = 1e-3 + step * numpy.arange(points)
    angle = 2 * math.pi * thd.FUNDAMENTAL * times
    values = OFFSET + AMPLITUDE * numpy.sin(angle)
    if harmonic:
        values += share * AMPLITUDE * numpy.sin(harmonic * angle + phase)
    return times, values


def write(folder, times, values, header=" time                v(out)             "):
    lines = [header] + [f" {time:.12e}  {value:.12e} " for time, value in zip(times, values)]
    path = folder / thd.WAVEFORM
    path.write_text("\n".join(lines) + "\n")
    return path


def run_script(folder, *args):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(SCRIPT), *args], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_pure_sine(tmp_path):
    result = thd.analyse(write(tmp_path, *record()))
    assert result["thd_pct"] < 0.01
    assert result["amplitudes"][0] == pytest.approx(AMPLITUDE, rel=1e-6)
    assert result["periods"] == 2


@pytest.mark.parametrize("harmonic", [2, 3])
@pytest.mark.parametrize("phase", [0.0, 0.4, 2.5])
def test_planted_harmonic(tmp_path, harmonic, phase):
    result = thd.analyse(write(tmp_path, *record(harmonic=harmonic, share=0.01, phase=phase)))
    assert abs(result["thd_pct"] - 1.0) <= 0.05


def test_harmonics_add_as_root_sum_square(tmp_path):
    times, values = record(periods=3)
    angle = 2 * math.pi * thd.FUNDAMENTAL * times
    values = values + 0.03 * AMPLITUDE * numpy.cos(2 * angle) + 0.04 * AMPLITUDE * numpy.sin(10 * angle)
    assert thd.analyse(write(tmp_path, times, values))["thd_pct"] == pytest.approx(5.0, abs=0.01)


def test_eleventh_harmonic_is_left_out(tmp_path):
    times, values = record()
    values = values + 0.01 * AMPLITUDE * numpy.sin(11 * 2 * math.pi * thd.FUNDAMENTAL * times)
    assert thd.analyse(write(tmp_path, times, values))["thd_pct"] < 0.01


def test_tone_off_the_harmonics_shows_in_the_residual(tmp_path):
    times, values = record(step=50e-9)
    values = values + 0.02 * numpy.sin(2 * math.pi * 0.7e6 * times)
    result = thd.analyse(write(tmp_path, times, values))
    assert result["residual_mv"] == pytest.approx(20.0, rel=0.05)
    assert result["thd_pct"] < 0.1


# ----------------------------------------------------------------------------
# Records that must fail
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(thd.CheckError):
        thd.analyse(tmp_path / thd.WAVEFORM)


@pytest.mark.parametrize("line", [
    " 1.0e-03  3.0e-01  3.0e-01 ",
    " 1.0e-03 ",
    " 1.0e-03  abc ",
    " 1.0e-03  3.0e-01 extra",
    "",
])
def test_garbled_line_fails(tmp_path, line):
    path = write(tmp_path, *record())
    lines = path.read_text().splitlines()
    lines[500] = line
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(thd.CheckError):
        thd.analyse(path)


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_value_not_finite_fails(tmp_path, value):
    times, values = record()
    path = write(tmp_path, times, values)
    lines = path.read_text().splitlines()
    lines[700] = f" {times[698]:.12e}  {value} "
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(thd.CheckError):
        thd.analyse(path)


@pytest.mark.parametrize("header", ["", " time v(inp) ", " 1.0e-03  3.0e-01 "])
def test_wrong_header_fails(tmp_path, header):
    with pytest.raises(thd.CheckError):
        thd.analyse(write(tmp_path, *record(), header=header))


def test_empty_file_fails(tmp_path):
    (tmp_path / thd.WAVEFORM).write_text("")
    with pytest.raises(thd.CheckError):
        thd.analyse(tmp_path / thd.WAVEFORM)


@pytest.mark.parametrize("shift", [0.05, -0.05])
def test_non_uniform_steps_fail(tmp_path, shift):
    times, values = record()
    times = times.copy()
    times[1000] += shift * STEP
    with pytest.raises(thd.CheckError, match="uniform"):
        thd.analyse(write(tmp_path, times, values))


def test_step_moved_inside_tolerance_passes(tmp_path):
    times, values = record()
    times = times.copy()
    times[1000] += 0.005 * STEP
    assert thd.analyse(write(tmp_path, times, values))["thd_pct"] < 0.01


@pytest.mark.parametrize("points", [1500, 2000, 2002, 2500])
def test_record_not_whole_periods_fails(tmp_path, points):
    times, values = record(periods=3)
    with pytest.raises(thd.CheckError, match="whole"):
        thd.analyse(write(tmp_path, times[:points], values[:points]))


def test_less_than_a_period_fails(tmp_path):
    times, values = record()
    with pytest.raises(thd.CheckError):
        thd.analyse(write(tmp_path, times[:600], values[:600]))


def test_too_few_points_fail(tmp_path):
    step = 1 / (thd.FUNDAMENTAL * (thd.MIN_POINTS_PER_PERIOD - 1))
    with pytest.raises(thd.CheckError, match="fewer"):
        thd.analyse(write(tmp_path, *record(step=step)))


def test_just_enough_points_pass(tmp_path):
    step = 1 / (thd.FUNDAMENTAL * thd.MIN_POINTS_PER_PERIOD)
    assert thd.analyse(write(tmp_path, *record(step=step)))["thd_pct"] < 0.01


def test_flat_output_fails(tmp_path):
    times, values = record()
    with pytest.raises(thd.CheckError, match="fundamental"):
        thd.analyse(write(tmp_path, times, numpy.full(len(times), OFFSET)))


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def test_command_prints_the_figures(tmp_path):
    write(tmp_path, *record(harmonic=3, share=0.01))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0].startswith("thd_pct = ")
    assert float(lines[0].split("=")[1]) == pytest.approx(1.0, abs=0.05)
    assert lines[1].startswith("residual_mv = ")


def test_command_reads_a_named_file(tmp_path):
    path = write(tmp_path, *record())
    result = run_script(tmp_path / "elsewhere", str(path))
    assert result.returncode == 0, result.stderr


def test_command_without_a_record_prints_no_figure(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "no waveform file" in result.stderr


def test_command_with_a_garbled_record_prints_no_figure(tmp_path):
    times, values = record()
    write(tmp_path, times[:1500], values[:1500])
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_command_without_a_run_folder_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""
