# ============================================================================
# test_settle.py   Settled filter levels of a column deck
# ============================================================================

import pytest

from vouscan import settle
from vouscan.waveforms import MeasurementError

BODY = """* title
xcol a b column
.control
tran 1n 10n
echo "x = 1"
.endc
.end
"""


def drift_figures(levels, settled, decay=0.1):
    """Figures of a drift run whose filter nodes start at `levels` and move
    towards `settled` by `decay` of the distance over one frame."""
    figures = {}
    for pixel, level in levels.items():
        figures[f"filter_op_{pixel}"] = level
        figures[f"filter_start_{pixel}"] = level
        figures[f"filter_end_{pixel}"] = level + decay * (settled[pixel] - level)
    return figures


SETTLED = {0: 0.690, 1: 0.682, 2: 0.701, 3: 0.676}
NODES = [f"xcol.xpix{pixel}.filter" for pixel in range(4)]


def test_period_is_one_frame_after_the_first_reset():
    assert settle.period(37.5e-9) == pytest.approx((110.5e-9, 910.5e-9))


def test_drift_deck_replaces_the_control_block():
    deck = settle.drift_deck(BODY, NODES, 37.5e-9)
    assert deck.startswith("* title\nxcol a b column\n.option reltol=1e-4\n.control\n")
    assert 'echo "x = 1"' not in deck
    assert "meas tran filter_end_2 find v(xcol.xpix2.filter) at=9.1050e-07" in deck
    assert "tran 50p 915.5n" in deck
    assert ".ic" not in deck


def test_drift_deck_holds_given_levels():
    deck = settle.drift_deck(BODY, NODES, 37.5e-9, {0: 0.70, 1: 0.71, 2: 0.72, 3: 0.73})
    head, _ = deck.split(".control")
    assert ".ic v(xcol.xpix3.filter)=0.730000" in head


def test_levels_go_before_the_control_block():
    deck = settle.with_levels(BODY, NODES, {0: 0.70, 1: 0.71, 2: 0.72, 3: 0.73})
    head, tail = deck.split(".control")
    assert ".ic v(xcol.xpix2.filter)=0.720000" in head
    assert 'echo "x = 1"' in tail


@pytest.mark.parametrize("low, high", [(0.670, 0.675), (0.675, 0.670), (0.700, 0.712)])
def test_settled_level_from_two_starts_in_either_order(low, high):
    first = drift_figures({pixel: low for pixel in range(4)}, SETTLED)
    second = drift_figures({pixel: high for pixel in range(4)}, SETTLED)
    slopes = settle.slopes_from(first, second, 4)
    assert slopes == pytest.approx({pixel: -0.1 for pixel in range(4)})
    assert settle.settled_levels(second, slopes) == pytest.approx(SETTLED, abs=1e-9)


def test_a_node_that_runs_away_fails():
    # A change that grows with the level has no settled point to find
    first = drift_figures({pixel: 0.670 for pixel in range(4)}, SETTLED, decay=-0.1)
    second = drift_figures({pixel: 0.675 for pixel in range(4)}, SETTLED, decay=-0.1)
    with pytest.raises(MeasurementError):
        settle.slopes_from(first, second, 4)


def test_starts_too_close_for_a_slope_fail():
    first = drift_figures({pixel: 0.670 for pixel in range(4)}, SETTLED)
    second = drift_figures({pixel: 0.6701 for pixel in range(4)}, SETTLED)
    with pytest.raises(MeasurementError):
        settle.slopes_from(first, second, 4)


def test_a_missing_figure_fails():
    first = drift_figures({pixel: 0.670 for pixel in range(4)}, SETTLED)
    second = drift_figures({pixel: 0.675 for pixel in range(4)}, SETTLED)
    del second["filter_end_3"]
    with pytest.raises(MeasurementError):
        settle.slopes_from(first, second, 4)


@pytest.mark.parametrize("levels", [{0: 0.7, 1: 0.7, 2: 0.7}, {0: 0.7, 1: 0.7, 2: 0.7, 3: -0.1},
                                    {0: 0.7, 1: 0.7, 2: 0.7, 3: float("nan")}])
def test_bad_levels_fail(levels):
    with pytest.raises(MeasurementError):
        settle.with_levels(BODY, NODES, levels)


def test_a_deck_without_control_block_fails():
    with pytest.raises(MeasurementError):
        settle.drift_deck("* title\nxcol a b column\n.end\n", NODES, 37.5e-9)


def test_distance_from_the_change_and_its_slope():
    figures = drift_figures({pixel: SETTLED[pixel] - 2e-3 for pixel in range(4)}, SETTLED)
    figures["filter_end_1"] = figures["filter_start_1"] + 0.5e-3
    assert settle.distance(figures, {pixel: -0.1 for pixel in range(4)}) == pytest.approx(5e-3)


def test_latest_slopes_keep_the_first_where_the_last_runs_start_close():
    slopes = {pixel: -0.05 for pixel in range(4)}
    first = drift_figures({pixel: 0.680 for pixel in range(4)}, SETTLED)
    second = drift_figures({0: 0.690, 1: 0.6801, 2: 0.690, 3: 0.690}, SETTLED)
    latest = settle.latest_slopes([first, second], slopes)
    assert latest == pytest.approx({0: -0.1, 1: -0.05, 2: -0.1, 3: -0.1})


def test_drift_deck_takes_any_node_list():
    nodes = [f"xpix{chain}.filter" for chain in range(12)]
    deck = settle.drift_deck(BODY, nodes, 0.0)
    assert "meas tran filter_start_11 find v(xpix11.filter) at=7.3000e-08" in deck
    assert "save v(xpix0.filter)" in deck
