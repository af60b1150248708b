import pytest

from conftest import CASES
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


# the extension of the loads

ARCS = [{"pin": "A", "output": "Y", "states": [{}]}]


def _extension(value_at, slews, loads):
    return {(0, table, s, l): value_at(s, l) for table in refine.TABLES for s in slews for l in loads}


@pytest.mark.parametrize("bend, missed", [(0.024, False), (0.026, True)])
def test_an_extension_just_inside_and_past_half_the_bound(bend, missed):
    # straight from 10 to 20 fF at 5 ps/fF, and bent at 40 fF by a share of its own 200 ps
    slews, first, last, probe = [1e-10], 10e-15, 20e-15, 40e-15

    def value(s, l):
        straight = 5e-12 * l / 1e-15
        return straight * (1 + bend) if l == probe else straight

    worst, found_miss = refine.extension_misses(_extension(value, slews, [first, last, probe]), ARCS, slews,
                                                first, last, probe)
    assert found_miss is missed
    assert worst[0] == pytest.approx(200e-12 * bend / (0.05 * 200e-12 * (1 + bend)))


class _Kit:
    def liberty(self, corner):
        return CASES / "header.lib"


class _Facts:
    name = "sky130_fd_sc_hd__inv_1"


def test_extend_doubles_until_the_last_interval_is_straight(monkeypatch):
    # a delay that bends below 40 fF and is straight at 5 ps/fF from there on
    def value(s, l):
        femto = l / 1e-15
        return 5e-12 * femto + (0.1e-12 * (40 - femto) ** 2 if femto < 40 else 0.0)

    def simulated(kit, facts, corner, thresholds, points, found, folder, netlists, cores):
        found.update({(0, table, s, l): value(s, l) for table in refine.TABLES for s, l in points})
        return ARCS

    monkeypatch.setattr(refine, "simulate", simulated)
    lines = []
    loads = refine.extend(_Facts(), [0.1], [0.005, 0.01], out=lines.append, kit=_Kit())
    # the interval from 20 to 40 fF still bends, and the one from 40 to 80 fF extends to 160 fF
    assert loads == pytest.approx([0.005, 0.01, 0.02, 0.04, 0.08])
    assert len(lines) == 4


def test_extend_that_never_straightens_fails(monkeypatch):
    def simulated(kit, facts, corner, thresholds, points, found, folder, netlists, cores):
        found.update({(0, table, s, l): 1e-12 * (l / 1e-15) ** 2 for table in refine.TABLES for s, l in points})
        return ARCS

    monkeypatch.setattr(refine, "simulate", simulated)
    with pytest.raises(refine.grids.GridError, match="still misses at twice its load after 6 extensions"):
        refine.extend(_Facts(), [0.1], [0.005, 0.01], out=lambda line: None, kit=_Kit())
