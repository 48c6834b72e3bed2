"""NTF and STF of the second-order loops."""

from dataclasses import dataclass

import sympy

# Delay operator z^-1
w = sympy.Symbol("w")


@dataclass(frozen=True)
class Transfer:
    """Rational functions of w = z^-1 from the input U and the quantization error E.

    V = stf*U + ntf*E, and the loop-filter input U - V = filter_stf*U + filter_ntf*E.
    """

    ntf: sympy.Expr
    stf: sympy.Expr
    filter_ntf: sympy.Expr
    filter_stf: sympy.Expr


@dataclass(frozen=True)
class Coefficients:
    """Gains of the Boser-Wooley loop: a1 and a2 of the integrators, b of the DAC path into
    integrator 2 relative to a2, and g of the resonator from integrator 2 back into integrator 1."""

    a1: object
    a2: object
    b: object
    g: object = 0


def _delaying(signal):
    """z^-1/(1 - z^-1), the integrator that both loops use."""
    return w / (1 - w) * signal


def _solve(equations, states):
    u, v, e = sympy.symbols("U V E")
    solution = sympy.solve(equations(u, v, e), [v, *states], dict=True)
    if len(solution) != 1:
        raise ValueError("the loop equations have no single solution")
    output = sympy.together(solution[0][v])

    def coefficient(expression, source):
        return sympy.factor(sympy.cancel(sympy.diff(expression, source)))

    loop_input = sympy.together(u - output)
    return Transfer(coefficient(output, e), coefficient(output, u),
                    coefficient(loop_input, e), coefficient(loop_input, u))


def boser_wooley(a1, a2, b, g=0):
    """Transfer functions of the Boser-Wooley loop with a quantizer of unit gain.

    X1 = I(a1(U - V) - g X2), X2 = I(a2(X1 - bV)), V = X2 + E, with I the delaying integrator.
    The delaying resonator puts the NTF zeros at 1 +- j*sqrt(a2*g).
    """
    a1, a2, b, g = (sympy.nsimplify(value) if isinstance(value, (int, float)) else value
                    for value in (a1, a2, b, g))
    x1, x2 = sympy.symbols("X1 X2")

    def equations(u, v, e):
        return [sympy.Eq(x1, _delaying(a1 * (u - v) - g * x2)),
                sympy.Eq(x2, _delaying(a2 * (x1 - b * v))),
                sympy.Eq(v, x2 + e)]

    return _solve(equations, [x1, x2])


@dataclass(frozen=True)
class FeedForward:
    """Gains of the Silva-Steensgaard loop: a1 and a2 of the integrators, c1 and c2 of the passive
    adder, and g of the resonator from integrator 2 back into integrator 1."""

    a1: object
    a2: object
    c1: object
    c2: object
    g: object = 0


def silva_steensgaard(a1, a2, c1, c2, g=0, gain=1):
    """Transfer functions of the Silva-Steensgaard loop with a quantizer of gain GAIN.

    The loop filter takes U - V through two delaying integrators, X1 = I(a1(U - V) - g X2) and
    X2 = I(a2 X1), and the passive adder gives the quantizer U + c1 X1 + c2 X2, so the input reaches
    the quantizer directly and the STF is 1 at unit gain. The resonator puts the NTF zeros at
    1 +- j*sqrt(a2*g), as in the Boser-Wooley loop.
    """
    a1, a2, c1, c2, g, gain = (sympy.nsimplify(value) if isinstance(value, (int, float)) else value
                               for value in (a1, a2, c1, c2, g, gain))
    x1, x2 = sympy.symbols("X1 X2")

    def equations(u, v, e):
        return [sympy.Eq(x1, _delaying(a1 * (u - v) - g * x2)),
                sympy.Eq(x2, _delaying(a2 * x1)),
                sympy.Eq(v, gain * (u + c1 * x1 + c2 * x2) + e)]

    return _solve(equations, [x1, x2])


def solve_boser_wooley(a1, resonator=0, denominator=(0, 0)):
    """The a2, b and g that give NTF = ((1 - w)^2 + resonator*w^2)/(1 + d1*w + d2*w^2).

    The loop's denominator is 1 + (a2*b - 2)w + (1 + a2*g + a1*a2 - a2*b)w^2 at unit quantizer
    gain, and the resonator term a2*g sets the zeros. With resonator 0 and denominator 1 this is
    the pair of conditions a1*a2 = 1 and a2*b = 2.
    """
    a1, resonator = sympy.nsimplify(a1), sympy.nsimplify(resonator)
    d1, d2 = (sympy.nsimplify(value) for value in denominator)
    if a1 == 0:
        raise ValueError("a1 must not be zero")
    a2 = (1 + d1 + d2 - resonator) / a1
    if a2 == 0:
        raise ValueError(f"the denominator {denominator} with resonator {resonator} needs a2 = 0")
    b = (2 + d1) / a2
    return Coefficients(a1, a2, b, resonator / a2)


def solve_silva_steensgaard(a1, a2, resonator=0, denominator=(0, 0)):
    """The c1, c2 and g that give NTF = ((1 - w)^2 + resonator*w^2)/(1 + d1*w + d2*w^2) with STF = 1.

    The loop's denominator is 1 + (a1*c1 - 2)w + (1 - a1*c1 + a2*g + a1*a2*c2)w^2 at unit quantizer
    gain, so a1*c1 = 2 + d1 and a1*a2*c2 = 1 + d1 + d2 - a2*g, and the resonator term a2*g sets the
    zeros. With resonator 0 and denominator 1 this is c1 = 2/a1 and c2 = 1/(a1*a2).
    """
    a1, a2, resonator = (sympy.nsimplify(value) for value in (a1, a2, resonator))
    d1, d2 = (sympy.nsimplify(value) for value in denominator)
    if a1 == 0 or a2 == 0:
        raise ValueError("a1 and a2 must not be zero")
    c1 = (2 + d1) / a1
    c2 = (1 + d1 + d2 - resonator) / (a1 * a2)
    return FeedForward(a1, a2, c1, c2, resonator / a2)


def polynomial(expression):
    """Numerator and denominator coefficients of a rational function of w, lowest power first."""
    numerator, denominator = sympy.fraction(sympy.cancel(sympy.together(expression)))
    lead = sympy.Poly(denominator, w).all_coeffs()[-1]
    return ([sympy.simplify(c / lead) for c in reversed(sympy.Poly(numerator, w).all_coeffs())],
            [sympy.simplify(c / lead) for c in reversed(sympy.Poly(denominator, w).all_coeffs())])
