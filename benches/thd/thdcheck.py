#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# thdcheck.py   thd.py against ngspice's fourier at tt_27c
# ----------------------------------------------------------------------------

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent.parent
NETLIST = ROOT / "build/spice/ota.spice"
DECK = ROOT / "benches/thd.sp"

sys.path.insert(0, str(HERE))
import thd  # noqa: E402

# The two figures may differ by 5 % of the lower one, in either order.
SHARE = 0.05

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FOURIER = re.compile(rf"^\s*No\. Harmonics:\s*(\d+),\s*THD:\s*({NUMBER})\s*%", re.MULTILINE)
FOURIER_TITLE = re.compile(r"^Fourier analysis for v\(out\):", re.MULTILINE)
SOLVER_ERROR = re.compile(r"^\s*(.*fatal|.*aborted|.*no convergence|.*timestep too small|.*transient op)",
                          re.IGNORECASE | re.MULTILINE)


class CheckError(Exception):
    pass


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

# The bench keeps the one period from 0.5 to 1.5 ms, and ngspice's fourier
# refuses a record of exactly one period ("wavelength longer than time
# span"), so the check keeps the record from 0.45 ms. fourier takes the last
# period of it, and thd.py is given that same period, cut from the record.
BENCH_TRAN = "tran 100n 1.5m 0.5m 100n"
BENCH_FINISH = "if finish < 1.49999e-3"
CHECK_TRAN = "tran 100n 1.5m 0.45m 100n"
LAST_PERIOD = "thd_last.txt"
FOURIER_LINES = ["set nfreqs = 11", "set fourgridsize = 20000", "fourier 1k v(out)"]


def deck_text(pdk_root, netlist=NETLIST, bench=None):
    """The thd bench at tt, 27 C and 0.6 V, as the sign-off runs tt_27c,
    from 0.45 ms, with ngspice's fourier before the record."""
    lines = (DECK.read_text() if bench is None else bench).splitlines()
    for old in (BENCH_TRAN, BENCH_FINISH, "linearize v(out)"):
        if sum(line.strip() == old for line in lines) != 1:
            raise CheckError(f"the thd bench has no single line '{old}'")
    changed = []
    for line in lines:
        if line.strip() == BENCH_TRAN:
            line = CHECK_TRAN
        elif line.strip() == "linearize v(out)":
            changed.extend(FOURIER_LINES)
        changed.append(line)
    return "\n".join([changed[0],
                      f".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice tt",
                      ".param vdd=0.6",
                      ".temp 27",
                      f".include {netlist}",
                      *changed[1:]]) + "\n"


def fourier_thd(text):
    """ngspice's THD of v(out), printed exactly once over harmonics 2 to 10."""
    error = SOLVER_ERROR.search(text)
    if error:
        raise CheckError(f"ngspice reported '{error.group(0).strip()}'")
    titles = FOURIER_TITLE.findall(text)
    found = FOURIER.findall(text)
    if len(titles) != 1 or len(found) != 1:
        raise CheckError(f"fourier of v(out) printed {len(titles)} titles and {len(found)} THD lines")
    count, value = found[0]
    if int(count) != thd.HARMONICS + 1:
        raise CheckError(f"fourier took {count} harmonics, not {thd.HARMONICS + 1}")
    value = float(value)
    if not math.isfinite(value):
        raise CheckError(f"fourier THD is {value}")
    return value


def last_period(source, target):
    """Writes the last period of a wrdata record, both ends included, as
    thd.py reads it; a record shorter than a period fails."""
    try:
        times, values = thd.read_waveform(source)
    except thd.CheckError as error:
        raise CheckError(str(error)) from None
    if len(times) < 2:
        raise CheckError(f"{source}: {len(times)} points, too few for a record")
    step = (times[-1] - times[0]) / (len(times) - 1)
    start = times[-1] - 1 / thd.FUNDAMENTAL
    if times[0] > start + thd.STEP_TOLERANCE * step:
        raise CheckError(f"{source}: the record is shorter than one period")
    keep = times >= start - thd.STEP_TOLERANCE * step
    lines = [" ".join(thd.HEADER)]
    lines += [f"{time:.12e} {value:.12e}" for time, value in zip(times[keep], values[keep])]
    pathlib.Path(target).write_text("\n".join(lines) + "\n")


def run(out, pdk_root, netlist=NETLIST):
    """Runs the bench once and returns thd.py's and fourier's THD in %."""
    if not netlist.is_file():
        raise CheckError(f"no netlist {netlist}; run 'make views' first")
    out.mkdir(parents=True, exist_ok=True)
    (out / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (out / "thd.sp").write_text(deck_text(pdk_root, netlist))
    result = subprocess.run(["ngspice", "-b", "thd.sp"], cwd=out, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (out / "run.log").write_text(log)
    if result.returncode != 0:
        raise CheckError(f"ngspice exited with {result.returncode}")
    last_period(out / thd.WAVEFORM, out / LAST_PERIOD)
    try:
        script = thd.analyse(out / LAST_PERIOD)["thd_pct"]
    except thd.CheckError as error:
        raise CheckError(str(error)) from None
    return script, fourier_thd(log)


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def agree(script, fourier):
    if not (math.isfinite(script) and math.isfinite(fourier)):
        return False
    lower = min(script, fourier)
    return lower > 0 and abs(script - fourier) <= SHARE * lower


def main(argv):
    parser = argparse.ArgumentParser(description="thd.py against ngspice's fourier at tt_27c")
    parser.add_argument("out", type=pathlib.Path)
    args = parser.parse_args(argv[1:])
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not (pathlib.Path(pdk_root) / "sky130A/libs.tech/combined").is_dir():
        print("thdcheck.py: PDK_ROOT does not hold sky130A", file=sys.stderr)
        return 1
    try:
        script, fourier = run(args.out, pdk_root)
    except CheckError as error:
        print(f"thdcheck.py: {error}", file=sys.stderr)
        return 1
    print(f"thd.py  {script:.4f} %")
    print(f"fourier {fourier:.4f} %")
    within = agree(script, fourier)
    print("agreement: " + ("pass" if within else "MISS"))
    return 0 if within else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
