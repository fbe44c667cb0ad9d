"""Memoryless complex-gain model G(x) = G0 (1 + c1 x^p + c2 x^q), and a lookup table of a drive sweep."""

import math
from dataclasses import dataclass

import numpy as np


class ModelError(Exception):
    pass


# Drives of the fit, relative to the OP1dB drive
FIT_LOW_DB = -6.0
FIT_HIGH_DB = 3.0

# Powers p and q of |x|. make model-basis compares the candidate pairs on the
# drive-sweep record and fails when its choice is not this one.
BASIS = (2, 3)


def amplitude(drive_db):
    return 10 ** (drive_db / 20)


def check_basis(powers):
    if (len(powers) != 2 or not all(isinstance(power, (int, np.integer)) and power > 0 for power in powers)
            or powers[0] >= powers[1]):
        raise ModelError(f"basis {tuple(powers)} is not two rising positive whole powers")


def first_peak(power):
    """Smallest x > 0 where a real polynomial power(x), rising from x = 0, has a maximum, or inf.

    A root of the slope counts only where the slope changes sign from rising to
    falling, so a double root (the output levels off and rises again) does not
    end the support. Roots closer than 1e-6 are taken as one.
    """
    slope = power.deriv()
    roots = sorted(root.real for root in slope.roots()
                   if abs(root.imag) <= 1e-7 * max(1.0, abs(root)) and root.real > 1e-12)
    clusters = []
    for root in roots:
        if clusters and root - clusters[-1][1] <= 1e-6 * max(1.0, root):
            clusters[-1][1] = root
        else:
            clusters.append([root, root])

    for index, (first, last) in enumerate(clusters):
        before = clusters[index - 1][1] if index else 0.0
        after = clusters[index + 1][0] if index + 1 < len(clusters) else last + max(1.0, last)
        if slope(0.5 * (before + first)) > 0 and slope(0.5 * (last + after)) < 0:
            return 0.5 * (first + last)
    return math.inf


@dataclass
class Amplifier:
    """x is the input amplitude relative to the OP1dB drive."""

    g0: complex
    c1: complex
    c2: complex
    powers: tuple = BASIS

    def __post_init__(self):
        self.powers = tuple(self.powers)
        check_basis(self.powers)

    def gain(self, x):
        x = np.abs(np.asarray(x))
        low, high = self.powers
        return self.g0 * (1 + self.c1 * x**low + self.c2 * x**high)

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

        The output power is proportional to x^2 |1 + c1 x^p + c2 x^q|^2, a real
        polynomial in x of degree 2 q + 2 for whole powers, odd or even.
        """
        low, high = self.powers
        shape = np.zeros(high + 1, dtype=complex)
        shape[0] = 1.0
        shape[low] += self.c1
        shape[high] += self.c2
        power = np.real(np.convolve(shape, np.conj(shape)))
        return first_peak(np.polynomial.Polynomial(np.concatenate(([0.0, 0.0], power))))

    def support_limit(self):
        """Largest supported x and a phrase naming what sets it: the fitted output peak or the +3 dB drive."""
        peak = self.output_peak()
        if peak < amplitude(FIT_HIGH_DB):
            return peak, f"the fitted output peak at x = {peak:.3f}"
        return amplitude(FIT_HIGH_DB), "the +3 dB drive"


class Lookup:
    """Complex gain interpolated from a drive sweep, for comparison with the model.

    Gain in dB and unwrapped phase are interpolated linearly against the drive
    in dB. Below the lowest drive the gain stays at its lowest recorded value.
    The table holds up to its highest drive, or to the first drive where the
    recorded output stops rising if that comes earlier.
    """

    def __init__(self, drive_db, gain_db, phase_deg):
        self.drive_db, self.gain_db, phase = (np.asarray(values, dtype=float)
                                              for values in (drive_db, gain_db, phase_deg))
        if not (self.drive_db.ndim == 1 and len(self.drive_db) >= 2
                and self.drive_db.shape == self.gain_db.shape == phase.shape):
            raise ModelError("a lookup table needs at least two drives, each with a gain and a phase")
        if not all(np.all(np.isfinite(values)) for values in (self.drive_db, self.gain_db, phase)):
            raise ModelError("lookup table entries are not finite")
        if np.any(np.diff(self.drive_db) <= 0):
            raise ModelError("lookup table drives are not rising")
        self.phase_rad = np.unwrap(np.radians(phase))

        output_db = self.drive_db + self.gain_db
        falling = np.flatnonzero(np.diff(output_db) <= 0)
        if len(falling):
            self.limit_db = float(self.drive_db[falling[0]])
            self.reason = f"the recorded output peak at {self.limit_db:+g} dB"
        else:
            self.limit_db = float(self.drive_db[-1])
            self.reason = f"the highest recorded drive, {self.limit_db:+g} dB"

    def gain(self, x):
        x = np.abs(np.asarray(x, dtype=float))
        with np.errstate(divide="ignore"):
            drive_db = 20 * np.log10(x)
        gain_db = np.interp(drive_db, self.drive_db, self.gain_db)
        phase = np.interp(drive_db, self.drive_db, self.phase_rad)
        return 10 ** (gain_db / 20) * np.exp(1j * phase)

    def output(self, envelope):
        envelope = np.asarray(envelope)
        return self.gain(np.abs(envelope)) * envelope

    def support_limit(self):
        return amplitude(self.limit_db), self.reason


def support_limit(amplifier):
    """Largest supported x of a model or a lookup table, and a phrase naming what sets it."""
    return amplifier.support_limit()


def check_support(amplifier, largest, record, error=ModelError):
    """Refuse a drive whose largest sample lies where the fitted polynomial has no support."""
    limit, reason = support_limit(amplifier)
    if largest > limit:
        raise error(f"an {record} sample at x = {largest:.3f} lies beyond {reason}")


def fit(g0, low, high, low_db=FIT_LOW_DB, high_db=FIT_HIGH_DB, powers=BASIS):
    """c1 and c2 from the complex gains measured at two drives.

    G(x)/G0 - 1 = c1 x^p + c2 x^q at both drives gives one 2 x 2 complex
    linear system.
    """
    check_basis(powers)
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
    p, q = powers
    system = np.array([[x_low**p, x_low**q], [x_high**p, x_high**q]], dtype=complex)
    excess = np.array([complex(low) / g0 - 1, complex(high) / g0 - 1])
    c1, c2 = np.linalg.solve(system, excess)
    return Amplifier(g0, complex(c1), complex(c2), tuple(powers))


def largest_am_pm(am_pm_by_corner):
    """Corner whose AM-PM has the largest magnitude, either sign."""
    if not am_pm_by_corner:
        raise ModelError("no corner to choose from")
    for corner, value in am_pm_by_corner.items():
        if not math.isfinite(value):
            raise ModelError(f"AM-PM at {corner} is not finite")
    return max(am_pm_by_corner, key=lambda corner: abs(am_pm_by_corner[corner]))
