#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# loopcheck.py   Tian probe against Middlebrook injection
# ----------------------------------------------------------------------------

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
NETLIST = ROOT / "build/spice/ota.spice"
DECKS = {"tian": ROOT / "benches/loop.sp", "middlebrook": ROOT / "benches/loopcheck/middlebrook.sp"}

# Loop figures at 0.3 V input and how far the two methods may differ. The
# UGF bound is relative to the lower of the two figures, so it holds the
# same in either order.
FIGURES = ("gain_db", "ugf_mhz", "pm_deg")
GAIN_DB = 0.5
UGF_SHARE = 0.03
PM_DEG = 2.0

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^([a-z][a-z0-9_]*)\s+=\s+({NUMBER})\s*$")
# The 0.2 and 0.4 V measures of loop.sp can fail by design, so only errors
# of the solver itself fail a run here.
SOLVER_ERROR = re.compile(r"^\s*(.*fatal|.*aborted|.*no convergence|.*timestep too small|.*transient op)",
                          re.IGNORECASE | re.MULTILINE)


class CheckError(Exception):
    pass


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def deck_text(deck, pdk_root, netlist=NETLIST):
    """A bench at tt, 27 C and 0.6 V, as the sign-off runs tt_27c."""
    lines = deck.read_text().splitlines()
    return "\n".join([lines[0],
                      f".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice tt",
                      ".param vdd=0.6",
                      ".temp 27",
                      f".include {netlist}",
                      *lines[1:]]) + "\n"


def parse(text, label):
    """The three 0.3 V figures, each printed exactly once."""
    error = SOLVER_ERROR.search(text)
    if error:
        raise CheckError(f"{label}: ngspice reported '{error.group(0).strip()}'")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in FIGURES:
            found.setdefault(match.group(1), []).append(float(match.group(2)))
    figures = {}
    for name in FIGURES:
        values = found.get(name, [])
        if len(values) != 1:
            raise CheckError(f"{label}: {name} printed {len(values)} times")
        figures[name] = values[0]
    return figures


def run(out, pdk_root, method, netlist=NETLIST):
    if not netlist.is_file():
        raise CheckError(f"no netlist {netlist}; run 'make views' first")
    folder = out / method
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "loop.sp").write_text(deck_text(DECKS[method], pdk_root, netlist))
    result = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CheckError(f"{method}: ngspice exited with {result.returncode}")
    return parse(result.stdout + result.stderr, method)


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def misses(tian, middlebrook):
    """Every figure on which the two methods differ by more than its bound,
    or that either lacks."""
    found = []
    for name in FIGURES:
        first = tian.get(name, math.nan)
        second = middlebrook.get(name, math.nan)
        if not (math.isfinite(first) and math.isfinite(second)):
            found.append(f"{name}: Tian {first}, Middlebrook {second}")
            continue
        if name == "ugf_mhz":
            within = min(first, second) > 0 and abs(first - second) <= UGF_SHARE * min(first, second)
        else:
            within = abs(first - second) <= (GAIN_DB if name == "gain_db" else PM_DEG)
        if not within:
            found.append(f"{name}: Tian {first:.4g}, Middlebrook {second:.4g}")
    return found


def report(tian, middlebrook):
    lines = [f"{'figure':10} {'Tian':>10} {'Middlebrook':>12}"]
    for name in FIGURES:
        lines.append(f"{name:10} {tian.get(name, math.nan):10.4f} {middlebrook.get(name, math.nan):12.4f}")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description="Tian probe against Middlebrook injection at tt_27c")
    parser.add_argument("out", type=pathlib.Path)
    args = parser.parse_args(argv[1:])
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not (pathlib.Path(pdk_root) / "sky130A/libs.tech/combined").is_dir():
        print("loopcheck.py: PDK_ROOT does not hold sky130A", file=sys.stderr)
        return 1
    try:
        tian = run(args.out, pdk_root, "tian")
        middlebrook = run(args.out, pdk_root, "middlebrook")
    except CheckError as error:
        print(f"loopcheck.py: {error}", file=sys.stderr)
        return 1
    print(report(tian, middlebrook))
    found = misses(tian, middlebrook)
    print("agreement: " + ("pass" if not found else "MISS " + "; ".join(found)))
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
