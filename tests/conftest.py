# ----------------------------------------------------------------------------
# conftest.py   shared paths for the Python tests
# ----------------------------------------------------------------------------

import os
import pathlib
import re
import subprocess

import pytest

FIGURE = re.compile(r"^\s*([a-z_]+)\s*=\s*([-+0-9.eE]+)\s*$")


def ngspice(folder, deck):
    """Runs one deck in batch mode on one thread, in its own folder."""
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    return subprocess.run(["ngspice", "-b", deck], cwd=folder,
                          capture_output=True, text=True, timeout=300)


def run_bench_deck(folder, pdk_root, bench, cells):
    """Runs a bench at tt, 27 C and 0.6 V with the given subcircuit texts in
    front of it, and returns the run and its figures."""
    lines = bench.read_text().splitlines()
    deck = [lines[0],
            f".lib {pdk_root}/sky130A/libs.tech/combined/sky130.lib.spice tt",
            ".param vdd=0.6",
            ".temp 27",
            *cells,
            *lines[1:]]
    (folder / "bench.sp").write_text("\n".join(deck) + "\n")
    run = ngspice(folder, "bench.sp")
    return run, figures_of(run.stdout)


def figures_of(stdout):
    """Every 'name = value' line of a bench, each name with its values in order."""
    figures = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    return figures

def garble_last_line(lines, change):
    """A dump's lines with its last 'name = value' line spoiled: an
    unreadable value, nan, a negative value, dropped, written twice, or the
    whole dump emptied."""
    lines = list(lines)
    last = lines[-1]
    if change == "value":
        lines[-1] = last.split("=")[0] + "= 5.0E-0x"
    elif change == "nan":
        lines[-1] = last.split("=")[0] + "= nan"
    elif change == "negative":
        lines[-1] = last.split("=")[0] + "= -1e-9"
    elif change == "dropped":
        lines.pop()
    elif change == "twice":
        lines.append(last)
    elif change == "empty":
        lines = []
    else:
        raise ValueError(f"no garbling named {change}")
    return lines


ROOT = pathlib.Path(__file__).resolve().parent.parent
TILES = ROOT / "build/target/release/tiles"


def lut_query(path, point):
    """Every value of a gm/ID table at a point, read by the sizing library
    through `tiles lut`; a grid node gives the stored numbers."""
    args = [str(TILES), "lut", str(path), *(f"{axis}={value}" for axis, value in point.items())]
    run = subprocess.run(args, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    return {name: values[0] for name, values in figures_of(run.stdout).items()}


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def pdk_root():
    # A missing kit fails the test; it is never skipped.
    value = os.environ.get("PDK_ROOT", "")
    lib = pathlib.Path(value) / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert value and lib.is_file(), f"PDK_ROOT does not hold {lib}"
    return pathlib.Path(value)


@pytest.fixture(scope="session")
def built(root):
    gds = root / "build/gds"
    spice = root / "build/spice"
    assert (gds / "pair_s.gds").is_file(), "run 'make views' first"
    assert (spice / "pair_s.spice").is_file(), "run 'make views' first"
    return root / "build"
