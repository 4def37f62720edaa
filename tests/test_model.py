# ============================================================================
# test_model.py   Hit-decision model
# ============================================================================

import math

import numpy as np
import pytest

from vouscan import model
from vouscan.waveforms import MeasurementError


def channel(**changes):
    values = dict(gain_column_uv_per_e=50.0, noise_e=25.0, offset_mv=0.0,
                  offset_sigma_mv=1.0, pedestal_mv=0.0)
    values.update(changes)
    return model.Channel(**values)


def test_switching_point_in_electrons():
    assert model.switching_point_e(channel(), 20.5) == pytest.approx(410.0)


@pytest.mark.parametrize("name", ["offset_mv", "pedestal_mv"])
def test_offset_and_pedestal_raise_the_switching_point(name):
    assert model.switching_point_e(channel(**{name: 1.0}), 20.5) == pytest.approx(430.0)
    assert model.switching_point_e(channel(**{name: -1.0}), 20.5) == pytest.approx(390.0)


def test_s_curve_is_half_at_the_switching_point_and_rises():
    assert model.s_curve(410.0, 410.0, 25.0) == pytest.approx(0.5)
    assert model.s_curve(435.0, 410.0, 25.0) == pytest.approx(0.841345, abs=1e-6)
    assert model.s_curve(385.0, 410.0, 25.0) == pytest.approx(0.158655, abs=1e-6)


def test_threshold_meets_the_efficiency_exactly():
    ch = channel()
    offsets = np.zeros(8)
    threshold = model.threshold_for_efficiency(ch, offsets)
    assert threshold == pytest.approx((820 - 2.5758293 * 25) * 0.05, rel=1e-6)
    assert model.efficiency_at(ch, offsets, threshold) == pytest.approx(0.995, abs=1e-9)


def test_fake_hit_of_a_known_threshold():
    ch = channel()
    # 410 e- at 25 e- rms is 16.4 sigma
    assert model.fake_hit_probability(ch, np.zeros(4), 20.5) == pytest.approx(
        0.5 * math.erfc(16.4 / math.sqrt(2)), rel=1e-6)


@pytest.mark.parametrize("offsets", [[5.0, -5.0, 0.0, 0.0], [-5.0, 0.0, 0.0, 5.0]])
def test_worst_pixels_are_taken_in_either_order(offsets):
    ch = channel()
    offsets = np.array(offsets)
    threshold = model.threshold_for_efficiency(ch, offsets)
    # the pixel with +5 mV sets the threshold, the one with -5 mV the fake hits
    assert threshold == pytest.approx((820 - 2.5758293 * 25) * 0.05 - 5.0, rel=1e-6)
    assert model.fake_hit_probability(ch, offsets, threshold) == pytest.approx(
        model.fake_hit_probability(ch, np.array([-5.0]), threshold))
    assert model.efficiency_at(ch, offsets, threshold) == pytest.approx(0.995, abs=1e-9)


def test_population_shares_offsets_within_a_column():
    offsets = model.column_offsets_mv(channel(offset_mv=0.2, offset_sigma_mv=1.0), 1000, seed=7)
    assert len(offsets) == 4000
    assert np.all(offsets[0:4] == offsets[0])
    assert np.mean(offsets[::4]) == pytest.approx(0.2, abs=0.1)
    assert np.std(offsets[::4]) == pytest.approx(1.0, rel=0.1)
    again = model.column_offsets_mv(channel(offset_mv=0.2, offset_sigma_mv=1.0), 1000, seed=7)
    assert np.array_equal(offsets, again)


def test_shot_noise_of_a_picoampere():
    assert model.shot_noise_e(1e-12, 800e-9) == pytest.approx(3.16, abs=0.01)
    assert model.shot_noise_e(1e-12, 50e-6) == pytest.approx(25.0, abs=0.1)


def test_noise_grows_with_the_frame():
    assert model.noise_for_frame(20.0, 3.0, 800e-9) == pytest.approx(20.0)
    assert model.noise_for_frame(20.0, 3.0, 3.2e-6) == pytest.approx(math.sqrt(400 - 9 + 36))


@pytest.mark.parametrize("changes", [
    {"gain_column_uv_per_e": float("nan")},
    {"gain_column_uv_per_e": 0.0},
    {"noise_e": -1.0},
    {"offset_sigma_mv": -0.1},
    {"pedestal_mv": float("inf")},
])
def test_bad_parameters_fail(changes):
    with pytest.raises(MeasurementError):
        channel(**changes)


def test_empty_population_fails():
    with pytest.raises(MeasurementError):
        model.column_offsets_mv(channel(), 0, seed=1)
