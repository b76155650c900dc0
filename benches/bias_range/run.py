# ----------------------------------------------------------------------------
# run.py   bias range study over the eleven corners
# ----------------------------------------------------------------------------

"""Runs rails.sp at every corner of the OTA's specification and tabulates it.

Each corner runs in a folder of its own under OUT, one ngspice thread each,
at most JOBS at once. Every figure of every gate length must come back as a
number. A figure that ngspice could not measure, because its crossing lies
outside the sweep, is kept as None and shown as "none"; a run that fails, or
a line that does not parse, stops the study.

usage: run.py OUT [JOBS]
"""

import concurrent.futures
import json
import os
import pathlib
import re
import subprocess
import sys
import tomllib

HERE = pathlib.Path(__file__).resolve().parent
DECK = HERE / "rails.sp"

# The OTA's corners, as its specification lists them: name, process
# section of the combined library, temperature
with open(HERE.parent.parent / "signoff/ota.limits.toml", "rb") as handle:
    CORNERS = {c["name"]: (c["process"], c["temp"]) for c in tomllib.load(handle)["corner"]}
LENGTHS = ("0.5", "1", "2", "4")
DENSITIES = (5, 10, 15, 20, 22, 25, 30, 50)
FIGURES = ("i12_per_w", "gmb12_per_w",
           *(f"vbn_at_{j}" for j in DENSITIES), *(f"ijun_share_at_{j}" for j in DENSITIES),
           *(f"ijun_shared_share_at_{j}" for j in DENSITIES),
           "i9_fixed_per_w", "vbn", "ijun_vbn_share", "vnr", "ijun_vnr_share",
           "npn_vbn_share", "npn_vnr_share", "vl", "i6", "vx",
           "j1_vsg_100mv", "j1_vsg_500mv")

LINE = re.compile(r"^([a-z0-9_]+) (\S+) ?(\S*)\s*$")


class StudyError(Exception):
    pass


def parse(text, corner):
    """Figures of one run: {figure: {length: value or None}}."""
    found = {name: {} for name in FIGURES}
    for number, line in enumerate(text.splitlines(), 1):
        match = LINE.match(line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, length, value = match.groups()
        if length not in LENGTHS:
            raise StudyError(f"{corner}, line {number}: unknown length {length!r}")
        if length in found[name]:
            raise StudyError(f"{corner}, line {number}: {name} at L = {length} printed twice")
        if value == "":
            found[name][length] = None
            continue
        try:
            found[name][length] = float(value)
        except ValueError:
            raise StudyError(f"{corner}, line {number}: {name} is not a number: {value!r}") from None
    for name in FIGURES:
        missing = [length for length in LENGTHS if length not in found[name]]
        if missing:
            raise StudyError(f"{corner}: {name} missing at L = {', '.join(missing)}")
    return found


def run_corner(out, corner):
    """Runs the deck once per gate length at one corner and parses the
    figures of all lengths together."""
    process, temp = CORNERS[corner]
    lib = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    lines = DECK.read_text().splitlines()
    text = []
    for length in LENGTHS:
        folder = out / corner / f"l{length}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
        deck = [f"{lines[0]}, {corner}, L = {length} um", f".lib {lib} {process}", f".temp {temp}",
                *(line.replace("@length@", length) for line in lines[1:])]
        (folder / "rails.sp").write_text("\n".join(deck) + "\n")
        run = subprocess.run(["ngspice", "-b", "rails.sp"], cwd=folder, capture_output=True,
                             text=True, timeout=900)
        (folder / "run.log").write_text(run.stdout + run.stderr)
        if run.returncode != 0:
            raise StudyError(f"{corner}: ngspice exited with {run.returncode}; see {folder / 'run.log'}")
        text.append(run.stdout)
    return parse("\n".join(text), corner)


def extremes(per_corner):
    """(lowest, corner) and (highest, corner) of {corner: value}, skipping
    None; the first corner in order wins a tie."""
    known = [(value, corner) for corner, value in per_corner.items() if value is not None]
    if not known:
        raise StudyError("no corner has a value")
    low = min(known, key=lambda pair: pair[0])
    high = max(known, key=lambda pair: pair[0])
    return low, high


def table(results, name, scale=1.0, digits=3):
    head = "| Corner | " + " | ".join(f"L = {length} um" for length in LENGTHS) + " |"
    rows = [head, "|---" * (len(LENGTHS) + 1) + "|"]
    for corner in CORNERS:
        cells = []
        for length in LENGTHS:
            value = results[corner][name][length]
            cells.append("none" if value is None else f"{value * scale:.{digits}g}")
        rows.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(rows)


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    out = pathlib.Path(argv[1])
    jobs = int(argv[2]) if len(argv) == 3 else 2
    if "PDK_ROOT" not in os.environ:
        print("run.py: PDK_ROOT is not set", file=sys.stderr)
        return 1
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = {corner: pool.submit(run_corner, out, corner) for corner in CORNERS}
            results = {corner: futures[corner].result() for corner in CORNERS}
    except (StudyError, subprocess.TimeoutExpired) as error:
        print(f"run.py: {error}", file=sys.stderr)
        return 1
    (out / "results.json").write_text(json.dumps(results, indent=1) + "\n")
    for name in FIGURES:
        print(f"## {name}\n")
        print(table(results, name))
        for length in LENGTHS:
            try:
                (low, low_at), (high, high_at) = extremes({c: results[c][name][length] for c in CORNERS})
            except StudyError:
                print(f"\nL = {length} um: none at every corner")
                continue
            print(f"\nL = {length} um: lowest {low:.4g} at {low_at}, highest {high:.4g} at {high_at}")
        print()
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
