#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# fingers.py   rail window and bulk share of drawn pairs
# ----------------------------------------------------------------------------

"""Runs fingers.sp for drawn nfet pairs at L = 4 um over the eleven corners.

The pairs are written by `tiles primitives` from a description made here, so
the junction areas and perimeters are those of the pair primitive. Every
figure must come back; one that ngspice could not measure is kept as None and
shown as "none"; a run that fails or a line that does not parse stops the
study.

usage: fingers.py OUT [JOBS]
"""

import concurrent.futures
import json
import os
import pathlib
import re
import subprocess
import sys

from run import CORNERS, StudyError, extremes

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent.parent
DECK = HERE / "fingers.sp"

FINGER_WIDTHS = ("2.5", "3.75", "6", "10", "15", "20")
FINGERS = 8
LENGTH = "4"
DENSITIES = (21, 22, 25)
FIGURES = tuple(f"{name}_at_{j}" for name in ("vbn", "ijun_share", "npn_share") for j in DENSITIES)
SHARE_LIMIT = 0.01

LINE = re.compile(r"^([a-z0-9_]+) ?(\S*)\s*$")
ELEMENT = re.compile(r"^X\S+ (\S+) \S+ (\S+) \S+ sky130_fd_pr__nfet_01v8_lvt (.*)$")


def pair_name(width):
    return "pair_w" + width.replace(".", "p")


def cells_text():
    blocks = ['kit = "sky130A"\n']
    for width in FINGER_WIDTHS:
        blocks.append(f'[[pair]]\nname    = "{pair_name(width)}"\ndevice  = "nfet_01v8_lvt"\n'
                      f"w       = {width}\nl       = {LENGTH}\nfingers = {FINGERS}\nring    = false\n")
    return "\n".join(blocks)


def subckt_sizes(text, name):
    """Channel width of the fingers whose gate is not on S, and the n+ area
    on the S net, in um and um2, from a pair subcircuit."""
    width = 0.0
    area = 0.0
    found = False
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        match = ELEMENT.match(line)
        if not match:
            raise StudyError(f"{name}: unread device line {line!r}")
        drain, source, rest = match.groups()
        sizes = dict(word.split("=", 1) for word in rest.split())
        try:
            w = float(sizes["W"])
            drain_area = float(sizes["ad"])
            source_area = float(sizes["as"])
        except (KeyError, ValueError):
            raise StudyError(f"{name}: device line without W, ad and as: {line!r}") from None
        gate = line.split()[2]
        if gate != "S":
            width += w
        area += (source_area if source == "S" else 0.0) + (drain_area if drain == "S" else 0.0)
        found = True
    if not found or width == 0 or area == 0:
        raise StudyError(f"{name}: no fingers or no source diffusion")
    return width, area


def parse(text, label):
    """Figures of one run: {figure: value or None}."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = LINE.match(line)
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if name in found:
            raise StudyError(f"{label}, line {number}: {name} printed twice")
        if value == "":
            found[name] = None
            continue
        try:
            found[name] = float(value)
        except ValueError:
            raise StudyError(f"{label}, line {number}: {name} is not a number: {value!r}") from None
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise StudyError(f"{label}: {', '.join(missing)} missing")
    return found


def run_one(out, corner, width, spice):
    process, temp = CORNERS[corner]
    folder = out / corner / f"w{width}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    lib = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    total, area = subckt_sizes(spice.read_text(), spice.name)
    lines = DECK.read_text().splitlines()
    deck = [f"{lines[0]}, {corner}, {width} um fingers", f".lib {lib} {process}", f".temp {temp}",
            f".include {spice.resolve()}", f".csparam wtotal = {total:g}", f".csparam sarea = {area:g}",
            *(line.replace("@pair@", pair_name(width)) for line in lines[1:])]
    (folder / "fingers.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "fingers.sp"], cwd=folder, capture_output=True,
                         text=True, timeout=900)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise StudyError(f"{corner}, {width} um: ngspice exited with {run.returncode}")
    return parse(run.stdout, f"{corner}, {width} um")


def total_share(figures, density):
    """Junction and NPN share together, None where either is unmeasured."""
    parts = [figures[f"ijun_share_at_{density}"], figures[f"npn_share_at_{density}"]]
    return None if None in parts else sum(parts)


def report(results):
    lines = []
    for width in FINGER_WIDTHS:
        lines.append(f"## {width} um fingers\n")
        lines.append("| Corner | " + " | ".join(f"VBN at {j} | share at {j}" for j in DENSITIES) + " |")
        lines.append("|---" * (1 + 2 * len(DENSITIES)) + "|")
        for corner in CORNERS:
            cells = []
            for j in DENSITIES:
                figures = results[width][corner]
                vbn, share = figures[f"vbn_at_{j}"], total_share(figures, j)
                cells.append("none" if vbn is None else f"{vbn:.3f}")
                cells.append("none" if share is None else
                             f"{100 * share:.2f} %" + (" over" if share > SHARE_LIMIT else ""))
            lines.append(f"| {corner} | " + " | ".join(cells) + " |")
        lines.append("")
        for j in DENSITIES:
            (low, low_at), (high, high_at) = extremes(
                {c: results[width][c][f"vbn_at_{j}"] for c in CORNERS})
            _, (worst, worst_at) = extremes({c: total_share(results[width][c], j) for c in CORNERS})
            _, (junction, junction_at) = extremes(
                {c: results[width][c][f"ijun_share_at_{j}"] for c in CORNERS})
            lines.append(f"{j} nA/um: VBN {low:.3f} V ({low_at}) to {high:.3f} V ({high_at}); "
                         f"largest share {100 * worst:.2f} % ({worst_at}), "
                         f"of which junction {100 * junction:.2f} % ({junction_at})")
        lines.append("")
    return "\n".join(lines)


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    out = pathlib.Path(argv[1])
    jobs = int(argv[2]) if len(argv) == 3 else 2
    if "PDK_ROOT" not in os.environ:
        print("fingers.py: PDK_ROOT is not set", file=sys.stderr)
        return 1
    tiles = pathlib.Path(os.environ.get("CARGO_TARGET_DIR", ROOT / "build/target")) / "release/tiles"
    if not tiles.is_file():
        print(f"fingers.py: no {tiles}; run make views first", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)
    (out / "cells.toml").write_text(cells_text())
    made = subprocess.run([str(tiles), "primitives", "--cells", str(out / "cells.toml"),
                           "--out", str(out / "tiles")], capture_output=True, text=True, timeout=300)
    if made.returncode != 0:
        print(f"fingers.py: tiles failed: {made.stderr.strip()}", file=sys.stderr)
        return 1
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = {(width, corner): pool.submit(run_one, out, corner, width,
                                                    out / "tiles/spice" / f"{pair_name(width)}.spice")
                       for width in FINGER_WIDTHS for corner in CORNERS}
            results = {width: {corner: futures[(width, corner)].result() for corner in CORNERS}
                       for width in FINGER_WIDTHS}
        text = report(results)
    except (StudyError, subprocess.TimeoutExpired) as error:
        print(f"fingers.py: {error}", file=sys.stderr)
        return 1
    (out / "results.json").write_text(json.dumps(results, indent=1) + "\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
