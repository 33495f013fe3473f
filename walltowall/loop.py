# ------------------------------------------------------------------------------
# loop.py : closed PLL loop around the charge pump
# ------------------------------------------------------------------------------

import bisect
import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize

from walltowall.model import LoopFilter, interpolate, window_table
from walltowall.waveform import DataError

REFERENCE   = 20e6      # Hz
DIVIDE      = 8
LOCK_ERROR  = 1e-9      # s
LOCK_VCP    = 5e-3      # V
LOCK_HOLD   = 40        # REF cycles that must close a locked run
RAILS       = (0.0, 3.3)


# ------------------------------------------------------------------------------
# VCO
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class VcoTable:
    """Measured VCO frequency (Hz) over VCP (V), linear between the points.

    With clamp set, the frequency beyond the end points is held at theirs: below
    the lowest the control current is off and the ring runs on its offset current
    alone, and the highest lies within tens of mV of the rail.
    """
    vcp: np.ndarray
    hz: np.ndarray
    clamp: bool = False

    @classmethod
    def table(cls, vcp, hz, clamp=False):
        vcp, (hz,) = window_table(vcp, (hz,), "vco")
        if np.any(hz <= 0):
            raise DataError("vco: frequencies must be positive")
        if np.any(np.diff(hz) <= 0):
            raise DataError("vco: frequency must rise with VCP at every point, "
                            "a table that falls or stays flat has no positive gain")
        return cls(vcp, hz, clamp)

    def frequency(self, vcp):
        if self.clamp:
            vcp = np.clip(vcp, self.vcp[0], self.vcp[-1])
        return interpolate(vcp, self.vcp, self.hz, "vco")

    def vcp_for(self, frequency):
        frequency = float(frequency)
        if not (self.hz[0] <= frequency <= self.hz[-1]):
            raise DataError(f"vco: {frequency / 1e6:.3f} MHz cannot be reached, the table "
                            f"spans {self.hz[0] / 1e6:.3f} to {self.hz[-1] / 1e6:.3f} MHz")
        return float(np.interp(frequency, self.hz, self.vcp))

    def gain(self, frequency):
        """Slope (Hz/V) of the segment that holds the VCP of this frequency.

        On a point between two segments the mean of both slopes is taken.
        """
        vcp = self.vcp_for(frequency)
        slopes = np.diff(self.hz) / np.diff(self.vcp)
        index = int(np.searchsorted(self.vcp, vcp, side="right")) - 1
        index = min(max(index, 0), slopes.size - 1)
        inner = 0 < index and math.isclose(vcp, self.vcp[index], rel_tol=0, abs_tol=1e-12)
        if inner:
            return float(0.5 * (slopes[index - 1] + slopes[index]))
        return float(slopes[index])

    def lookup(self):
        """Fast scalar f(VCP) for the loop's inner steps, refusing to extrapolate."""
        points, values = self.vcp.tolist(), self.hz.tolist()
        slopes = (np.diff(self.hz) / np.diff(self.vcp)).tolist()
        low, high = points[0], points[-1]

        clamp = self.clamp

        def frequency(vcp):
            if clamp and vcp < low:
                return values[0]
            if clamp and vcp > high:
                return values[-1]
            if not (low - 1e-9 <= vcp <= high + 1e-9):
                raise DataError(f"vco: VCP {vcp:.4f} V lies outside the table, "
                                f"{low:.4f} to {high:.4f} V")
            index = min(max(bisect.bisect_right(points, vcp) - 1, 0), len(slopes) - 1)
            return values[index] + slopes[index] * (vcp - points[index])

        return frequency


# ------------------------------------------------------------------------------
# Sampled loop
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class SampledLoop:
    """Small-signal loop sampled once per reference period.

    The pump delivers its charge ICP * te as an impulse at each REF edge. The
    continuous path from that charge to the FB edge time is
    G(s) = ICP * Z(s) * Kv / (N s), with Kv in Hz/V and phase error in s, and its
    impulse response g(t) is sampled at the REF edges, so the open loop is the
    impulse-invariant transform L(z) = T * sum g(nT) z^-n, read on z = exp(jwT).
    The continuous G(jw) reads up to 10 degrees more margin and is not used.
    """
    pump_gain: float          # A
    loop_filter: LoopFilter
    vco_gain: float           # Hz/V
    divide: int = DIVIDE
    period: float = 1 / REFERENCE

    def __post_init__(self):
        values = (self.pump_gain, self.vco_gain, self.divide, self.period)
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise DataError(f"loop: pump gain {self.pump_gain:.4e} A, VCO gain "
                            f"{self.vco_gain:.4e} Hz/V, divider {self.divide} and period "
                            f"{self.period:.4e} s must all be positive")

    def terms(self):
        """g(t) = scale * (t + lead * (1 - exp(-t / tau)))."""
        r = self.loop_filter.resistance
        c1, c2 = self.loop_filter.integrating, self.loop_filter.ripple
        tau = r * c1 * c2 / (c1 + c2)
        scale = self.pump_gain * self.vco_gain / (self.divide * (c1 + c2))
        return scale, r * c1 - tau, tau

    def open_loop(self, frequency):
        scale, lead, tau = self.terms()
        t = self.period
        inverse = np.exp(-2j * math.pi * np.asarray(frequency, float) * t)
        series = (t * inverse / (1 - inverse) ** 2 + lead / (1 - inverse)
                  - lead / (1 - math.exp(-t / tau) * inverse))
        return t * scale * series

    def margin(self):
        """Crossover frequency (Hz) and phase margin (degrees)."""
        nyquist = 0.5 / self.period
        grid = np.geomspace(1e-6 * nyquist, nyquist * (1 - 1e-9), 600)
        level = np.log(np.abs(self.open_loop(grid)))
        falling = np.flatnonzero((level[:-1] >= 0) & (level[1:] < 0))
        if falling.size == 0:
            raise DataError(f"loop: gain does not fall through 1 below "
                            f"{nyquist / 1e6:.3f} MHz")
        index = falling[0]
        crossover = optimize.brentq(lambda f: math.log(abs(self.open_loop(f))),
                                    grid[index], grid[index + 1], xtol=1e-6)
        phase = float(np.angle(self.open_loop(crossover)))
        if phase > 0:
            phase -= 2 * math.pi
        return float(crossover), 180 + math.degrees(phase)

    def step_response(self, step, cycles):
        """Phase error (s) per REF cycle after REF steps ahead of FB by step (s)."""
        scale, lead, tau = self.terms()
        lag = np.arange(cycles) * self.period
        impulse = self.period * scale * (lag + lead * (1 - np.exp(-lag / tau)))
        error = np.zeros(cycles)
        for k in range(cycles):
            error[k] = step - np.dot(impulse[k:0:-1], error[:k])
        return error


# ------------------------------------------------------------------------------
# Behavioural loop
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Trajectory:
    """One entry per REF cycle: REF edge time (s), phase error (s), VCP at the
    REF edge (V) and VCO frequency there (Hz)."""
    time: np.ndarray
    error: np.ndarray
    vcp: np.ndarray
    frequency: np.ndarray


@dataclass(frozen=True)
class Pll:
    """Cycle-by-cycle loop of the tristate PFD, pump, filter, VCO and divider.

    UP is set by REF's rising edge and DN by FB's. Both reset the moment the
    second edge arrives, and the pump's net charge at zero error (net_charge, a
    constant or a function of VCP, C) lands on VCP as an impulse at that moment.
    The reset pulse itself has no other effect. Between events the current is
    constant, so the filter is solved exactly, and the VCO phase over a substep
    is exact wherever VCP stays on one segment of the table. The pump cannot
    drive VCP beyond the rails, where VCP is held and C1 relaxes through R.

    The phase error of a cycle is the time from its REF edge to the FB edge
    that ends its UP pulse, or minus the time since the FB edge whose DN pulse
    it ends.
    """
    vco: VcoTable
    loop_filter: LoopFilter
    up: float = 100e-6                  # A
    dn: float = 100e-6                  # A
    divide: int = DIVIDE
    period: float = 1 / REFERENCE
    net_charge: object = 0.0
    rails: tuple = RAILS
    substep: float = None               # s, an eighth of the period unless given

    def __post_init__(self):
        if not (self.up > 0 and self.dn > 0):
            raise DataError(f"loop: pump currents must be positive (UP {self.up:.4e} A, "
                            f"DN {self.dn:.4e} A)")
        if not (self.divide >= 1 and int(self.divide) == self.divide):
            raise DataError(f"loop: divider ratio must be a positive integer ({self.divide})")
        if not (math.isfinite(self.period) and self.period > 0):
            raise DataError(f"loop: reference period must be positive ({self.period})")
        if not self.rails[0] < self.rails[1]:
            raise DataError(f"loop: rails {self.rails} are not in rising order")

    @classmethod
    def from_pump(cls, pump, vco, divide=DIVIDE, rails=RAILS):
        """Loop with the pump's currents at lock, its filter, period and net charge."""
        locked = vco.vcp_for(divide / pump.period)
        up, dn = (float(value) for value in pump.sources.currents(locked))
        return cls(vco, pump.filter, up, dn, divide, pump.period,
                   pump.zero_error_charge, rails)

    # lock
    @property
    def lock_vcp(self):
        return self.vco.vcp_for(self.divide / self.period)

    def charge_at(self, vcp):
        charge = self.net_charge(vcp) if callable(self.net_charge) else self.net_charge
        charge = float(charge)
        if not math.isfinite(charge):
            raise DataError(f"loop: net charge at VCP {vcp:.4f} V is not finite")
        return charge

    def lock_offset(self):
        """Phase error (s) at which the net charge per cycle is zero."""
        charge = self.charge_at(self.lock_vcp)
        return -charge / (self.up if charge < 0 else self.dn)

    def small_signal(self):
        gain = self.vco.gain(self.divide / self.period)
        return SampledLoop(0.5 * (self.up + self.dn), self.loop_filter, gain,
                           self.divide, self.period)

    # filter over one constant-current interval
    def settle(self, v1, v2, current, time, held=None):
        """C1 and VCP voltages and the integral of VCP (V s) after time (s)."""
        r = self.loop_filter.resistance
        c1, c2 = self.loop_filter.integrating, self.loop_filter.ripple
        if held is not None:
            return held + (v1 - held) * math.exp(-time / (r * c1)), held, held * time
        total = c1 + c2
        tau = r * c1 * c2 / total
        mean = (c1 * v1 + c2 * v2) / total
        split = v2 - v1
        final = current * tau / c2
        decay = math.exp(-time / tau)
        mean_end = mean + current * time / total
        split_end = final + (split - final) * decay
        area = (mean * time + 0.5 * current * time * time / total
                + c1 / total * (final * time + (split - final) * tau * (1 - decay)))
        return mean_end - c2 / total * split_end, mean_end + c1 / total * split_end, area

    def held_rail(self, vcp, current):
        low, high = self.rails
        if current > 0 and vcp >= high:
            return high
        if current < 0 and vcp <= low:
            return low
        return None

    # trajectory
    def trajectory(self, vcp, phase=0.0, cycles=400, ref_delay=None):
        """Run from EN rising with VCP (V) on both capacitors.

        The divider and PFD start from reset. phase is the VCO cycles already
        counted by the divider (0 to N), so the first FB edge comes when the VCO
        has run N - phase more. REF's first rising edge is ref_delay (s) after EN,
        half a period unless given.
        """
        period = self.period
        ref_delay = 0.5 * period if ref_delay is None else float(ref_delay)
        if not (0 <= phase < self.divide):
            raise DataError(f"loop: start phase {phase} is not within 0 to {self.divide} cycles")
        if not (0 <= ref_delay < period):
            raise DataError(f"loop: REF delay {ref_delay:.4e} s is not within one period")
        if not (self.rails[0] <= vcp <= self.rails[1]):
            raise DataError(f"loop: start VCP {vcp:.4f} V lies outside the rails {self.rails}")
        if cycles < 1:
            raise DataError("loop: at least one REF cycle needed")

        frequency = self.vco.lookup()
        frequency(vcp)
        substep = self.substep or period / 8
        low, high = self.rails
        limit = ref_delay + (cycles + 64) * period

        # state
        time, v1, v2 = 0.0, float(vcp), float(vcp)
        count, target = float(phase), float(self.divide)
        up = dn = False
        dn_start = 0.0
        pending = []
        edges, errors, levels, tunings = [], [], [], []
        next_ref = ref_delay

        def advance(v1, v2, current, span, held):
            v1_end, v2_end, area = self.settle(v1, v2, current, span, held)
            if span <= 0:
                return v1_end, v2_end, 0.0
            return v1_end, v2_end, span * frequency(area / span)

        while len(edges) < cycles or pending:
            if time > limit:
                raise DataError(f"loop: no FB edge for {len(pending)} REF cycles at the end "
                                f"of the run, the VCO is too slow")
            current = self.up if up else (-self.dn if dn else 0.0)
            held = self.held_rail(v2, current)
            span = min(substep, next_ref - time)
            reaches_ref = span == next_ref - time
            v2_end = self.settle(v1, v2, current, span, held)[1]

            # rail reached inside the substep
            if held is None and (v2_end > high or v2_end < low):
                rail = high if v2_end > high else low
                span = optimize.brentq(lambda s: self.settle(v1, v2, current, s)[1] - rail,
                                       0.0, span, xtol=1e-16)
                reaches_ref = False
            v1_end, v2_end, turns = advance(v1, v2, current, span, held)
            if held is None:
                v2_end = min(max(v2_end, low), high)

            # FB edge inside the substep; the test and the bracket share one
            # difference, since count + turns may round up to the target while
            # turns stays an ulp short of the gap
            gap = target - count
            if turns >= gap:
                span = optimize.brentq(lambda s: advance(v1, v2, current, s, held)[2] - gap,
                                       0.0, span, xtol=1e-16)
                v1, v2, _ = advance(v1, v2, current, span, held)
                time += span
                count = target
                target += self.divide
                if up:
                    up = False
                    v2 = self.kick(v2)
                    for index, edge in pending:
                        errors[index] = time - edge
                    pending = []
                elif not dn:
                    dn, dn_start = True, time
                continue

            v1, v2 = v1_end, v2_end
            time = next_ref if reaches_ref else time + span
            count += turns
            if not reaches_ref:
                continue

            # REF edge
            next_ref += period
            if len(edges) < cycles:
                edges.append(time)
                levels.append(v2)
                tunings.append(frequency(v2))
                errors.append(0.0)
                index = len(edges) - 1
            else:
                index = None
            if dn:
                dn = False
                v2 = self.kick(v2)
                if index is not None:
                    errors[index] = -(time - dn_start)
            else:
                up = True
                if index is not None:
                    pending.append((index, time))

        return Trajectory(np.array(edges), np.array(errors), np.array(levels),
                          np.array(tunings))

    def kick(self, vcp):
        """VCP after the net charge of one reset lands on the ripple capacitor."""
        vcp += self.charge_at(vcp) / self.loop_filter.ripple
        return min(max(vcp, self.rails[0]), self.rails[1])

    def step_response(self, step, cycles=200):
        """Run from lock after REF steps ahead of FB by step (s), negative for a lag."""
        lock = self.lock_vcp
        start = 0.5 * self.period
        lag = start + self.lock_offset() + step
        phase = self.divide - self.vco.frequency(lock) * lag
        if not (0 <= phase < self.divide):
            raise DataError(f"loop: a step of {step:.4e} s reaches past half a period")
        return self.trajectory(lock, float(phase), cycles, start)


def lock_time(run, error=LOCK_ERROR, vcp=LOCK_VCP, hold=LOCK_HOLD):
    """REF edge time (s) from which every cycle has its phase error within error
    and VCP within vcp of its final value, or None if the run never locks.

    The final value is the VCP of the last cycle, so a run counts as locked only
    when at least hold cycles close it within the limits.
    """
    final = run.vcp[-1]
    good = (np.abs(run.error) <= error) & (np.abs(run.vcp - final) <= vcp)
    bad = np.flatnonzero(~good)
    first = 0 if bad.size == 0 else int(bad[-1]) + 1
    if run.time.size - first < hold:
        return None
    return float(run.time[first])


# ------------------------------------------------------------------------------
# Lock figures
# ------------------------------------------------------------------------------

def fundamental(samples):
    """Amplitude of the first harmonic of one period of equally spaced samples."""
    samples = np.asarray(samples, float)
    if samples.ndim != 1 or samples.size < 3 or not np.all(np.isfinite(samples)):
        raise DataError("spur: one period of at least three finite samples needed")
    turn = np.exp(-2j * math.pi * np.arange(samples.size) / samples.size)
    return float(2 * abs(np.dot(samples, turn)) / samples.size)


def spur_level(amplitude, vco_gain, reference=REFERENCE):
    """Reference spur (dBc) of a VCP tone of this amplitude (V) at the reference.

    The tone frequency-modulates the VCO with index beta = Kv * A1 / fref, and
    each first sideband sits at beta / 2 of the carrier.
    """
    if not (amplitude >= 0 and vco_gain > 0 and reference > 0):
        raise DataError("spur: amplitude, VCO gain and reference must be positive")
    beta = vco_gain * amplitude / reference
    return 20 * math.log10(0.5 * beta) if beta > 0 else -math.inf


def ripple_spur(waveform, vco_gain, reference=REFERENCE):
    """Reference spur (dBc) of one period of VCP ripple (V)."""
    return spur_level(fundamental(waveform), vco_gain, reference)


def pump_spur(pump, vcp, vco_gain, gain=None, samples=8192):
    """Reference spur (dBc) of the pump at lock, from its current's fundamental
    through the filter impedance at the reference."""
    _, current = pump.lock_current(vcp, gain, samples)
    reference = 1 / pump.period
    _, response = pump.filter.impedance().freqresp([2 * math.pi * reference])
    return spur_level(abs(response[0]) * fundamental(current), vco_gain, reference)


def lock_figures(pump, vco, divide=DIVIDE, gain=None):
    """Static phase offset (s), VCP ripple (V pp) and reference spur (dBc) at lock."""
    reference = 1 / pump.period
    vcp = vco.vcp_for(divide * reference)
    vco_gain = vco.gain(divide * reference)
    return {
        "vcp": vcp,
        "vco_gain": vco_gain,
        "offset": float(pump.static_phase_offset(vcp, gain)),
        "ripple": pump.ripple(vcp, gain),
        "spur": pump_spur(pump, vcp, vco_gain, gain),
    }
