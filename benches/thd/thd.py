#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# thd.py   harmonic distortion of the thd bench's output
# ----------------------------------------------------------------------------

import argparse
import math
import os
import pathlib
import sys

import numpy

FUNDAMENTAL = 1e3
HARMONICS = 10
WAVEFORM = "thd_out.txt"
HEADER = ["time", "v(out)"]

# Ten points a cycle of the tenth harmonic at the least
MIN_POINTS_PER_PERIOD = 100

# Steps and the record's span are held to a hundredth of a step, far above
# the rounding of the 13 digits that wrdata prints.
STEP_TOLERANCE = 0.01

# An output that does not move has no THD to give.
MIN_FUNDAMENTAL = 1e-6


class CheckError(Exception):
    pass


# ----------------------------------------------------------------------------
# Waveform
# ----------------------------------------------------------------------------

def read_waveform(path):
    """Time and v(out) columns of a wrdata file with its header line."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CheckError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != HEADER:
        raise CheckError(f"{path}: first line is not the header '{' '.join(HEADER)}'")

    times = []
    values = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            time, value = (float(field) for field in fields)
        except ValueError:
            raise CheckError(f"{path}:{number}: not a time and a value: '{line.strip()}'") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise CheckError(f"{path}:{number}: value not finite: '{line.strip()}'")
        times.append(time)
        values.append(value)
    return numpy.array(times), numpy.array(values)


def whole_periods(times, values):
    """The samples of the record's whole periods, its last point left off
    because it repeats the phase of the first. Returns them with the count
    of periods."""
    if len(times) < 2:
        raise CheckError(f"{len(times)} points, too few for a record")
    steps = numpy.diff(times)
    step = (times[-1] - times[0]) / (len(times) - 1)
    if step <= 0 or numpy.max(numpy.abs(steps - step)) > STEP_TOLERANCE * step:
        raise CheckError(f"steps are not uniform: {numpy.min(steps):.6g} to {numpy.max(steps):.6g} s")

    span = times[-1] - times[0]
    periods = round(span * FUNDAMENTAL)
    if periods < 1 or abs(span - periods / FUNDAMENTAL) > STEP_TOLERANCE * step:
        raise CheckError(f"the record spans {span * FUNDAMENTAL:.6f} periods of {FUNDAMENTAL:g} Hz, "
                         "not a whole number")

    points = len(times) - 1
    if points < MIN_POINTS_PER_PERIOD * periods:
        raise CheckError(f"{points} points over {periods} periods, fewer than "
                         f"{MIN_POINTS_PER_PERIOD} a period")
    return times[:-1], values[:-1], periods


# ----------------------------------------------------------------------------
# Harmonics
# ----------------------------------------------------------------------------

def harmonics(times, values):
    """Complex amplitude of each harmonic 1 to HARMONICS, by projection of the
    whole periods on it. Index 0 holds the mean."""
    phase = 2 * math.pi * FUNDAMENTAL * (times - times[0])
    amplitudes = [numpy.mean(values) + 0j]
    for order in range(1, HARMONICS + 1):
        amplitudes.append(2 * numpy.mean(values * numpy.exp(-1j * order * phase)))
    return numpy.array(amplitudes)


def thd_pct(amplitudes):
    fundamental = abs(amplitudes[1])
    if fundamental < MIN_FUNDAMENTAL:
        raise CheckError(f"fundamental of {fundamental:.3g} V, the output does not follow the input")
    return 100 * math.sqrt(sum(abs(a) ** 2 for a in amplitudes[2:])) / fundamental


def residual(times, values, amplitudes):
    """Largest deviation of the record from its mean and harmonics, which
    shows what is not locked to the input, such as an oscillation."""
    phase = 2 * math.pi * FUNDAMENTAL * (times - times[0])
    fit = numpy.full(len(times), amplitudes[0].real)
    for order in range(1, HARMONICS + 1):
        fit += (amplitudes[order] * numpy.exp(1j * order * phase)).real
    return float(numpy.max(numpy.abs(values - fit)))


def analyse(path):
    times, values = read_waveform(path)
    times, values, periods = whole_periods(times, values)
    amplitudes = harmonics(times, values)
    return {"periods": periods,
            "amplitudes": numpy.abs(amplitudes[1:]),
            "thd_pct": thd_pct(amplitudes),
            "residual_mv": 1e3 * residual(times, values, amplitudes)}


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(description="THD of v(out) over the thd bench's whole periods")
    parser.add_argument("waveform", nargs="?", type=pathlib.Path,
                        help=f"wrdata file, by default $SIGNOFF_DIR/{WAVEFORM}")
    args = parser.parse_args(argv[1:])
    path = args.waveform
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR", "")
        if not folder:
            print("thd.py: no waveform given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 1
        path = pathlib.Path(folder) / WAVEFORM
    try:
        result = analyse(path)
    except CheckError as error:
        print(f"thd.py: {error}", file=sys.stderr)
        return 1
    print(f"thd_pct = {result['thd_pct']:.6g}")
    print(f"residual_mv = {result['residual_mv']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
