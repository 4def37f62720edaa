# ============================================================================
# test_column.py   Column bench decisions, timing and power
# ============================================================================

import numpy as np
import pytest

from vouscan import column
from vouscan.waveforms import MeasurementError, read_wrdata

VDD = 1.8
FIRST = 40e-9
ROWS = 20
STEP = 0.1e-9


def timeline():
    return np.arange(0, FIRST + ROWS * column.ROW_S + 5e-9, STEP)


def pulses(time, starts, on, off):
    """A line high from start+on to start+off in every row, 0.2 ns edges."""
    wave = np.zeros_like(time)
    for start in starts:
        rise = np.clip((time - start - on) / 0.2e-9, 0, 1)
        fall = np.clip((time - start - off) / 0.2e-9, 0, 1)
        wave += VDD * (rise - fall)
    return wave


def row_list(row_length=column.ROW_S):
    return FIRST + row_length * np.arange(ROWS)


def held_output(time, starts, decisions, resolve):
    """Q held from `resolve` after each row start until the next one."""
    q = np.zeros_like(time)
    for start, value in zip(starts, decisions):
        q[time >= start + resolve] = VDD * value
    return q


def pattern(flip=None):
    values = [1 if column.expected_hit(n // 4, n % 4) else 0 for n in range(ROWS)]
    if flip is not None:
        values[flip] = 1 - values[flip]
    return values


def test_row_starts_take_sixteen_clocks():
    time = timeline()
    starts = column.row_starts(time, pulses(time, row_list(), 0, 50e-9), VDD, ROWS)
    assert starts[0] == pytest.approx(FIRST + 0.1e-9, abs=0.02e-9)
    assert np.diff(starts) == pytest.approx(column.ROW_S, abs=1e-12)


@pytest.mark.parametrize("length", [8 * column.CLOCK_S, 15 * column.CLOCK_S, 17 * column.CLOCK_S])
def test_rows_of_other_lengths_fail(length):
    time = np.arange(0, FIRST + ROWS * 17 * column.CLOCK_S, STEP)
    with pytest.raises(MeasurementError):
        column.row_starts(time, pulses(time, row_list(length), 0, 5e-9), VDD, ROWS)


def test_too_few_rows_fail():
    time = timeline()
    with pytest.raises(MeasurementError):
        column.row_starts(time, pulses(time, row_list()[:10], 0, 50e-9), VDD, ROWS)


def test_right_decisions_count_zero():
    time = timeline()
    starts = row_list()
    hit = held_output(time, starts, pattern(), 180e-9)
    assert column.wrong(column.decide(time, hit, starts, VDD)) == 0


@pytest.mark.parametrize("flip", [8, 13, 19])
def test_one_wrong_decision_counts_one(flip):
    time = timeline()
    starts = row_list()
    hit = held_output(time, starts, pattern(flip), 180e-9)
    assert column.wrong(column.decide(time, hit, starts, VDD)) == 1


def test_inverted_output_is_all_wrong():
    time = timeline()
    starts = row_list()
    hit = VDD - held_output(time, starts, pattern(), 180e-9)
    assert column.wrong(column.decide(time, hit, starts, VDD)) == 12


def test_undecided_level_is_wrong():
    time = timeline()
    starts = row_list()
    hit = held_output(time, starts, pattern(), 180e-9)
    hit[(time > starts[10] + 150e-9) & (time < starts[11])] = VDD / 2
    assert column.wrong(column.decide(time, hit, starts, VDD)) == 1


def latest(resolve, split_after, slow_row=None, slow_by=0.0):
    """Latest completion when every row's output settles `resolve` after its
    start and its latch splits `split_after` after the clock; one row may be
    slower by `slow_by`."""
    time = timeline()
    starts = row_list()
    clock = pulses(time, starts, 175e-9, 200e-9)
    q = np.zeros_like(time)
    split = np.zeros_like(time)
    for n, (start, value) in enumerate(zip(starts, pattern())):
        extra = slow_by if n == slow_row else 0.0
        q[time >= start + resolve + extra] = VDD * value
        split[(time >= start + 175e-9 + split_after + extra) & (time < start + 200e-9)] = VDD
    return column.latest_completion(time, clock, split, q, VDD - q, starts, VDD)


def test_completion_follows_the_later_of_split_and_output():
    assert latest(181e-9, 3e-9) == pytest.approx(181e-9, abs=0.2e-9)
    assert latest(176e-9, 9e-9) == pytest.approx(184e-9, abs=0.2e-9)


@pytest.mark.parametrize("slow_row", [8, 19])
def test_slowest_row_is_reported_wherever_it_is(slow_row):
    assert latest(176e-9, 2e-9, slow_row, 10e-9) == pytest.approx(187e-9, abs=0.2e-9)


def test_row_that_never_resolves_fails():
    time = timeline()
    starts = row_list()
    clock = pulses(time, starts, 175e-9, 200e-9)
    q = held_output(time, starts, pattern(), 180e-9)
    with pytest.raises(MeasurementError):
        column.completion_time(time, clock, np.zeros_like(time), q, VDD - q, starts[9], VDD)


def test_average_power_of_a_constant_and_a_ramp():
    time = np.linspace(0, 1e-6, 1001)
    assert column.average_power(time, np.full_like(time, 50e-6), 1.8, 0, 1e-6) == pytest.approx(90e-6)
    assert column.average_power(time, time * 100.0, 2.0, 0, 1e-6) == pytest.approx(100e-6)


def test_wrdata_reading(tmp_path):
    path = tmp_path / "w.dat"
    path.write_text(" time v(a) i(b)\n 0 1 2\n 1e-9 1.5 2.5\n 2e-9 2 3\n")
    waves = read_wrdata(path, ["time", "v(a)", "i(b)"])
    assert waves["v(a)"][1] == 1.5


@pytest.mark.parametrize("text", [
    "",                                               # empty
    " time v(a)\n 0 1\n 1e-9 x\n 2e-9 2\n",           # garbled value
    " time v(a)\n 0 1\n 1e-9 2 3\n 2e-9 2\n",         # extra field
    " time v(a)\n 0 1\n 0 2\n 2e-9 2\n",              # time does not increase
    " time v(b)\n 0 1\n 1e-9 2\n 2e-9 2\n",           # missing vector
])
def test_bad_waveform_files_fail(tmp_path, text):
    path = tmp_path / "w.dat"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["time", "v(a)"])


def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "none.dat", ["time"])


def test_rows_pattern_hits_pixels_zero_and_two_in_every_frame():
    assert [column.expected_hit(frame, row, "rows") for frame in (2, 3) for row in range(4)] == \
        [True, False, True, False] * 2
    assert [column.expected_hit(frame, 0) for frame in (2, 3)] == [True, False]


def test_rows_pattern_judges_alternate_decisions_wrong():
    time = timeline()
    starts = column.row_starts(time, pulses(time, row_list(), 0, 50e-9), VDD, ROWS)
    hit = held_output(time, starts, pattern(), 180e-9)
    assert column.wrong(column.decide(time, hit, starts, VDD, "rows")) == 4


def test_unknown_pattern_fails():
    with pytest.raises(MeasurementError):
        column.expected_hit(2, 0, "every")
