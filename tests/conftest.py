# ----------------------------------------------------------------------------
# conftest.py   shared paths for the Python tests
# ----------------------------------------------------------------------------

import os
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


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
