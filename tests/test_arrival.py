# ============================================================================
# test_arrival.py   Live fraction of a frame
# ============================================================================

import pytest

from vouscan import arrival
from vouscan.waveforms import MeasurementError


@pytest.mark.parametrize("first, second, want", [
    (1.0, 0.0, True),     # read in its own frame
    (0.0, 0.98, True),    # read in the next frame
    (0.0, 0.02, False),   # lost in the dead window
    (1.0, 1.0, False),    # counted twice
])
def test_a_hit_counts_once(first, second, want):
    assert arrival.counted_once(first, second) is want


@pytest.mark.parametrize("first, second", [(0.5, 0.0), (0.0, 0.5), (float("nan"), 1.0)])
def test_an_undecided_read_raises(first, second):
    with pytest.raises(MeasurementError):
        arrival.counted_once(first, second)


@pytest.mark.parametrize("first, second, progress, want", [
    (1.0, 0.0, 1.0, True),    # both right
    (0.0, 1.0, 0.0, False),   # own hit counted, reading in progress lost
    (1.0, 1.0, 1.0, False),   # reading in progress kept, own hit counted twice
    (0.0, 0.0, 1.0, False),   # reading in progress kept, own hit lost
])
def test_a_hit_is_right_only_with_the_reading_in_progress(first, second, progress, want):
    assert arrival.counted_right(first, second, progress) is want


@pytest.mark.parametrize("progress", [0.5, float("nan")])
def test_an_undecided_reading_in_progress_raises(progress):
    with pytest.raises(MeasurementError):
        arrival.counted_right(1.0, 0.0, progress)


def test_live_fraction_of_a_known_window():
    assert arrival.live_fraction(50e-9, 150e-9) == pytest.approx(0.875)
    assert arrival.live_fraction(50e-9, 150e-9, frame_s=400e-9) == pytest.approx(0.75)


@pytest.mark.parametrize("start, end", [(150e-9, 50e-9), (-1e-9, 50e-9), (50e-9, 900e-9)])
def test_a_window_out_of_the_frame_raises(start, end):
    with pytest.raises(MeasurementError):
        arrival.live_fraction(start, end)
