import pytest

from kuwirecalc.cells import refine


def test_misses_just_past_each_limit():
    # at 100 ps the percentage rules: half of 5% is 2.5 ps
    assert not refine.misses(100e-12 + 2.49e-12, 100e-12)
    assert refine.misses(100e-12 + 2.51e-12, 100e-12)
    assert refine.misses(100e-12 - 2.51e-12, 100e-12)
    # at 10 ps the time rules: half of 2 ps is 1 ps
    assert not refine.misses(10e-12 + 0.99e-12, 10e-12)
    assert refine.misses(10e-12 - 1.01e-12, 10e-12)


def test_midpoints_name_the_intervals_they_test():
    found = refine.midpoints([1.0, 2.0, 4.0], [10.0, 20.0])
    assert (1.5, 10.0, 0, None) in found and (3.0, 20.0, 1, None) in found
    assert (2.0, 15.0, None, 0) in found
    assert (3.0, 15.0, 1, 0) in found
    assert len(found) == 2 * 2 + 3 * 1 + 2 * 1


def _found(value_at):
    slews, loads = [1.0, 2.0, 3.0], [10.0, 20.0]
    arcs = [{"pin": "A", "output": "Y", "states": [{}]}]
    probes = refine.midpoints(slews, loads)
    points = [(s, l) for s in slews for l in loads] + [(s, l) for s, l, _, _ in probes]
    found = {(0, table, s, l): value_at(s, l) for table in refine.TABLES for s, l in points}
    return found, arcs, slews, loads, probes


def test_a_bend_in_the_second_slew_interval_splits_it_alone():
    # linear everywhere but for a bump at slew 2.5, 10 ps high on a 100 ps level
    found, arcs, slews, loads, probes = _found(lambda s, l: 100e-12 + (10e-12 if s == 2.5 else 0.0) + l * 1e-13)
    split_slews, split_loads, worst = refine.check(found, arcs, slews, loads, probes)
    assert (split_slews, split_loads) == ({1}, set())
    assert worst[0] == pytest.approx(10 / (0.05 * 111))


def test_a_linear_table_splits_nothing():
    found, arcs, slews, loads, probes = _found(lambda s, l: 1e-12 * s + 1e-13 * l)
    assert refine.check(found, arcs, slews, loads, probes)[:2] == (set(), set())


def test_a_miss_at_a_centre_alone_splits_both_intervals():
    found, arcs, slews, loads, probes = _found(lambda s, l: 100e-12 + (10e-12 if (s, l) == (1.5, 15.0) else 0.0))
    assert refine.check(found, arcs, slews, loads, probes)[:2] == ({0}, {0})
