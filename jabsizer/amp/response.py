"""Open-loop response"""

import math
from dataclasses import dataclass

import numpy as np

POINTS_PER_DECADE = 200
# The search starts this far below the lowest corner and ends at least this far above the highest.
GRID_SPAN = 1e3
BISECT_TOLERANCE = 1e-9


class ResponseError(Exception):
    """A response or loop with a bad value, or without the crossing asked for."""


def _positive(name: str, value: float) -> float:
    if not (math.isfinite(value) and value > 0):
        raise ResponseError(f"{name} {value!r} is not positive and finite")
    return float(value)


@dataclass(frozen=True)
class Response:
    """A(jf) = gain * prod(1 + jf/z) / prod(1 + jf/p). A negative zero lies in the right half plane."""

    gain: float
    poles_hz: tuple[float, ...]
    zeros_hz: tuple[float, ...] = ()

    def __post_init__(self):
        _positive("gain", self.gain)
        for pole in self.poles_hz:
            _positive("pole (Hz)", pole)
        for zero in self.zeros_hz:
            if not (math.isfinite(zero) and zero != 0):
                raise ResponseError(f"zero (Hz) {zero!r} is not non-zero and finite")

    def value(self, f_hz):
        f = np.asarray(f_hz, dtype=float)
        result = np.full(f.shape, complex(self.gain))
        for zero in self.zeros_hz:
            result = result * (1 + 1j * f / zero)
        for pole in self.poles_hz:
            result = result / (1 + 1j * f / pole)
        return complex(result) if result.ndim == 0 else result

    def _log_magnitude(self, f_hz):
        """Natural log of |A|, summed factor by factor so that no product overflows."""
        f = np.asarray(f_hz, dtype=float)
        result = np.full(f.shape, math.log(self.gain))
        for zero in self.zeros_hz:
            result = result + np.log(np.abs(1 + 1j * f / zero))
        for pole in self.poles_hz:
            result = result - np.log(np.abs(1 + 1j * f / pole))
        return float(result) if result.ndim == 0 else result

    def magnitude(self, f_hz):
        return np.exp(self._log_magnitude(f_hz))

    def phase_deg(self, f_hz):
        """Phase unwrapped from 0 at DC: each factor adds its own angle, whatever the total."""
        f = np.asarray(f_hz, dtype=float)
        result = np.zeros(f.shape)
        for zero in self.zeros_hz:
            result = result + np.degrees(np.arctan(f / zero))
        for pole in self.poles_hz:
            result = result - np.degrees(np.arctan(f / pole))
        return float(result) if result.ndim == 0 else result

    def _top_hz(self, scale: float) -> float:
        """A frequency above which |scale * A| never crosses 1 again."""
        corners = [*self.poles_hz, *(abs(zero) for zero in self.zeros_hz)]
        top = GRID_SPAN * max(corners)
        excess = len(self.poles_hz) - len(self.zeros_hz)
        if excess == 0:
            return top

        # Bound |A| above the highest corner, where each pole gives at least f/p and each zero
        # at most sqrt(2) f/|z|, or the reverse when zeros outnumber poles.
        log_asymptote = math.log(scale * self.gain) + sum(math.log(pole) for pole in self.poles_hz)
        log_asymptote -= sum(math.log(abs(zero)) for zero in self.zeros_hz)
        if excess > 0:
            log_bound = log_asymptote + len(self.zeros_hz) * math.log(2) / 2
        else:
            log_bound = log_asymptote - len(self.poles_hz) * math.log(2) / 2
        return max(top, 2 * math.exp(log_bound / excess))

    def crossings(self, scale: float = 1.0) -> list[float]:
        """Every frequency where |scale * A| crosses 1, lowest first."""
        _positive("scale", scale)
        corners = [*self.poles_hz, *(abs(zero) for zero in self.zeros_hz)]
        if not corners:
            return []

        # Lay the grid on fixed steps of the decade, independent of the corners
        low = math.floor(POINTS_PER_DECADE * math.log10(min(corners) / GRID_SPAN))
        high = math.ceil(POINTS_PER_DECADE * math.log10(self._top_hz(scale)))
        grid = 10.0 ** (np.arange(low, high + 1) / POINTS_PER_DECADE)
        offset = math.log(scale)
        signs = np.sign(self._log_magnitude(grid) + offset)

        # Walk the nonzero signs. A grid point exactly on 1 is itself the crossing, and is taken once.
        found = []
        last = None
        for index, sign in enumerate(signs):
            if sign == 0:
                continue
            if last is not None and signs[last] != sign:
                if index - last > 1:
                    found.append(float(grid[last + 1]))
                else:
                    found.append(self._bisect(grid[last], grid[index], signs[last], offset))
            last = index
        return found

    def _bisect(self, low: float, high: float, low_sign: float, offset: float) -> float:
        while math.log(high / low) > BISECT_TOLERANCE:
            middle = math.sqrt(low * high)
            sign = np.sign(self._log_magnitude(middle) + offset)
            if sign == 0:
                return middle
            if sign == low_sign:
                low = middle
            else:
                high = middle
        return math.sqrt(low * high)

    def unity_hz(self) -> float:
        """Where |A| finally falls through 1."""
        found = self.crossings()
        if not found or self._log_magnitude(self._top_hz(1.0)) >= 0:
            raise ResponseError(f"|A| never falls through 1 for {self}")
        return found[-1]

    def _margins(self, beta: float) -> list[tuple[float, float]]:
        found = self.crossings(_positive("beta", beta))
        if not found:
            raise ResponseError(f"|beta * A| never crosses 1 for beta {beta!r} and {self}")
        return [(180.0 + self.phase_deg(f), f) for f in found]

    def phase_margin_deg(self, beta: float) -> float:
        """The least margin of the loop beta * A over all its crossings."""
        return min(self._margins(beta))[0]

    def crossover_hz(self, beta: float) -> float:
        """The crossing of the loop beta * A with the least margin."""
        return min(self._margins(beta))[1]


def gbw_hz(gm: float, cc: float) -> float:
    """Gain-bandwidth of a Miller-compensated amplifier, gm / (2 pi Cc)."""
    return _positive("gm", gm) / (2 * math.pi * _positive("cc", cc))
