import pytest

from conftest import CASES
from kuwirecalc.rc import rctree

SECTION = """* one section
vin in 0 pwl(0 0 20p 1.8)
r1 in y 1k
c1 y 0 100f
"""


def test_deck_with_continuations_suffixes_and_comments():
    network = rctree.parse("""* title line, whatever it holds: r9 x y 1
vin in 0 dc 1.8   $ the source
rs in a 2k
r1 a
+ b 1.5meg
ca a 0 10f ; near end
* a full-line comment
cb b 0 .5p
.tran 1p 1n 0 1p uic
.end
""")
    assert network.nodes == ["a", "b"]
    assert network.resistors == [(0, 1, 1.5e6)]
    assert network.source_resistors == [(0, 2000.0)]
    assert network.capacitors == [(0, None, pytest.approx(10e-15)), (1, None, pytest.approx(0.5e-12))]
    assert network.source.values == (1.8,) and network.source.corners == ()
    assert network.is_tree()


def test_node_names_fold_to_lower_case_as_in_ngspice():
    network = rctree.parse("* cases\nVin IN 0 dc 1\nR1 in A 1k\nC1 a 0 1f\nR2 a B 1k\nC2 b GND 1f\n")
    assert network.nodes == ["a", "b"] and network.source.node == "in"
    assert network.is_tree()


def test_source_crossings():
    ramp = rctree.parse(SECTION).source
    assert ramp.corners == (20e-12,)
    assert ramp.crossing(0.9) == pytest.approx(10e-12)
    assert ramp.crossing(0.36) == pytest.approx(4e-12)
    step = rctree.parse(SECTION.replace("pwl(0 0 20p 1.8)", "dc 1.8")).source
    assert step.crossing(0.9) == 0.0
    falling = rctree.parse(SECTION.replace("pwl(0 0 20p 1.8)", "pwl(0 0 20p -1.8)")).source
    assert falling.crossing(-0.9) == pytest.approx(10e-12)
    with pytest.raises(rctree.NetworkError, match="never reaches"):
        ramp.crossing(2.0)


def test_coupling_capacitor_makes_a_general_network():
    network = rctree.parse(SECTION + "r2 y z 1k\nc2 z 0 10f\ncc y z 5f\n")
    assert network.capacitors[-1] == (0, 1, pytest.approx(5e-15))
    assert not network.is_tree()


GARBLED = [
    ("c2 w 0 10f\n", "line 5: node w has no resistive path"),
    ("r2 y w -1k\nc2 w 0 1f\n", "line 5: r2 is -1k"),
    ("r2 y w 1k\nc2 w 0 0\n", "line 6: c2 is 0"),
    ("r2 y w 1x5\n", "line 5: '1x5' is not a number"),
    ("r2 y w\n", "line 5: 'r2 y w' is not NAME NODE NODE VALUE"),
    ("l1 y 0 1n\n", "line 5: 'l1' is not an R, C or V element"),
    (".include other.sp\n", "line 5: '.include' is not read"),
    ("r1 y z 1k\n", "line 5: element r1 is also on line 3"),
    ("v2 z 0 dc 1\nr2 z y 1k\n", "one source, not 2"),
    ("r2 in 0 1k\n", "line 5: r2 shorts the source to ground"),
    ("c2 in 0 1f\n", "line 5: c2 sits on the source node"),
    ("r2 y 0 1k\n", "line 5: r2 goes to ground"),
    (".tran 1p 1n\n", "line 5: .tran needs uic"),
    ("c2 y y 1f\n", "line 5: both ends of c2 are on one node"),
]


@pytest.mark.parametrize("extra, message", GARBLED)
def test_garbled_decks_fail_naming_the_line(extra, message):
    with pytest.raises(rctree.NetworkError, match=message.replace("(", r"\(").replace(")", r"\)")):
        rctree.parse(SECTION + extra)


def test_garbled_sources_fail():
    for wave, message in [("pwl(0 0 20p)", "time and value pairs"), ("pwl(0 0 20p 1 10p 0)", "must increase"),
                          ("pwl(5p 0 20p 1)", "start at time 0"), ("sin(0 1 1g)", "DC level or a pwl"),
                          ("dc 1.8.1", "not a number")]:
        with pytest.raises(rctree.NetworkError, match=message):
            rctree.parse(SECTION.replace("pwl(0 0 20p 1.8)", wave))
    with pytest.raises(rctree.NetworkError, match="one source, not 0"):
        rctree.parse("* no source\nr1 a b 1k\nc1 b 0 1f\n")
    with pytest.raises(rctree.NetworkError, match="no resistor joins source"):
        rctree.parse("* source alone\nvin in 0 dc 1\nr1 a b 1k\nc1 b 0 1f\n")
    with pytest.raises(rctree.NetworkError, match="line 2: continuation with no line before it"):
        rctree.parse("* title\n+ 1k\n")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(rctree.NetworkError, match="no deck"):
        rctree.read(tmp_path / "none.sp")


def test_elements_read_back_as_the_same_network():
    for network in (rctree.random_tree("t", 50, 3, 100.0, 1e-15, rctree.drive(1.8, 20e-12), 500.0, 2e-15),
                    rctree.add_loops(rctree.uniform_ladder("l", 10, 10.0, 1e-15, rctree.drive(1.8, 0.0), 300.0), 3, 1, 10.0)):
        again = rctree.parse("* again\n" + "\n".join(rctree.elements(network)) + "\n")
        assert again.nodes == network.nodes
        assert again.resistors == network.resistors
        assert again.capacitors == network.capacitors
        assert again.source_resistors == network.source_resistors
        assert (again.source.times, again.source.values) == (network.source.times, network.source.values)


def test_generators_are_fixed_by_their_seed():
    source = rctree.drive(1.8, 0.0)
    first = rctree.random_tree("t", 300, 9, 100.0, 1e-15, source, 500.0, 2e-15)
    again = rctree.random_tree("t", 300, 9, 100.0, 1e-15, source, 500.0, 2e-15)
    other = rctree.random_tree("t", 300, 10, 100.0, 1e-15, source, 500.0, 2e-15)
    assert first.resistors == again.resistors and first.capacitors == again.capacitors
    assert first.resistors != other.resistors


def _depths(network):
    parent = {child: above for child, above, _ in network.resistors}
    depths = []
    for node in range(len(network.nodes)):
        depth = 0
        while node in parent:
            node, depth = parent[node], depth + 1
        depths.append(depth)
    return depths


def test_tree_branches_are_unequal():
    network = rctree.random_tree("t", 200, 4, 100.0, 1e-15, rctree.drive(1.8, 0.0), 500.0, 2e-15)
    leaves = [node for node in range(200) if node not in {above for _, above, _ in network.resistors}]
    depths = _depths(network)
    assert network.is_tree()
    assert len(leaves) > 10
    assert max(depths[leaf] for leaf in leaves) > 3 * min(depths[leaf] for leaf in leaves)


def test_ladders_from_two_to_two_thousand_nodes():
    source = rctree.drive(1.8, 0.0)
    small = rctree.uniform_ladder("u", 2, 10.0, 1e-15, source, 300.0, 2e-15)
    assert small.resistors == [(1, 0, 10.0)]
    assert small.capacitors == [(0, None, 1e-15), (1, None, pytest.approx(3e-15))]
    large = rctree.tapered_ladder("t", 2000, 10.0, 1e-15, 0.25, source, 300.0)
    resistances = [value for _, _, value in large.resistors]
    assert len(large.nodes) == 2000 and resistances == sorted(resistances)
    assert resistances[-1] == pytest.approx(40.0)
    assert large.capacitors[-1][2] == pytest.approx(0.625e-15)


def test_generators_refuse_bad_figures():
    source = rctree.drive(1.8, 0.0)
    with pytest.raises(rctree.NetworkError, match="source resistance must be positive"):
        rctree.uniform_ladder("u", 5, 10.0, 1e-15, source, 0.0)
    with pytest.raises(rctree.NetworkError, match="positive"):
        rctree.uniform_ladder("u", 5, -10.0, 1e-15, source, 10.0)
    with pytest.raises(rctree.NetworkError, match="negative"):
        rctree.drive(1.8, -1e-12)


def test_loops_make_a_general_network():
    tree = rctree.random_tree("t", 30, 5, 100.0, 1e-15, rctree.drive(1.8, 0.0), 500.0)
    looped = rctree.add_loops(tree, 4, 5, 100.0)
    assert tree.is_tree() and not looped.is_tree()
    assert len(looped.resistors) == len(tree.resistors) + 4


def test_loops_stop_when_no_pair_is_left():
    tree = rctree.uniform_ladder("l", 3, 10.0, 1e-15, rctree.drive(1.8, 0.0), 300.0)
    assert len(rctree.add_loops(tree, 1, 1, 10.0).resistors) == 3
    with pytest.raises(rctree.NetworkError, match="no pair of nodes left"):
        rctree.add_loops(tree, 2, 1, 10.0)


def test_case_deck_reads():
    network = rctree.read(CASES / "rc_tree.sp")
    assert network.nodes == ["a", "b", "c1", "d1", "d2"]
    assert network.total_capacitance() == pytest.approx(7.67e-15)
