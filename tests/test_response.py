"""Open-loop response"""

import math

import numpy as np
import pytest

from jabsizer.amp.response import POINTS_PER_DECADE, Response, ResponseError, gbw_hz


def two_pole_unity(gain: float, p1: float, p2: float) -> float:
    """|A| = 1 for A = gain / ((1 + jf/p1)(1 + jf/p2)), a quadratic in x = f^2."""
    a = 1 / (p1 * p2) ** 2
    b = 1 / p1**2 + 1 / p2**2
    c = 1 - gain**2
    # Take the positive root in the form that does not cancel
    x = 2 * -c / (b + math.sqrt(b * b - 4 * a * c))
    return math.sqrt(x)


def margin_by_formula(beta: float, response: Response) -> float:
    """The least margin on a dense grid, with each factor's angle from math.atan."""
    f = np.logspace(-4, 12, 16 * 4000 + 1)
    log_loop = np.log(beta * response.gain) * np.ones_like(f)
    for zero in response.zeros_hz:
        log_loop += 0.5 * np.log1p((f / zero) ** 2)
    for pole in response.poles_hz:
        log_loop -= 0.5 * np.log1p((f / pole) ** 2)
    margins = []
    for index in np.flatnonzero(np.diff(np.sign(log_loop)) != 0):
        # Interpolate log f linearly between the two points
        left, right = log_loop[index], log_loop[index + 1]
        crossing = f[index] * (f[index + 1] / f[index]) ** (left / (left - right))
        phase = sum(math.atan(crossing / zero) for zero in response.zeros_hz)
        phase -= sum(math.atan(crossing / pole) for pole in response.poles_hz)
        margins.append(180 + math.degrees(phase))
    return min(margins)


def test_two_pole_unity_matches_quadratic():
    response = Response(1e4, (1e3, 5e6))
    expected = two_pole_unity(1e4, 1e3, 5e6)
    assert abs(response.unity_hz() / expected - 1) < 1e-6


def test_left_zero_unity_matches_polynomial_roots():
    gain, p1, p2, zero = 1e4, 1e3, 2e6, 8e6
    response = Response(gain, (p1, p2), (zero,))

    # Solve gain^2 (1 + x/z^2) = (1 + x/p1^2)(1 + x/p2^2) in x = (f / 1 MHz)^2
    unit = 1e6
    p1, p2, zero = p1 / unit, p2 / unit, zero / unit
    roots = np.roots([1 / (p1 * p2) ** 2, 1 / p1**2 + 1 / p2**2 - gain**2 / zero**2, 1 - gain**2])
    positive = [root.real for root in roots if abs(root.imag) < 1e-12 and root.real > 0]
    assert len(positive) == 1
    expected = unit * math.sqrt(positive[0])
    assert abs(response.unity_hz() / expected - 1) < 1e-6


def test_two_pole_loop_margin_matches_formula():
    beta, gain, p1, p2 = 0.25, 1e4, 1e3, 6e6
    response = Response(gain, (p1, p2))
    crossover = two_pole_unity(beta * gain, p1, p2)
    expected = 180 - math.degrees(math.atan(crossover / p1) + math.atan(crossover / p2))
    assert abs(response.phase_margin_deg(beta) - expected) < 0.01
    assert abs(response.crossover_hz(beta) / crossover - 1) < 1e-6


@pytest.mark.parametrize("steps", [0.0, 0.5])
def test_crossing_on_and_between_grid_points_found_once(steps):
    # Place |A| = 1 on the 1 MHz grid point, or half a grid step above it
    pole = 2e6
    crossing = 10.0 ** (6 + steps / POINTS_PER_DECADE)
    response = Response(abs(1 + 1j * crossing / pole), (pole,))
    if steps == 0:
        assert crossing == 1e6
        assert response.magnitude(crossing) == 1.0

    found = response.crossings()
    assert len(found) == 1
    assert abs(found[0] / crossing - 1) < 1e-8
    assert response.unity_hz() == found[0]


def test_second_pole_near_crossing_pulls_unity_below_gbw():
    gm, cc = 1e-3, 1e-12
    gbw = gbw_hz(gm, cc)
    assert abs(gbw - gm / (2 * math.pi * cc)) < 1e-6

    # Place the second pole at half the GBW, so |A| = 1 falls near 0.62 GBW
    dominant = 100.0
    response = Response(gbw / dominant, (dominant, 0.5 * gbw))
    unity = response.unity_hz()
    assert unity < gbw
    assert gbw / unity > 1.25
    assert abs(unity / two_pole_unity(gbw / dominant, dominant, 0.5 * gbw) - 1) < 1e-6


def test_three_pole_loop_reports_negative_margin():
    # Choose poles whose phases at 1 MHz sum to exactly -200 deg
    crossover = 1e6
    dominant = 1.0
    rest = 200 - math.degrees(math.atan(crossover / dominant))
    poles = (dominant, crossover / math.tan(math.radians(50)), crossover / math.tan(math.radians(rest - 50)))
    beta = 0.5
    gain = float(np.abs(np.prod([1 + 1j * crossover / pole for pole in poles]))) / beta
    response = Response(gain, poles)

    assert abs(response.phase_deg(crossover) + 200) < 1e-9
    assert abs(response.phase_margin_deg(beta) + 20) < 0.01
    assert abs(response.crossover_hz(beta) / crossover - 1) < 1e-8


def test_phase_unwraps_past_minus_180():
    response = Response(1e6, (1e2, 1e5, 1e8))
    assert response.phase_deg(0.0) == 0.0
    assert -270 < response.phase_deg(1e13) < -269.9
    phases = response.phase_deg(np.logspace(0, 13, 131))
    assert np.all(np.diff(phases) < 0)


def test_right_half_plane_zero_lags():
    left = Response(1e3, (1e3,), (1e6,))
    right = Response(1e3, (1e3,), (-1e6,))
    assert abs(left.magnitude(3e6) - right.magnitude(3e6)) < 1e-9
    assert right.phase_deg(1e6) == pytest.approx(-45 - math.degrees(math.atan(1e3)))
    assert right.value(1e6) == pytest.approx(1e3 * (1 - 1j) / (1 + 1e3j))


# A peaking loop rises through 1 near 17 Hz and falls through it near 0.7 MHz with the worse margin.
PEAKING = (0.5, (1e3, 1e5, 1e5), (10.0,))
# A conditional loop falls through 1 near 1 kHz with the worse margin, rises again, and falls near 8 MHz.
CONDITIONAL = (1e3, (10.0, 100.0, 1e6, 1e6), (5e3, 5e3, 5e3))


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize(("gain", "poles", "zeros", "count", "worst_hz"), [
    (*PEAKING, 2, 7.07e5),
    (*CONDITIONAL, 3, 1e3),
])
def test_least_margin_over_several_crossings(gain, poles, zeros, count, worst_hz, reverse):
    if reverse:
        poles, zeros = poles[::-1], zeros[::-1]
    response = Response(gain, poles, zeros)
    found = response.crossings()
    assert len(found) == count

    margins = [180 + response.phase_deg(f) for f in found]
    assert response.phase_margin_deg(1.0) == min(margins)
    assert abs(response.phase_margin_deg(1.0) - margin_by_formula(1.0, response)) < 0.01
    assert abs(math.log10(response.crossover_hz(1.0) / worst_hz)) < 0.1


@pytest.mark.parametrize(("gain", "poles", "zeros", "named"), [
    (1e3, (-1e3,), (), "-1000.0"),
    (1e3, (0.0,), (), "0.0"),
    (1e3, (math.inf,), (), "inf"),
    (math.nan, (1e3,), (), "nan"),
    (0.0, (1e3,), (), "gain 0.0"),
    (-1.0, (1e3,), (), "gain -1.0"),
    (1e3, (1e3,), (0.0,), "zero"),
    (1e3, (1e3,), (math.nan,), "nan"),
])
def test_bad_response_refused(gain, poles, zeros, named):
    with pytest.raises(ResponseError, match=named):
        Response(gain, poles, zeros)


@pytest.mark.parametrize("response", [
    Response(0.5, (1e3,)),
    Response(0.5, (1e3,), (1e6,)),
    Response(0.5, (), (10.0,)),
    Response(2.0, ()),
])
def test_response_without_falling_crossing_refused(response):
    with pytest.raises(ResponseError):
        response.unity_hz()


def test_loop_without_crossing_refused():
    response = Response(1e3, (1e3, 1e6))
    with pytest.raises(ResponseError):
        response.phase_margin_deg(1e-4)
    with pytest.raises(ResponseError, match="beta"):
        response.crossover_hz(0.0)


@pytest.mark.parametrize(("gm", "cc"), [(0.0, 1e-12), (1e-3, -1e-12), (math.nan, 1e-12), (1e-3, math.inf)])
def test_bad_gbw_refused(gm, cc):
    with pytest.raises(ResponseError):
        gbw_hz(gm, cc)
