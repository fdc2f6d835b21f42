from pathlib import Path

import pytest

from embers import auxiliary, calibrate, sizing
from embers.studies import curvature_rule

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="session")
def held():
    """The first of attempt 2's training dies at nominal VREG, with attempt 2's committed rule."""
    data = curvature_rule.load(ROOT / "design" / "matched_calibration", ROOT / "design" / "calibration",
                               ROOT / "design" / "matching")
    rule = calibrate.read_rule(ROOT / "design" / "matched_calibration" / "rule.toml")
    return curvature_rule.training_dies(data)[0], rule


@pytest.fixture(scope="session")
def ldo_netlist(tmp_path_factory):
    """ember_ldo netlisted from the schematic at the committed sizes, since the tests run before make netlists."""
    return auxiliary.netlist(sizing.read(ROOT / "design" / "sizing.toml"), tmp_path_factory.mktemp("ldo"), "ember_ldo")
