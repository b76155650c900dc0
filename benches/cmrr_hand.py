#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cmrr_hand.py   CMRR of one mismatch draw against gm over delta-gm
# ----------------------------------------------------------------------------

"""Runs the rejection bench (benches/rejection.sp) at tt_27c with mismatch
on and a fixed seed, followed in the same ngspice run by an operating point
that prints the gm of every finger of the input pair, and compares the
bench's cmrr_db with gm over delta-gm of M9 and M10 in dB. Given several
seeds, it runs each and compares the draw whose pair has the largest
delta-gm over gm.

M9 is side A of the pair instance XM9 in ota_core (gates on INP, drains on
X1) and M10 is side B (gates on INN, drains on X2). Each side's gm is the
sum over its fingers, gm is the mean of the two sides and delta-gm their
difference. A seed N draws the same mismatch as the sign-off's sample N.

usage: cmrr_hand.py OUT --seed N [N ...] [--netlist FILE]
"""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE / "opcheck"))

import opcheck  # noqa: E402

DECK = HERE / "rejection.sp"
NETLIST = ROOT / "views/ota.spice"

# ----------------------------------------------------------------------------
# Bound and constants
# ----------------------------------------------------------------------------

BOUND_DB = 3.0
CORNER = {"process": "tt", "temp": 27, "vdd": 0.6}
TOP_NETS = ["vdd", "0", "inp", "inn", "out", "en", "iref", "vbn", "vnr", "vl"]
CORE = "xdut.xcore"
SIDES = {"m9": ("a", "inp", f"{CORE}.x1"), "m10": ("b", "inn", f"{CORE}.x2")}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
BENCH_LINE = re.compile(rf"^(cmrr_db|psrr_db) = ({NUMBER})$")
GM_LINE = re.compile(r"^gm (\S+) = (\S+)$")
FIGURE = re.compile(rf"^{NUMBER}$")


class HandError(Exception):
    pass


# ----------------------------------------------------------------------------
# Input pair
# ----------------------------------------------------------------------------

def pair_fingers(text):
    """{side: [(path, model)]} of the input pair's fingers, checked against
    the gate and drain nets of each side."""
    try:
        cells = opcheck.read_cells(text)
        if "ota" not in cells:
            raise HandError("the netlist has no cell ota")
        devices = opcheck.flatten(cells, "ota", TOP_NETS, "xdut")
        found = {}
        for side, (letter, gate, drain) in SIDES.items():
            label = side.upper()
            group = opcheck.on(opcheck.on(opcheck.fingers(devices, "xm9", letter), "g", gate, label),
                               "d", drain, label)
            found[side] = [(device["path"], device["model"]) for device in group]
    except opcheck.CheckError as error:
        raise HandError(str(error)) from None
    if len(found["m9"]) != len(found["m10"]):
        raise HandError(f"M9 has {len(found['m9'])} fingers and M10 {len(found['m10'])}")
    return found


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def deck(pdk_root, netlist, seed, fingers):
    """The bench with mismatch on and an operating point after its AC runs."""
    lines = DECK.read_text().splitlines()
    if lines.count(".endc") != 1:
        raise HandError(f"{DECK.name}: expected one .endc")
    probes = ["op"]
    number = 0
    for side in SIDES:
        for path, model in fingers[side]:
            probes.append(f"let gm{number} = @m.{path}.m{model}[gm]")
            probes.append(f'echo "gm {path} = $&gm{number}"')
            number += 1
    body = []
    for line in lines[1:]:
        body += probes + [line] if line == ".endc" else [line]
    # The .param after .lib overrides the section's MC_MM_SWITCH=0.
    head = [lines[0],
            f".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice {CORNER['process']}",
            ".param MC_MM_SWITCH=1",
            f".option seed={seed}",
            f".temp {CORNER['temp']}",
            f".param vdd={CORNER['vdd']}",
            f".include {netlist}"]
    return "\n".join(head + body) + "\n"


def run(folder, pdk_root, seed, netlist=NETLIST):
    """One ngspice run on one thread; returns its output. A failed analysis
    fails, because ngspice can exit 0 after one."""
    netlist = pathlib.Path(netlist).resolve()
    if not netlist.is_file():
        raise HandError(f"no netlist {netlist}")
    fingers = pair_fingers(netlist.read_text())
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (folder / "cmrr_hand.sp").write_text(deck(pdk_root, netlist, seed, fingers))
    result = subprocess.run(["ngspice", "-b", "cmrr_hand.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=300)
    log = result.stdout + result.stderr
    (folder / "cmrr_hand.log").write_text(log)
    if result.returncode != 0:
        raise HandError(f"seed {seed}: ngspice exited with {result.returncode}")
    return log, fingers


# ----------------------------------------------------------------------------
# Reading a run
# ----------------------------------------------------------------------------

def parse(text, fingers):
    """cmrr_db, psrr_db and the gm of every finger, each printed exactly
    once and finite."""
    error = opcheck.LOG_ERROR.search(text)
    if error:
        raise HandError(f"ngspice reported '{text[error.start():].splitlines()[0].strip()}'")
    bench = {}
    gm = {}
    for line in text.splitlines():
        line = line.strip()
        match = BENCH_LINE.match(line)
        if match:
            bench.setdefault(match.group(1), []).append(float(match.group(2)))
            continue
        match = GM_LINE.match(line)
        if match:
            path, value = match.groups()
            if not FIGURE.match(value):
                raise HandError(f"gm of {path} is '{value}'")
            gm.setdefault(path, []).append(float(value))
    figures = {}
    for name in ("cmrr_db", "psrr_db"):
        values = bench.get(name, [])
        if len(values) != 1 or not math.isfinite(values[0]):
            raise HandError(f"{name} printed as {values}")
        figures[name] = values[0]
    wanted = {path for side in SIDES for path, _ in fingers[side]}
    for path in sorted(set(gm) | wanted):
        values = gm.get(path, [])
        if path not in wanted:
            raise HandError(f"gm of {path}, which is no finger of the pair")
        if len(values) != 1:
            raise HandError(f"gm of {path} printed {len(values)} times")
        if not (math.isfinite(values[0]) and values[0] > 0):
            raise HandError(f"gm of {path} is {values[0]}")
    figures["gm"] = {side: sum(gm[path][0] for path, _ in fingers[side]) for side in SIDES}
    return figures


# ----------------------------------------------------------------------------
# Hand figure and comparison
# ----------------------------------------------------------------------------

def hand(gm_by_side):
    """gm, delta-gm and gm over delta-gm in dB."""
    first, second = gm_by_side["m9"], gm_by_side["m10"]
    if not (math.isfinite(first) and math.isfinite(second) and first > 0 and second > 0):
        raise HandError(f"gm of M9 {first}, of M10 {second}")
    gm = (first + second) / 2
    delta = first - second
    if delta == 0:
        raise HandError("M9 and M10 carry the same gm, so the run has no mismatch")
    return {"gm": gm, "delta_gm": delta, "cmrr_db": 20 * math.log10(gm / abs(delta))}


def compare(bench_db, hand_db):
    """(bench less hand in dB, within the bound)."""
    if not (math.isfinite(bench_db) and math.isfinite(hand_db)):
        raise HandError(f"bench {bench_db} dB, hand {hand_db} dB")
    difference = bench_db - hand_db
    return difference, abs(difference) <= BOUND_DB


def check(folder, pdk_root, seed, netlist=NETLIST):
    """Both figures of one draw and their comparison."""
    log, fingers = run(folder, pdk_root, seed, netlist)
    figures = parse(log, fingers)
    model = hand(figures["gm"])
    difference, within = compare(figures["cmrr_db"], model["cmrr_db"])
    return {"seed": seed, **figures, "hand": model, "difference_db": difference, "within": within}


def pick(results):
    """The draw whose input pair has the largest delta-gm over gm."""
    if not results:
        raise HandError("no draws to pick from")
    shares = [abs(result["hand"]["delta_gm"]) / result["hand"]["gm"] for result in results]
    largest = max(shares)
    if [share == largest for share in shares].count(True) != 1:
        raise HandError(f"{shares.count(largest)} draws share the largest delta-gm over gm")
    return results[shares.index(largest)]


def report(result):
    model = result["hand"]
    lines = [f"seed = {result['seed']}",
             f"gm_m9_us = {result['gm']['m9'] * 1e6:.5f}",
             f"gm_m10_us = {result['gm']['m10'] * 1e6:.5f}",
             f"delta_gm_pct = {100 * model['delta_gm'] / model['gm']:+.3f}",
             f"cmrr_hand_db = {model['cmrr_db']:.2f}",
             f"cmrr_bench_db = {result['cmrr_db']:.2f}",
             f"psrr_bench_db = {result['psrr_db']:.2f}",
             f"difference_db = {result['difference_db']:+.2f}"]
    verdict = "pass" if result["within"] else f"MISS {result['difference_db']:+.2f} dB"
    lines.append(f"agreement: {verdict} against {BOUND_DB:.0f} dB")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.strip().splitlines()[0])
    parser.add_argument("out", type=pathlib.Path)
    parser.add_argument("--seed", type=int, nargs="+", required=True)
    parser.add_argument("--netlist", type=pathlib.Path, default=NETLIST)
    args = parser.parse_args(argv[1:])
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not (pathlib.Path(pdk_root) / "sky130A/libs.tech/combined").is_dir():
        print("cmrr_hand.py: PDK_ROOT does not hold sky130A", file=sys.stderr)
        return 1
    try:
        results = [check(args.out / f"seed_{seed}", pdk_root, seed, args.netlist) for seed in args.seed]
        chosen = pick(results)
    except (HandError, OSError, subprocess.TimeoutExpired) as error:
        print(f"cmrr_hand.py: {error}", file=sys.stderr)
        return 1
    for result in results:
        if result is not chosen:
            print(report(result).rsplit("\n", 1)[0] + "\n")
    print(report(chosen))
    return 0 if chosen["within"] else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
