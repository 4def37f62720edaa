# ============================================================================
# test_search.py   Bisection with parallel probes
# ============================================================================

from concurrent.futures import ThreadPoolExecutor

import pytest

from vouscan import search
from vouscan.waveforms import MeasurementError


@pytest.fixture
def pool():
    with ThreadPoolExecutor(3) as executor:
        yield executor


@pytest.mark.parametrize("edge", [0.37, 123.4, 819.2])
def test_finds_a_known_edge(pool, edge):
    point, width = search.bisect(lambda x: x >= edge, 0.0, 820.0, 5, 3, pool)
    assert width == pytest.approx(820.0 / 4 ** 5)
    assert abs(point - edge) <= width / 2


def test_a_falling_predicate_is_searched_as_its_complement(pool):
    point, width = search.bisect(lambda x: not x < 50.0, 40.0, 60.0, 3, 3, pool)
    assert abs(point - 50.0) <= width / 2


def test_probes_run_on_the_pool_together(pool):
    seen = []
    search.bisect(lambda x: seen.append(x) or x > 1.0, 0.0, 4.0, 1, 3, pool)
    assert sorted(seen) == [1.0, 2.0, 3.0]


def test_a_predicate_that_is_not_monotonic_raises(pool):
    with pytest.raises(MeasurementError):
        search.bisect(lambda x: 20.0 < x < 60.0, 0.0, 100.0, 2, 3, pool)


@pytest.mark.parametrize("rounds, probes", [(0, 3), (2, 0)])
def test_an_empty_search_raises(pool, rounds, probes):
    with pytest.raises(MeasurementError):
        search.bisect(lambda x: x > 1.0, 0.0, 2.0, rounds, probes, pool)
