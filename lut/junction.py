#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# junction.py   ngspice junction sweeps into junction tables
# ----------------------------------------------------------------------------

"""usage: junction.py [--jobs N] [--build DIR] [--out DIR] [TABLE ...]"""

import argparse
import concurrent.futures
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy as np

import sweep
from sweep import CORNERS, GMIN, SweepError

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

# Every junction bias of the gm/ID grid: the nfet drain reverse-biased by
# vds = 0.6 V with vsb = 0.05 V, up to the pfet source forward-biased by
# vsg = 0.6 V
JUNCTION_MV = tuple(range(-650, 601, 10))

VALUES = ("j_area", "j_perimeter", "j_gate")
VALUE_UNITS = ("A/um2", "A/um", "A/um")

# The junction width is fitted at low forward bias. From about 0.3 V at
# 85 C the drop on the model's 50 ohm body resistors bends the four
# currents unequally, and the small constant term that dw gives takes up
# the bend (dw reads 0.057 um at 0.4 V and 0.11 um at 0.5 V).
WIDTH_FIT_MV = (100, 250)
WIDTH_SPREAD_UM = 0.002

DEVICE_LINE = re.compile(r"^(x\w+)\s.*\sW=(\S+)\s.*\sas=(\S+)\s+ad=(\S+)\s+ps=(\S+)\s+pd=(\S+)\s*$",
                         re.MULTILINE)


class Junction:
    """The junctions of one device at one corner: its deck and bulk node."""

    def __init__(self, device, corner):
        if corner not in CORNERS:
            raise SweepError(f"unknown corner '{corner}'")
        if device == "nfet_01v8_lvt":
            self.node = "b"
            self.kind = "n+ diffusion in the p-well, vj = bulk less diffusion"
        elif device == "pfet_01v8_lvt":
            self.node = "w"
            self.kind = "p+ diffusion in the n-well, vj = diffusion less well"
        else:
            raise SweepError(f"unknown device '{device}'")
        self.device = device
        self.corner = corner
        self.process, self.temp_c = CORNERS[corner]
        self.name = f"{device}_{corner}"
        self.deck = HERE / f"{device}_junction.sp"

    def run_include(self, pdk_root):
        return "\n".join([
            f".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice {self.process}",
            f".temp {self.temp_c}",
        ]) + "\n"


def all_junctions():
    return [Junction(device, corner)
            for device in ("nfet_01v8_lvt", "pfet_01v8_lvt")
            for corner in CORNERS]


def diffusions(deck_text, path):
    """Instance name and (W, as, ps) of every device line of a deck, in um."""
    found = {}
    for match in DEVICE_LINE.finditer(deck_text):
        name, width, area, drain_area, perimeter, drain_perimeter = match.groups()
        if (area, perimeter) != (drain_area, drain_perimeter):
            raise SweepError(f"{path}: {name} has a drain unlike its source")
        try:
            found[name] = (float(width), float(area), float(perimeter))
        except ValueError:
            raise SweepError(f"{path}: {name} has a size that is not a plain number") from None
    if len(found) != 4:
        raise SweepError(f"{path}: {len(found)} device lines, the separation needs 4")
    return found


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run(junction, build, pdk_root):
    folder = build / f"{junction.name}_junction"
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / "sweep.txt"
    if output.exists():
        output.unlink()

    shutil.copy(junction.deck, folder / junction.deck.name)
    (folder / "run.spi").write_text(junction.run_include(pdk_root))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")

    result = subprocess.run(["ngspice", "-b", junction.deck.name], cwd=folder,
                            capture_output=True, text=True, timeout=1800)
    log = result.stdout + result.stderr
    (folder / "sweep.log").write_text(log)
    if result.returncode != 0:
        raise SweepError(f"{junction.name}: ngspice exited with {result.returncode}")
    sweep.check_log(log, junction.name)
    if not output.is_file():
        raise SweepError(f"{junction.name}: ngspice wrote no sweep.txt")
    return output


# ----------------------------------------------------------------------------
# Separation
# ----------------------------------------------------------------------------

def junction_rows(junction, columns, sizes, path):
    """Junction bias in mV, the three densities at each bias and the
    junction width offset dw (um).

    Each diffusion carries a as + p (ps - W + dw) + g (W - dw) + gmin vj,
    as the kit's models count the perimeter (perMod = 1) on a junction that
    is dw narrower than the drawn gate. The three diffusions of one width
    give a, p and g once dw is known. The fourth, of another width, gives
    dw: with it the four currents are linear in as, ps, W and a constant
    (p - g) dw."""
    if junction.node not in columns:
        raise SweepError(f"{path}: no node voltage v({junction.node})")
    sign = 1 if junction.node == "b" else -1
    bias = sweep.millivolts(sign * columns[junction.node], path, "vj")

    names = list(sizes)
    device = "msky130_fd_pr__" + junction.device
    currents = []
    for name in names:
        source_key = f"@m.{name}.{device}[ibs]"
        drain_key = f"@m.{name}.{device}[ibd]"
        for key in (source_key, drain_key):
            if key not in columns:
                raise SweepError(f"{path}: no vector {key}")
        source, drain = columns[source_key], columns[drain_key]

        # Equal diffusions on both sides must carry equal currents, or the
        # source and drain junctions would need tables of their own
        if np.any(np.abs(source - drain) > 1e-6 * np.abs(source) + 1e-21):
            raise SweepError(f"{path}: {name} carries unlike source and drain currents")
        currents.append(source - float(GMIN) * bias / 1000)

    check_bias(bias, path)
    order = np.argsort(bias)
    bias = bias[order]
    currents = {name: current[order] for name, current in zip(names, currents)}

    widths = [sizes[name][0] for name in names]
    common = max(set(widths), key=widths.count)
    same = [name for name in names if sizes[name][0] == common]
    other = [name for name in names if sizes[name][0] != common]
    if len(same) != 3 or len(other) != 1:
        raise SweepError(f"{path}: the separation needs three diffusions of one width and one of another")

    # Junction width from all four
    geometry = np.array([[sizes[name][1], sizes[name][2], sizes[name][0], 1.0] for name in names])
    if abs(np.linalg.det(geometry)) < 1e-6:
        raise SweepError(f"{path}: the four diffusions do not separate the junction width")
    _, perimeter, width, constant = np.linalg.solve(geometry, np.array([currents[n] for n in names]))
    window = (bias >= WIDTH_FIT_MV[0]) & (bias <= WIDTH_FIT_MV[1])
    offsets = -constant[window] / width[window]
    if np.ptp(offsets) > WIDTH_SPREAD_UM:
        raise SweepError(f"{path}: junction width offset spreads from {offsets.min():.4f} "
                         f"to {offsets.max():.4f} um over the forward biases")
    offset = round(float(np.median(offsets)), 3) + 0.0

    # Densities from the three of one width
    geometry = np.array([[sizes[name][1], sizes[name][2] - common + offset, common - offset]
                         for name in same])
    if abs(np.linalg.det(geometry)) < 1e-6:
        raise SweepError(f"{path}: the diffusions of one width do not separate the three parts")
    densities = np.linalg.solve(geometry, np.array([currents[n] for n in same]))
    return bias, densities.T, offset


def check_bias(bias, path):
    if len(set(bias.tolist())) != len(bias):
        raise SweepError(f"{path}: repeated junction bias")
    missing = set(JUNCTION_MV) - set(bias.tolist())
    if missing:
        raise SweepError(f"{path}: {len(missing)} junction biases missing, first {min(missing)} mV")
    extra = set(bias.tolist()) - set(JUNCTION_MV)
    if extra:
        raise SweepError(f"{path}: {len(extra)} junction biases off the grid, first {min(extra)} mV")


# ----------------------------------------------------------------------------
# Junction files
# ----------------------------------------------------------------------------

def header(junction, sizes, offset, simulator):
    devices = ", ".join(f"W {w:g} as {a:g} ps {p:g}" for w, a, p in sizes.values())
    lines = [
        f"{junction.name}.jun   junction table, generated by lut/junction.py from "
        f"lut/{junction.deck.name}; command: make lut",
        f"device    {junction.device}",
        f"corner    {junction.corner}",
        f"process   {junction.process}",
        f"temp_c    {junction.temp_c}",
        f"junction  {junction.kind}",
        "current   j_area as + j_perimeter (ps - W + dw) + j_gate (W - dw), gmin excluded",
        f"dw_um     {offset:g}",
        f"separated from {devices} (um, um2)",
        f"simulator {simulator}, nf = 1, gmin = {GMIN} S",
        "axes      vj",
        f"values    {' '.join(VALUES)}",
        f"units     V {' '.join(VALUE_UNITS)}",
    ]
    return "".join(f"# {line}\n" for line in lines)


def junction_text(junction, sizes, bias, values, offset, simulator):
    body = []
    for millivolt, row in zip(bias, values):
        words = [sweep.axis_text(millivolt)] + [f"{value:.4g}" for value in row]
        body.append(" ".join(words) + "\n")
    return header(junction, sizes, offset, simulator) + "".join(body)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main(argv):
    parser = argparse.ArgumentParser(description="junction tables from ngspice sweeps")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--build", type=pathlib.Path, default=ROOT / "build/lut")
    parser.add_argument("--out", type=pathlib.Path, default=HERE)
    parser.add_argument("tables", nargs="*", help="table names, all by default")
    options = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT", "")
    if not (pathlib.Path(pdk_root) / "sky130A/libs.tech/combined/sky130.lib.spice").is_file():
        print("junction.py: PDK_ROOT does not hold sky130A", file=sys.stderr)
        return 1

    junctions = all_junctions()
    if options.tables:
        known = {junction.name: junction for junction in junctions}
        unknown = [name for name in options.tables if name not in known]
        if unknown:
            print(f"junction.py: unknown table {', '.join(unknown)}", file=sys.stderr)
            return 1
        junctions = [known[name] for name in options.tables]

    simulator = sweep.simulator_version()
    failed = 0
    with concurrent.futures.ThreadPoolExecutor(max_workers=options.jobs) as pool:
        futures = {pool.submit(run, junction, options.build, pdk_root): junction
                   for junction in junctions}
        for future in concurrent.futures.as_completed(futures):
            junction = futures[future]
            try:
                path = future.result()
                sizes = diffusions(junction.deck.read_text(), junction.deck)
                bias, values, offset = junction_rows(junction, sweep.read_sweep(path), sizes, path)
            except SweepError as error:
                print(f"junction.py: {error}", file=sys.stderr)
                failed += 1
                continue
            text = junction_text(junction, sizes, bias, values, offset, simulator)
            (options.out / f"{junction.name}.jun").write_text(text)
            print(f"{junction.name}: {len(bias)} rows, dw {offset:g} um")

    if failed:
        print(f"junction.py: {failed} of {len(junctions)} junction tables failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
