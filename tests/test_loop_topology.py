"""NTF and STF of the second-order loops and the optimised zeros, against the lecture."""

import math

import numpy as np
import pytest
import sympy

from hone.loop import topology, zeros
from hone.loop.topology import w

NTF_SECOND_ORDER = (1 - w) ** 2


def same(expression, expected):
    return sympy.simplify(sympy.together(expression - expected)) == 0


# The two Boser-Wooley solutions of Delta-Sigma Converters Design, Lecture 9, "Alternative 2nd
# order modulators": a1 = a2 = 1, b = 2 and a1 = 1/2, a2 = 2, b = 1
@pytest.mark.parametrize("a1, a2, b", [(1, 1, 2), (sympy.Rational(1, 2), 2, 1)],
                         ids=["a1=1", "a1=1/2"])
def test_boser_wooley_solutions(a1, a2, b):
    coefficients = topology.solve_boser_wooley(a1)
    print(f"solver: {coefficients}")
    transfer = topology.boser_wooley(coefficients.a1, coefficients.a2, coefficients.b, coefficients.g)
    print(f"NTF = {transfer.ntf}, STF = {transfer.stf}")
    assert (coefficients.a1, coefficients.a2, coefficients.b, coefficients.g) == (a1, a2, b, 0)
    assert same(transfer.ntf, NTF_SECOND_ORDER)
    assert same(transfer.stf, w ** 2)


def test_off_the_conditions_is_not_second_order():
    # a1*a2 = 1.01 with a2*b = 2 leaves 1 + 0.02 z^-1 - 0.01 z^-2 in the denominator
    transfer = topology.boser_wooley(1, sympy.Rational(101, 100), sympy.Rational(200, 101))
    print(f"NTF = {transfer.ntf}")
    assert not same(transfer.ntf, NTF_SECOND_ORDER)
    assert not same(transfer.stf, w ** 2)
    numerator, denominator = topology.polynomial(transfer.ntf)
    assert numerator == [1, -2, 1]
    assert denominator == [1, 0, sympy.Rational(1, 100)]


def test_general_loop_has_the_lecture_denominator():
    a1, a2, b, g = sympy.symbols("a1 a2 b g")
    transfer = topology.boser_wooley(a1, a2, b)
    lecture = (1 - w) ** 2 + a2 * b * w * (1 - w) + a1 * a2 * w ** 2
    assert same(transfer.ntf, NTF_SECOND_ORDER / lecture)
    assert same(transfer.stf, a1 * a2 * w ** 2 / lecture)
    # The lecture's check: U - V = (1 - z^-2)U - (1 - z^-1)^2 E at the first solution
    first = topology.boser_wooley(1, 1, 2)
    assert same(first.filter_stf, 1 - w ** 2)
    assert same(first.filter_ntf, -NTF_SECOND_ORDER)
    # The resonator adds a2*g*z^-2 to numerator and denominator alike
    resonated = topology.boser_wooley(a1, a2, b, g)
    assert same(resonated.ntf, (NTF_SECOND_ORDER + a2 * g * w ** 2) / (lecture + a2 * g * w ** 2))


def test_silva_steensgaard_output():
    transfer = topology.silva_steensgaard(1, 1, 2, 1)
    print(f"V = ({transfer.stf}) U + ({transfer.ntf}) E")
    assert same(transfer.stf, 1)
    assert same(transfer.ntf, NTF_SECOND_ORDER)
    # The loop filter sees only shaped noise, -(1 - z^-1)^2 E
    assert same(transfer.filter_stf, 0)
    assert same(transfer.filter_ntf, -NTF_SECOND_ORDER)


def test_silva_steensgaard_off_its_adder_weights():
    # Other weights move the NTF, while the direct path still keeps the signal out of the loop filter
    transfer = topology.silva_steensgaard(1, 1, sympy.Rational(201, 100), 1)
    assert not same(transfer.ntf, NTF_SECOND_ORDER)
    assert same(transfer.stf, 1)
    assert same(transfer.filter_stf, 0)


def test_solver_reaches_the_lecture_denominator():
    # The optimised denominator 1 - 0.5z^-1 + 0.16z^-2 of the section "Optimal NTF"
    denominator = (sympy.Rational(-1, 2), sympy.Rational(4, 25))
    coefficients = topology.solve_boser_wooley(1, denominator=denominator)
    print(f"solver: {coefficients}")
    assert (coefficients.a2, coefficients.a2 * coefficients.b) == (sympy.Rational(66, 100), sympy.Rational(3, 2))
    transfer = topology.boser_wooley(coefficients.a1, coefficients.a2, coefficients.b)
    assert topology.polynomial(transfer.ntf) == ([1, -2, 1], [1, -sympy.Rational(1, 2), sympy.Rational(4, 25)])


def test_solver_with_resonator_keeps_the_denominator():
    gamma = sympy.Rational(1, 300)
    coefficients = topology.solve_boser_wooley(sympy.Rational(1, 6), resonator=gamma)
    transfer = topology.boser_wooley(coefficients.a1, coefficients.a2, coefficients.b, coefficients.g)
    assert coefficients.a2 * coefficients.g == gamma
    assert same(transfer.ntf, NTF_SECOND_ORDER + gamma * w ** 2)


def test_solver_refuses_zero_gains():
    with pytest.raises(ValueError, match="a1"):
        topology.solve_boser_wooley(0)
    with pytest.raises(ValueError, match="a2 = 0"):
        topology.solve_boser_wooley(1, denominator=(-1, 0))


# Zeros of the section "Optimal NTF (in-band noise)"

def test_in_band_integral():
    alpha, band = zeros.alpha, zeros.band
    assert sympy.expand(zeros.in_band_integral() - (band ** 5 / 5 - 2 * alpha ** 2 * band ** 3 / 3
                                                    + alpha ** 4 * band)) == 0
    assert zeros.in_band_integral(0, 1) == sympy.Rational(1, 5)


def test_optimal_angle():
    assert sympy.simplify(zeros.optimal_angle() - zeros.band / sympy.sqrt(3)) == 0
    assert sympy.simplify(zeros.optimal_angle(sympy.pi / 32) - sympy.pi / (32 * sympy.sqrt(3))) == 0


def test_noise_ratio_is_nine_quarters():
    ratio = zeros.noise_ratio()
    gain_db = 10 * math.log10(float(ratio))
    print(f"I(0)/I(alpha_opt) = {ratio}, {gain_db:.3f} dB")
    assert ratio == sympy.Rational(9, 4)
    assert gain_db == pytest.approx(3.52, abs=0.005)


def test_zero_angle():
    # 0.0567 rad for OSR 32, 1.1 times that for a share of 1.1
    assert zeros.zero_angle(1.0, 32) == pytest.approx(math.pi / 32 / math.sqrt(3), rel=1e-15)
    assert zeros.zero_angle(1.1, 32) == pytest.approx(1.1 * 0.0566812, rel=1e-6)


def test_resonator_places_the_zeros():
    angle = zeros.zero_angle(1.0, 32)
    gamma = zeros.resonator_gain(angle)
    a2 = 0.5
    transfer = topology.boser_wooley(1, a2, 2, sympy.Float(gamma / a2, 30))
    numerator, _ = topology.polynomial(transfer.ntf)
    # Roots in z of z^2 - 2z + 1 + a2*g
    roots = np.roots([float(value) for value in numerator])
    print(f"zeros {roots}, angle {angle:.6f} rad")
    assert np.abs(np.angle(roots)) == pytest.approx([angle, angle], rel=1e-9)
    assert np.abs(roots) == pytest.approx([zeros.zero_radius(gamma)] * 2, rel=1e-12)
    # tan(0.05668)^2 = 0.0032197, against alpha^2 = 0.0032128 for zeros on the unit circle
    assert gamma == pytest.approx(0.0032197, rel=1e-4)


@pytest.mark.parametrize("angle", [-1e-9, math.pi / 2])
def test_resonator_gain_refuses_angles(angle):
    with pytest.raises(ValueError, match="outside"):
        zeros.resonator_gain(angle)


def test_resonator_gain_at_zero_angle():
    assert zeros.resonator_gain(0.0) == 0.0
    assert zeros.zero_radius(0.0) == 1.0
