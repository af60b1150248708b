import math

import numpy as np
import pytest

from kuwirecalc.rc import moments, rctree

R, C = 1e3, 100e-15


def section():
    return rctree.parse(f"* one section\nvin in 0 dc 1.8\nr1 in y {R}\nc1 y 0 {C}\n")


def two_node_ladder():
    return rctree.parse("* two nodes\nvin in 0 dc 1.8\nrs in a 500\nca a 0 20f\nr2 a b 2k\ncb b 0 30f\n")


# hand checks

def test_elmore_of_a_two_node_ladder_by_hand():
    # Rs (C1 + C2) at a, and Rs (C1 + C2) + R2 C2 at b
    network = two_node_ladder()
    expected = [500 * 50e-15, 500 * 50e-15 + 2000 * 30e-15]
    assert moments.elmore(moments.tree_moments(network)) == pytest.approx(expected, rel=1e-12)
    assert moments.elmore(moments.solved_moments(network)) == pytest.approx(expected, rel=1e-12)


def test_one_section_gives_the_single_pole_figures():
    found = moments.node_moments(section())
    assert moments.d2m(found)[0] == pytest.approx(R * C * math.log(2), rel=1e-12)
    assert moments.step_slew(found)[0] == pytest.approx(R * C * math.log(4), rel=1e-12)
    assert moments.elmore_slew(found)[0] == pytest.approx(R * C * math.log(4), rel=1e-12)
    # other thresholds scale the same pole: 10% to 90% is ln 9
    assert moments.step_slew(found, 0.1, 0.9)[0] == pytest.approx(R * C * math.log(9), rel=1e-12)


def test_peri_adds_the_input_slew_in_quadrature():
    assert moments.peri(np.array([3e-12, 0.0]), 4e-12) == pytest.approx([5e-12, 4e-12])
    with pytest.raises(moments.MomentError, match="negative"):
        moments.peri(np.array([1e-12]), -1e-12)


def _fine_line(sections):
    """An open uniform line of total R and C as a ladder with half sections at both ends."""
    resistance, capacitance = R / sections, C / sections
    lines = ["* line", "vin in 0 dc 1", "rs in n0 1"]
    for number in range(sections + 1):
        share = 0.5 if number in (0, sections) else 1.0
        lines.append(f"c{number} n{number} 0 {capacitance * share:.17g}")
        if number:
            lines.append(f"r{number} n{number - 1} n{number} {resistance:.17g}")
    return rctree.parse("\n".join(lines) + "\n")


def test_open_uniform_line_pi_model_by_hand():
    # O'Brien and Savarino on a distributed line: C1 = C/6, C2 = 5C/6, R = 12R/25
    network = _fine_line(400)
    for admittance in (moments.traced_admittance(network), moments.solved_admittance(network)):
        pi = moments.pi_model(*admittance)
        assert pi.c1 == pytest.approx(C / 6, rel=1e-4)
        assert pi.c2 == pytest.approx(5 * C / 6, rel=1e-4)
        assert pi.r == pytest.approx(12 * R / 25, rel=1e-4)


def test_driving_point_moments_of_one_section_by_hand():
    # y1 = C, y2 = -R C^2, y3 = R^2 C^3 for a resistor into a capacitor
    network = rctree.parse(f"* near and far\nvin in 0 dc 1\nrs in a 10\nca a 0 {C}\nr1 a b {R}\ncb b 0 {C}\n")
    y1, y2, y3 = moments.admittance_moments(network)
    assert (y1, y2, y3) == pytest.approx((2 * C, -R * C ** 2, R ** 2 * C ** 3), rel=1e-12)
    pi = moments.pi_model(y1, y2, y3)
    assert (pi.c1, pi.r, pi.c2) == pytest.approx((C, R, C), rel=1e-12)


# special and general networks

def test_whole_capacitance_on_the_driver_is_a_lumped_load():
    network = rctree.parse("* lumped\nvin in 0 dc 1\nrs in a 100\nca a 0 5f\ncb a 0 3f\n")
    pi = moments.network_pi(network)
    assert pi.lumped and (pi.c1, pi.r, pi.c2) == pytest.approx((8e-15, 0.0, 0.0))


def test_traced_and_solved_moments_agree_on_a_tree():
    network = rctree.random_tree("t", 300, 11, 100.0, 1e-15, rctree.drive(1.8, 0.0), 700.0, 2e-15)
    assert moments.tree_moments(network, 3) == pytest.approx(moments.solved_moments(network, 3), rel=1e-9)
    assert moments.traced_admittance(network) == pytest.approx(moments.solved_admittance(network), rel=1e-9)


def test_a_loop_is_solved_and_refused_by_path_tracing():
    looped = rctree.add_loops(rctree.uniform_ladder("l", 6, 100.0, 1e-15, rctree.drive(1.0, 0.0), 50.0), 2, 3, 100.0)
    solved = moments.node_moments(looped)
    assert np.all(solved[0] == pytest.approx(1.0))
    with pytest.raises(moments.MomentError, match="loop"):
        moments.tree_moments(looped)


def test_coupling_capacitor_moments_by_hand():
    # both ends of a coupling capacitor start and end at the source's level, so it carries no charge
    # in the first moment and the Elmore delays are those without it
    network = rctree.parse("* coupled\nvin in 0 dc 1\nrs in a 500\nca a 0 20f\nr2 a b 2k\ncb b 0 30f\ncc a b 10f\n")
    assert moments.elmore(moments.node_moments(network)) == pytest.approx(
        [500 * 50e-15, 500 * 50e-15 + 2000 * 30e-15], rel=1e-12)


def test_moments_not_of_an_rc_network_fail():
    with pytest.raises(moments.MomentError, match="m1 must be negative"):
        moments.d2m(np.array([[1.0], [1e-12], [1e-24]]))
    with pytest.raises(moments.MomentError, match="m1 must be negative"):
        moments.step_slew(np.array([[1.0], [-1e-12], [0.1e-24]]))
    with pytest.raises(moments.MomentError, match="y2 < 0 < y3"):
        moments.pi_model(1e-15, 1e-27, 1e-39)
    with pytest.raises(moments.MomentError, match="positive capacitance"):
        moments.pi_model(0.0, 0.0, 0.0)
    with pytest.raises(moments.MomentError, match="share between 0 and 1"):
        moments.d2m(moments.node_moments(section()), 1.0)


def test_pi_model_needs_one_driver_node():
    network = rctree.parse("* two feeds\nvin in 0 dc 1\nr1 in a 100\nr2 in b 100\nca a 0 1f\ncb b 0 1f\n")
    with pytest.raises(moments.MomentError, match="feeds 2 nodes"):
        moments.network_pi(network)


def test_estimates_combine_the_ramp_by_hand():
    # a 100 ps ramp has a 60 ps slew from 20% to 80%; the section's own is RC ln 4
    network = rctree.parse(f"* ramp\nvin in 0 pwl(0 0 100p 1.8)\nr1 in y {R}\nc1 y 0 {C}\n")
    found = moments.estimates(network, moments.node_moments(network))
    own = R * C * math.log(4)
    assert found["elmore"][0][0] == pytest.approx(R * C, rel=1e-12)
    assert found["elmore"][1][0] == pytest.approx(math.hypot(own, 60e-12), rel=1e-12)
    assert found["d2m"][0][0] == pytest.approx(R * C * math.log(2), rel=1e-12)
    assert found["d2m"][1][0] == pytest.approx(math.hypot(own, 60e-12), rel=1e-12)
