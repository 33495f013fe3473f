# ------------------------------------------------------------------------------
# model.py : charge, offset, ripple and noise of the charge pump
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize, signal

from walltowall.waveform import DataError


# ------------------------------------------------------------------------------
# Block figures
# ------------------------------------------------------------------------------

def window_table(vcp, values, label):
    """Sort a table of values over VCP and refuse one that can't be interpolated."""
    vcp = np.asarray(vcp, float)
    columns = [np.asarray(value, float) for value in values]
    if vcp.ndim != 1 or vcp.size < 2:
        raise DataError(f"{label}: at least two VCP points needed, found {vcp.size}")
    if any(column.shape != vcp.shape for column in columns):
        raise DataError(f"{label}: columns differ in length from VCP ({vcp.size})")
    if not all(np.all(np.isfinite(array)) for array in (vcp, *columns)):
        raise DataError(f"{label}: value is not finite")
    order = np.argsort(vcp)
    vcp = vcp[order]
    if np.any(np.diff(vcp) <= 0):
        raise DataError(f"{label}: VCP points repeat")
    return vcp, [column[order] for column in columns]


def interpolate(vcp, points, values, label):
    """Linear interpolation that refuses to extrapolate beyond the table."""
    vcp = np.asarray(vcp, float)
    span = 1e-9 + 1e-6 * (points[-1] - points[0])
    if np.any(vcp < points[0] - span) or np.any(vcp > points[-1] + span):
        raise DataError(f"{label}: VCP {np.min(vcp):.4f} to {np.max(vcp):.4f} V lies outside "
                        f"the table, {points[0]:.4f} to {points[-1]:.4f} V")
    return np.interp(vcp, points, values)


@dataclass(frozen=True)
class Sources:
    """Static UP and DN currents (A) over VCP (V)."""
    vcp: np.ndarray
    up: np.ndarray
    dn: np.ndarray

    @classmethod
    def table(cls, vcp, up, dn):
        vcp, (up, dn) = window_table(vcp, (up, dn), "sources")
        if np.any(up <= 0) or np.any(dn <= 0):
            raise DataError("sources: UP and DN currents must be positive over the window")
        return cls(vcp, up, dn)

    def currents(self, vcp):
        return (interpolate(vcp, self.vcp, self.up, "sources"),
                interpolate(vcp, self.vcp, self.dn, "sources"))


@dataclass(frozen=True)
class PulseWidths:
    """UP and DN pulse widths (s) of the PFD at zero phase error."""
    up: float
    dn: float

    def __post_init__(self):
        if not (self.up > 0 and self.dn > 0):
            raise DataError(f"pulse widths must be positive (UP {self.up:.4e} s, "
                            f"DN {self.dn:.4e} s)")

    @property
    def reset(self):
        return 0.5 * (self.up + self.dn)

    @property
    def difference(self):
        return self.up - self.dn


@dataclass(frozen=True)
class Injection:
    """Charge per cycle (C) that equal UP and DN pulses leave on VCP beyond the
    static mismatch charge, over VCP (V)."""
    vcp: np.ndarray
    charge: np.ndarray

    @classmethod
    def from_run(cls, vcp, run_charge, width, sources):
        """Take the static mismatch charge of pulses of this width off a run's charge."""
        vcp, (run_charge,) = window_table(vcp, (run_charge,), "injection")
        up, dn = sources.currents(vcp)
        return cls(vcp, run_charge - (up - dn) * width)

    def at(self, vcp):
        return interpolate(vcp, self.vcp, self.charge, "injection")


@dataclass(frozen=True)
class LoopFilter:
    """Zero resistor in series with the integrating capacitor, shunted by the
    ripple capacitor."""
    resistance: float
    integrating: float
    ripple: float

    def __post_init__(self):
        if not all(value > 0 for value in (self.resistance, self.integrating, self.ripple)):
            raise DataError("filter: resistance and capacitances must be positive")

    def impedance(self):
        """Z(s) = (1 + s R C1) / (s (C1 + C2) + s^2 R C1 C2)."""
        r, c1, c2 = self.resistance, self.integrating, self.ripple
        return signal.lti([r * c1, 1.0], [r * c1 * c2, c1 + c2, 0.0])

    @classmethod
    def fit(cls, frequency, admittance, tolerance=0.01):
        """Fit R, C1 and C2 to the admittance (S) of the filter seen from VCP."""
        frequency = np.asarray(frequency, float)
        admittance = np.asarray(admittance, complex)
        if frequency.size < 3 or admittance.shape != frequency.shape:
            raise DataError("filter: at least three frequency points needed")
        omega = 2 * math.pi * frequency

        def model(parameters):
            r, c1, c2 = np.exp(parameters)
            return 1j * omega * c2 + 1j * omega * c1 / (1 + 1j * omega * r * c1)

        def residual(parameters):
            error = (model(parameters) - admittance) / np.abs(admittance)
            return np.concatenate((error.real, error.imag))

        total = admittance[0].imag / omega[0]
        shunt = admittance[-1].imag / omega[-1]
        if not (total > shunt > 0):
            raise DataError("filter: admittance does not look like a series RC "
                            "shunted by a capacitor")
        guess = np.log([1.0 / np.max(admittance.real), total - shunt, shunt])
        result = optimize.least_squares(residual, guess, x_scale=1.0)
        worst = float(np.max(np.abs(residual(result.x))))
        if not result.success or worst > tolerance:
            raise DataError(f"filter: fit misses the admittance by {100 * worst:.2f} %")
        return cls(*(float(value) for value in np.exp(result.x)))


@dataclass(frozen=True)
class NoiseDensity:
    """Output noise current density (A/rtHz) with both sources on, over VCP (V)."""
    vcp: np.ndarray
    density: np.ndarray

    @classmethod
    def table(cls, vcp, density):
        vcp, (density,) = window_table(vcp, (density,), "noise")
        if np.any(density < 0):
            raise DataError("noise: density must not be negative")
        return cls(vcp, density)

    def at(self, vcp):
        return interpolate(vcp, self.vcp, self.density, "noise")


# ------------------------------------------------------------------------------
# Charge pump
# ------------------------------------------------------------------------------

class ChargePumpModel:
    """Net charge, static phase offset, ripple and noise of the pump at one corner.

    Phase error is time (s), positive where REF leads FB. A gain is charge per
    unit of phase error (C/s, so A); by default it is I_UP for a leading REF and
    I_DN for a lagging one, and a loop model can hand in its own.
    """

    def __init__(self, sources, widths, injection, loop_filter, noise, period):
        if not period > 0:
            raise DataError(f"reference period must be positive ({period:.4e} s)")
        self.sources = sources
        self.widths = widths
        self.injection = injection
        self.filter = loop_filter
        self.noise = noise
        self.period = float(period)

    # net charge per cycle
    def zero_error_charge(self, vcp):
        up, dn = self.sources.currents(vcp)
        return self.injection.at(vcp) + up * self.widths.up - dn * self.widths.dn

    def gains(self, vcp):
        return self.sources.currents(vcp)

    def charge(self, vcp, phase_error=0.0, gain=None):
        phase_error = np.asarray(phase_error, float)
        if gain is None:
            up, dn = self.gains(vcp)
            gain = np.where(phase_error >= 0, up, dn)
        return self.zero_error_charge(vcp) + gain * phase_error

    # lock
    def static_phase_offset(self, vcp, gain=None):
        """Phase error (s) at which the net charge per cycle is zero."""
        charge = self.zero_error_charge(vcp)
        if gain is None:
            up, dn = self.gains(vcp)
            gain = np.where(charge < 0, up, dn)
        return -charge / gain

    def mismatch_offset(self, vcp, mismatch_pct, gain=None):
        """Static phase offset (s) that a random (I_UP - I_DN)/ICP in % adds to the
        sources run's own, as left untrimmed or after the trim."""
        up, dn = self.sources.currents(vcp)
        extra = 0.5e-2 * mismatch_pct * (up + dn) * self.widths.reset
        charge = self.zero_error_charge(vcp) + extra
        if gain is None:
            gain = np.where(charge < 0, up, dn)
        return -charge / gain - self.static_phase_offset(vcp, gain)

    def lock_pulses(self, vcp, gain=None):
        """UP and DN on-intervals (s) of one cycle at lock, REF's edge at 0."""
        offset = float(self.static_phase_offset(vcp, gain))
        up_start = 0.0 if offset >= 0 else -offset
        dn_start = offset if offset >= 0 else 0.0
        end = max(up_start, dn_start) + self.widths.reset
        half = 0.5 * self.widths.difference
        return (up_start, end + half), (dn_start, end - half), end

    # ripple
    def lock_current(self, vcp, gain=None, samples=8192):
        """Current into the filter over one period at lock, sampled in equal bins."""
        up, dn = (float(value) for value in self.sources.currents(vcp))
        (up_on, up_off), (dn_on, dn_off), reset = self.lock_pulses(vcp, gain)
        step = self.period / samples
        edges = np.arange(samples + 1) * step
        lead = min(up_on, dn_on)
        edges = edges + lead - 0.1 * self.period

        def on_share(start, stop):
            return np.clip(np.minimum(edges[1:], stop) - np.maximum(edges[:-1], start),
                           0.0, None) / step

        current = up * on_share(up_on, up_off) - dn * on_share(dn_on, dn_off)
        # the injected charge lands at the end of the reset pulse
        index = min(int((reset - edges[0]) / step), samples - 1)
        current[index] += float(self.injection.at(vcp)) / step
        return edges[:-1], current

    def ripple(self, vcp, gain=None, samples=8192, cycles=6):
        """Peak-to-peak VCP (V) over one reference cycle at lock on the loop filter.

        The mean current is removed first, which is what lock means. The run lasts
        several cycles, so the last one is periodic, and the current is held
        constant over each bin, so the charge of every bin is exact.
        """
        _, current = self.lock_current(vcp, gain, samples)
        current = np.tile(current - np.mean(current), cycles)
        time = np.arange(current.size) * (self.period / samples)
        _, voltage, _ = signal.lsim(self.filter.impedance(), current, time, interp=False)
        last = voltage[-samples:]
        return float(np.max(last) - np.min(last))

    # noise
    def noise_current(self, vcp, gain=None):
        """Mean output noise density (A/rtHz) at lock, an estimate from .noise.

        Each source is noisy only while it is on, so the density with both on is
        scaled by the root of the share of the period in which a source is on.
        """
        offset = np.abs(self.static_phase_offset(vcp, gain))
        duty = (self.widths.reset + offset) / self.period
        return self.noise.at(vcp) * np.sqrt(duty)

    # over the window
    def predict(self, points, gain=None):
        points = np.asarray(points, float)
        return {
            "vcp": points,
            "charge": np.array([float(self.zero_error_charge(v)) for v in points]),
            "offset": np.array([float(self.static_phase_offset(v, gain)) for v in points]),
            "ripple": np.array([self.ripple(v, gain) for v in points]),
            "noise": np.array([float(self.noise_current(v, gain)) for v in points]),
        }


# ------------------------------------------------------------------------------
# Agreement with the transistors
# ------------------------------------------------------------------------------

def worst_difference(model, transistors, label="agreement"):
    """Largest |model - transistors| of two equally long sequences."""
    model = np.asarray(model, float)
    transistors = np.asarray(transistors, float)
    if model.size == 0 or model.shape != transistors.shape:
        raise DataError(f"{label}: {model.size} model points against "
                        f"{transistors.size} transistor points")
    return float(np.max(np.abs(model - transistors)))
