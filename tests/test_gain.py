# ============================================================================
# test_gain.py   Drift deck of the gain bench
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import gain                                       # noqa: E402
from vouscan.waveforms import MeasurementError    # noqa: E402


def test_drift_deck_keeps_the_pixels_and_leaves_out_the_discriminator():
    body = (ROOT / "benches/gain.sp").read_text()
    light = gain.without_discriminator(body)
    assert ".include $ROOT/spice/column.spice" not in light
    assert ".subckt column " in light and ".ends column" in light
    assert "\nxpre " not in light and "\nxlat " not in light
    assert "\nrhit HIT VSS 1meg\n" in light
    for pixel in range(4):
        assert f"\nxpix{pixel} VDD VSS SENSE{pixel} " in light
    # everything outside the column netlist is the gain deck's own
    head, tail = body.split(".include $ROOT/spice/column.spice\n")
    assert light.startswith(head) and light.endswith(tail)


@pytest.mark.parametrize("body", ["* no column\n.end\n",
                                  ".include $ROOT/spice/column.spice\n" * 2 + ".end\n"])
def test_a_deck_without_one_column_include_fails(body):
    with pytest.raises(MeasurementError):
        gain.without_discriminator(body)
