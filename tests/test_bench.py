# ============================================================================
# test_bench.py   ngspice runner of the command benches
# ============================================================================

import pytest

from vouscan import bench
from vouscan.waveforms import MeasurementError

DIVIDER = """divider
v1 a 0 1.0
r1 a b 1k
r2 b 0 3k
.control
op
let out = v(b)
echo "out = $&out"
{extra}
.endc
.end
"""


def test_a_good_deck_returns_its_log(tmp_path):
    log = bench.ngspice(tmp_path, "divider", DIVIDER.format(extra=""))
    assert "out = 0.75" in log


@pytest.mark.parametrize("extra", [
    "meas op missing find v(nowhere) at=1",   # a measure that fails
    "quit 3",                                 # a non-zero exit
])
def test_a_failing_deck_raises(tmp_path, extra):
    with pytest.raises(MeasurementError):
        bench.ngspice(tmp_path, "divider", DIVIDER.format(extra=extra))


def test_a_garbled_deck_raises(tmp_path):
    with pytest.raises(MeasurementError):
        bench.ngspice(tmp_path, "garbled", "garbled\nr1 a\n.end\n")
