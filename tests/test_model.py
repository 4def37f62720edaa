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


def population(gains=(50.0,), pedestals=(0.0,), offsets=(0.0,), noise=25.0):
    return model.Population(gain_uv_per_e=np.array(gains, dtype=float),
                            pedestal_mv=np.array(pedestals, dtype=float),
                            offset_mv=np.array(offsets, dtype=float), noise_e=noise)


def test_threshold_meets_the_efficiency_exactly():
    pixels = population(gains=[50.0] * 8, pedestals=[0.0] * 8, offsets=[0.0] * 8)
    threshold = model.threshold_for_efficiency(pixels)
    assert threshold == pytest.approx((820 - 2.5758293 * 25) * 0.05, rel=1e-6)
    assert model.efficiency_at(pixels, threshold) == pytest.approx(0.995, abs=1e-9)


def test_fake_hit_of_a_known_threshold():
    # 410 e- at 25 e- rms is 16.4 sigma
    log10 = model.fake_hit_log10(population(), 20.5)
    assert 10 ** log10 == pytest.approx(0.5 * math.erfc(16.4 / math.sqrt(2)), rel=1e-6)


def test_fake_hit_far_below_the_smallest_double():
    # 820 e- at 10 e- rms is 82 sigma: erfc underflows, the log does not
    log10 = model.fake_hit_log10(population(noise=10.0), 41.0)
    assert math.erfc(82 / math.sqrt(2)) == 0.0
    # asymptotic tail: exp(-x^2/2) / (x sqrt(2 pi)) * (1 - 1/x^2)
    expected = (-82 ** 2 / 2 - math.log(82 * math.sqrt(2 * math.pi)) + math.log(1 - 82 ** -2)) / math.log(10)
    assert log10 == pytest.approx(expected, abs=1e-3)
    assert model.probability_text(log10).endswith("e-1463")


def test_probability_text_of_known_logarithms():
    assert model.probability_text(-4.0) == "1.0000e-4"
    assert model.probability_text(math.log10(3.2e-7)) == "3.2000e-7"
    assert model.probability_text(-600.5) == "3.1623e-601"


def test_probability_text_rounds_up_to_the_next_decade():
    # log10 of 0.999999 and of 9.99999e-5 round to a mantissa of 10
    assert model.probability_text(math.log10(0.999999)) == "1.0000e+0"
    assert model.probability_text(math.log10(9.99999e-5)) == "1.0000e-4"


@pytest.mark.parametrize("name, values, setter", [
    ("offset", [5.0, -5.0, 0.0, 0.0], "offsets"),
    ("offset", [-5.0, 0.0, 0.0, 5.0], "offsets"),
    ("pedestal", [5.0, -5.0, 0.0, 0.0], "pedestals"),
    ("pedestal", [0.0, 5.0, -5.0, 0.0], "pedestals"),
])
def test_worst_pixels_are_taken_in_either_order(name, values, setter):
    pixels = population(**{"gains": [50.0] * 4, "pedestals": [0.0] * 4, "offsets": [0.0] * 4,
                           setter: values})
    threshold = model.threshold_for_efficiency(pixels)
    # the pixel at +5 mV sets the threshold, the one at -5 mV the fake hits
    assert threshold == pytest.approx((820 - 2.5758293 * 25) * 0.05 - 5.0, rel=1e-6)
    assert model.fake_hit_log10(pixels, threshold) == pytest.approx(
        model.fake_hit_log10(population(**{setter: [-5.0]}), threshold))
    assert model.efficiency_at(pixels, threshold) == pytest.approx(0.995, abs=1e-9)


@pytest.mark.parametrize("gains", [[40.0, 60.0], [60.0, 40.0]])
def test_lowest_gain_sets_the_threshold_and_highest_the_fake_hits(gains):
    pixels = population(gains=gains, pedestals=[0.0, 0.0], offsets=[0.0, 0.0])
    threshold = model.threshold_for_efficiency(pixels)
    assert threshold == pytest.approx((820 - 2.5758293 * 25) * 0.040, rel=1e-6)
    assert model.fake_hit_log10(pixels, threshold) == pytest.approx(
        model.fake_hit_log10(population(gains=[60.0]), threshold))


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 0, 1], [1, 2, 0]])
def test_common_threshold_comes_from_the_worst_corner(order):
    corners = [population(gains=[gain]) for gain in (50.0, 45.0, 55.0)]
    shuffled = [corners[k] for k in order]
    threshold, worst = model.common_threshold(shuffled)
    assert threshold == pytest.approx((820 - 2.5758293 * 25) * 0.045, rel=1e-6)
    assert order[worst] == 1


def test_common_threshold_needs_a_corner():
    with pytest.raises(MeasurementError):
        model.common_threshold([])


def test_noise_beyond_the_signal_gives_fake_hits_above_one_half():
    # 820 e- at 99.5% with 400 e- rms needs a threshold below zero charge
    pixels = population(noise=400.0)
    threshold = model.threshold_for_efficiency(pixels)
    assert threshold == pytest.approx((820 - 2.5758293 * 400) * 0.05, rel=1e-6)
    assert 10 ** model.fake_hit_log10(pixels, threshold) == pytest.approx(
        model.s_curve(0.0, (820 - 2.5758293 * 400), 400.0), rel=1e-6)
    assert 10 ** model.fake_hit_log10(pixels, threshold) > 0.5


def test_population_shares_offsets_within_a_column():
    ch = channel(offset_mv=0.2, offset_sigma_mv=1.0, gain_sigma=0.02, pedestal_sigma_mv=0.3)
    pixels = model.draw_population(ch, 1000, seed=7)
    offsets = pixels.offset_mv
    assert len(offsets) == 4000
    assert np.all(offsets[0:4] == offsets[0])
    assert np.mean(offsets[::4]) == pytest.approx(0.2, abs=0.1)
    assert np.std(offsets[::4]) == pytest.approx(1.0, rel=0.1)
    assert np.std(pixels.gain_uv_per_e) / 50.0 == pytest.approx(0.02, rel=0.1)
    assert np.std(pixels.pedestal_mv) == pytest.approx(0.3, rel=0.1)
    assert len(set(pixels.gain_uv_per_e[0:4])) == 4
    again = model.draw_population(ch, 1000, seed=7)
    assert np.array_equal(pixels.gain_uv_per_e, again.gain_uv_per_e)
    assert np.array_equal(offsets, again.offset_mv)


def test_channel_round_trip(tmp_path):
    ch = channel(gain_sigma=0.01, pedestal_sigma_mv=0.1)
    ch.save(tmp_path / "channel.json")
    assert model.Channel.load(tmp_path / "channel.json") == ch


@pytest.mark.parametrize("text", ["", "{", '{"noise_e": 10}', '{"gain_column_uv_per_e": "x"}'])
def test_garbled_channel_file_fails(tmp_path, text):
    (tmp_path / "channel.json").write_text(text)
    with pytest.raises(MeasurementError):
        model.Channel.load(tmp_path / "channel.json")


def test_missing_channel_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        model.Channel.load(tmp_path / "none.json")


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
    {"gain_sigma": -0.01},
    {"gain_sigma": 0.3},
    {"pedestal_sigma_mv": -1.0},
])
def test_bad_parameters_fail(changes):
    with pytest.raises(MeasurementError):
        channel(**changes)


def test_empty_population_fails():
    with pytest.raises(MeasurementError):
        model.draw_population(channel(), 0, seed=1)


def write_run(folder, point, ch):
    (folder / "spec/model" / point).mkdir(parents=True)
    ch.save(folder / "spec/model" / point / "channel.json")


def test_runs_are_found_by_corner_and_sample(tmp_path):
    write_run(tmp_path, "tt", channel())
    write_run(tmp_path, "ss_cold_sample_2", channel(noise_e=12.0))
    write_run(tmp_path, "ff_hot_sample_1", channel(noise_e=14.0))
    runs = model.load_runs(tmp_path, ("tt", "ss_cold", "ff_hot"))
    assert sorted(runs) == [("ff_hot", 1), ("ss_cold", 2), ("tt", 0)]
    assert runs[("ss_cold", 2)].noise_e == 12.0


def test_a_missing_corner_fails(tmp_path):
    write_run(tmp_path, "tt", channel())
    with pytest.raises(MeasurementError, match="ss_cold"):
        model.load_runs(tmp_path, ("tt", "ss_cold"))


def test_shot_noise_above_the_total_fails():
    with pytest.raises(MeasurementError):
        channel(noise_e=10.0, shot_e=11.0)


def test_switching_points_of_known_pixels():
    pixels = population(gains=[50.0, 40.0], pedestals=[1.0, 0.0], offsets=[0.0, -2.0])
    # (20.5 + 0 + 1) / 50 uV and (20.5 - 2 + 0) / 40 uV
    assert model.switching_points_e(pixels, 20.5) == pytest.approx([430.0, 462.5])


def test_shot_noise_above_the_total_fails_in_the_frame_scaling():
    with pytest.raises(MeasurementError):
        model.noise_for_frame(3.0, 4.0, 800e-9)


@pytest.mark.parametrize("ratio, used", [(0.9, 0.9), (1.1, 1.0)])
def test_lower_of_the_two_arrival_gains_sets_the_threshold(ratio, used):
    pixels = model.Population(gain_uv_per_e=np.array([50.0]), pedestal_mv=np.array([0.0]),
                              offset_mv=np.array([0.0]), noise_e=25.0, early_gain_ratio=ratio)
    threshold = model.threshold_for_efficiency(pixels)
    assert threshold == pytest.approx((820 - 2.5758293 * 25) * 0.05 * used, rel=1e-6)
    assert model.efficiency_at(pixels, threshold) == pytest.approx(0.995, abs=1e-9)
    # an empty frame does not depend on the hit's arrival
    assert model.fake_hit_log10(pixels, threshold) == pytest.approx(
        model.fake_hit_log10(population(), threshold))


@pytest.mark.parametrize("memory", [2.0, -2.0])
def test_memory_costs_efficiency_or_fake_hits_by_its_sign(memory):
    pixels = model.Population(gain_uv_per_e=np.array([50.0]), pedestal_mv=np.array([0.0]),
                              offset_mv=np.array([0.0]), noise_e=25.0, memory_mv=memory)
    threshold = model.threshold_for_efficiency(pixels)
    plain = (820 - 2.5758293 * 25) * 0.05
    if memory > 0:
        # a raised decision level after a hit needs a lower threshold
        assert threshold == pytest.approx(plain - memory, rel=1e-6)
        assert model.fake_hit_log10(pixels, threshold) == pytest.approx(
            model.fake_hit_log10(population(), threshold))
    else:
        # a lowered one leaves the threshold and makes the next empty frame easier to take
        assert threshold == pytest.approx(plain, rel=1e-6)
        assert model.fake_hit_log10(pixels, threshold) == pytest.approx(
            model.fake_hit_log10(population(pedestals=[memory]), threshold))


def test_early_gain_ratio_out_of_range_fails():
    with pytest.raises(MeasurementError):
        channel(early_gain_ratio=0.3)


def test_population_carries_the_arrival_ratio_and_memory():
    pixels = model.draw_population(channel(early_gain_ratio=0.93, memory_mv=0.4), 2, seed=1)
    assert pixels.early_gain_ratio == 0.93 and pixels.memory_mv == 0.4


@pytest.mark.parametrize("early, late, taken, want", [
    (50.0, 55.0, "early", 1.0),       # the gain run took the harder one
    (50.0, 55.0, "late", 50 / 55),    # the spread run finds the other harder
    (55.0, 50.0, "late", 1.0),
    (55.0, 50.0, "early", 50 / 55),
])
def test_harder_arrival_ratio_in_both_orders(early, late, taken, want):
    assert model.harder_arrival_ratio(early, late, taken) == pytest.approx(want)


@pytest.mark.parametrize("early, late, taken", [(50.0, 55.0, "middle"), (0.0, 55.0, "late"),
                                                 (50.0, float("nan"), "early")])
def test_harder_arrival_ratio_refuses_bad_input(early, late, taken):
    with pytest.raises(MeasurementError):
        model.harder_arrival_ratio(early, late, taken)
