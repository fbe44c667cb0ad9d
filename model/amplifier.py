"""Memoryless complex-gain model G(x) = G0 (1 + c1 x^2 + c2 x^4)."""

import math
from dataclasses import dataclass

import numpy as np


class ModelError(Exception):
    pass


# Drives of the fit, relative to the OP1dB drive
FIT_LOW_DB = -6.0
FIT_HIGH_DB = 3.0


def amplitude(drive_db):
    return 10 ** (drive_db / 20)


@dataclass
class Amplifier:
    """x is the input amplitude relative to the OP1dB drive."""

    g0: complex
    c1: complex
    c2: complex

    def gain(self, x):
        x = np.asarray(x)
        return self.g0 * (1 + self.c1 * x**2 + self.c2 * x**4)

    def output(self, envelope):
        """Output envelope for a complex input envelope in the same units as x."""
        envelope = np.asarray(envelope)
        return self.gain(np.abs(envelope)) * envelope

    def am_am_db(self, x):
        """Gain relative to small signal."""
        return 20 * np.log10(np.abs(self.gain(x) / self.g0))

    def am_pm_deg(self, x):
        """Phase relative to small signal."""
        return np.degrees(np.angle(self.gain(x) / self.g0))

    def output_peak(self):
        """Smallest x where the output amplitude |G(x)| x stops rising, or inf.

        With u = x^2 the output power is proportional to
        f(u) = u |1 + c1 u + c2 u^2|^2, a real polynomial of degree 5, so its
        first maximum is a root of f'(u).
        """
        shape = np.array([self.c2, self.c1, 1.0])
        power = np.real(np.polymul([1.0, 0.0], np.polymul(shape, np.conj(shape))))
        slope = np.polyder(power)
        curvature = np.polyder(slope)
        peaks = [root.real for root in np.roots(slope)
                 if abs(root.imag) <= 1e-9 * max(1.0, abs(root)) and root.real > 0
                 and np.polyval(curvature, root.real) < 0]
        return math.sqrt(min(peaks)) if peaks else math.inf


def support_limit(amplifier):
    """Largest supported x and a phrase naming what sets it: the fitted output peak or the +3 dB drive."""
    peak = amplifier.output_peak()
    if peak < amplitude(FIT_HIGH_DB):
        return peak, f"the fitted output peak at x = {peak:.3f}"
    return amplitude(FIT_HIGH_DB), "the +3 dB drive"


def check_support(amplifier, largest, record, error=ModelError):
    """Refuse a drive whose largest sample lies where the fitted polynomial has no support."""
    limit, reason = support_limit(amplifier)
    if largest > limit:
        raise error(f"an {record} sample at x = {largest:.3f} lies beyond {reason}")


def fit(g0, low, high, low_db=FIT_LOW_DB, high_db=FIT_HIGH_DB):
    """c1 and c2 from the complex gains measured at two drives.

    G(x)/G0 - 1 = c1 x^2 + c2 x^4 at both drives gives one 2 x 2 complex
    linear system.
    """
    g0 = complex(g0)
    if not (np.isfinite(g0.real) and np.isfinite(g0.imag)) or g0 == 0:
        raise ModelError(f"small-signal gain {g0} is not a finite nonzero number")
    for name, value in (("low", low), ("high", high)):
        value = complex(value)
        if not (np.isfinite(value.real) and np.isfinite(value.imag)) or value == 0:
            raise ModelError(f"gain at the {name} drive {value} is not a finite nonzero number")
    if not low_db < high_db:
        raise ModelError(f"fit drives {low_db:g} and {high_db:g} dB are not in rising order")

    x_low, x_high = amplitude(low_db), amplitude(high_db)
    system = np.array([[x_low**2, x_low**4], [x_high**2, x_high**4]], dtype=complex)
    excess = np.array([complex(low) / g0 - 1, complex(high) / g0 - 1])
    c1, c2 = np.linalg.solve(system, excess)
    return Amplifier(g0, complex(c1), complex(c2))


def largest_am_pm(am_pm_by_corner):
    """Corner whose AM-PM has the largest magnitude, either sign."""
    if not am_pm_by_corner:
        raise ModelError("no corner to choose from")
    for corner, value in am_pm_by_corner.items():
        if not math.isfinite(value):
            raise ModelError(f"AM-PM at {corner} is not finite")
    return max(am_pm_by_corner, key=lambda corner: abs(am_pm_by_corner[corner]))
