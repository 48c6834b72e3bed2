"""Optimised NTF zeros and the resonator that places them."""

import math

import sympy

omega, alpha, band = sympy.symbols("omega alpha omega_B", positive=True)


def in_band_integral(angle=alpha, edge=band):
    """I(alpha), the in-band integral of (omega^2 - alpha^2)^2 from 0 to the band edge.

    |NTF|^2 of a second-order loop with its zeros at exp(+-j*alpha) is proportional to it at low
    frequency, so it measures the in-band quantization noise.
    """
    return sympy.integrate((omega ** 2 - angle ** 2) ** 2, (omega, 0, edge))


def optimal_angle(edge=band):
    """The zero angle that minimises I(alpha), omega_B/sqrt(3)."""
    slope = sympy.diff(in_band_integral(alpha, band), alpha)
    roots = [root for root in sympy.solve(slope, alpha) if root.is_positive]
    if len(roots) != 1:
        raise ValueError(f"dI/dalpha = 0 has {len(roots)} positive roots, not one")
    return sympy.simplify(roots[0].subs(band, edge))


def noise_ratio():
    """I(0)/I(alpha_opt), exactly 9/4."""
    return sympy.nsimplify(sympy.simplify(in_band_integral(0) / in_band_integral(optimal_angle())))


def band_edge_angle(osr):
    """omega_B = pi/OSR."""
    return math.pi / osr


def zero_angle(share, osr):
    """The NTF zero angle at SHARE of the in-band optimum omega_B/sqrt(3)."""
    return share * band_edge_angle(osr) / math.sqrt(3)


def resonator_gain(angle):
    """The loop gain a2*g of the delaying resonator that puts the NTF zeros at angle +-ANGLE.

    Both integrators of the resonator delay, so its zeros are the roots of z^2 - 2z + 1 + a2*g,
    1 +- j*sqrt(a2*g). Their angle is atan(sqrt(a2*g)), so a2*g = tan(angle)^2, and their radius
    sqrt(1 + a2*g) lies just outside the unit circle.
    """
    if not 0 <= angle < math.pi / 2:
        raise ValueError(f"a zero angle of {angle} rad is outside 0 to pi/2")
    return math.tan(angle) ** 2


def zero_radius(gain):
    """Radius of the NTF zeros for a resonator gain a2*g."""
    return math.sqrt(1 + gain)
