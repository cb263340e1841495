from dataclasses import dataclass

import numpy as np

PERIOD_PS = 10000.0
DLL_UNITS = 32
TDC_UNITS = 16
LATCHES = TDC_UNITS + 1
EXTRAPOLATION_V = 0.1       # how far the end segments of a delay table may be followed
BISECTIONS = 60
DUMMY_STAGES = 2            # input dummy unit ahead of tap 0
UNIT_STAGES = 2

NONE = -1
OVERFLOW = TDC_UNITS


# DLL UNIT AGAINST CONTROL VOLTAGE

class DelayTable:
    """DLL unit delay (32-unit delay over 32) against vcn at one corner, vcp following vcn."""

    def __init__(self, vcn_v, unit_ps):
        vcn = np.array(vcn_v, dtype=float)
        unit = np.array(unit_ps, dtype=float)
        if vcn.ndim != 1 or vcn.shape != unit.shape:
            raise ValueError("vcn and unit delay must be two lists of the same length")
        if len(vcn) < 2:
            raise ValueError(f"a delay table needs at least two points, got {len(vcn)}")
        if not (np.isfinite(vcn).all() and np.isfinite(unit).all()):
            raise ValueError("the delay table holds a value that is not finite")
        if np.any(np.diff(vcn) <= 0):
            raise ValueError("vcn must rise from point to point, with no repeats")
        if np.any(unit <= 0):
            raise ValueError("unit delays must be positive")
        self.vcn_v = vcn
        self.points_ps = unit
        self.log_unit = np.log(unit)
        self.low_v = vcn[0] - EXTRAPOLATION_V
        self.high_v = vcn[-1] + EXTRAPOLATION_V

    def unit_ps(self, vcn):
        """log(delay) linear in vcn between points, and along the end segments up to 0.1 V past them."""
        v = np.asarray(vcn, dtype=float)
        if not np.isfinite(v).all() or np.any(v < self.low_v) or np.any(v > self.high_v):
            raise ValueError(f"vcn {vcn} is outside the table's {self.low_v:.3f} to {self.high_v:.3f} V")
        segment = np.clip(np.searchsorted(self.vcn_v, v) - 1, 0, len(self.vcn_v) - 2)
        v0, v1 = self.vcn_v[segment], self.vcn_v[segment + 1]
        d0, d1 = self.log_unit[segment], self.log_unit[segment + 1]
        unit = np.exp(d0 + (d1 - d0) * (v - v0) / (v1 - v0))
        return float(unit) if unit.ndim == 0 else unit

    def lock_vcn(self, period_ps=PERIOD_PS, units=DLL_UNITS, scale=1.0):
        """vcn where units * scale * unit_ps(vcn) spans period_ps."""
        if not (period_ps > 0 and units > 0 and scale > 0):
            raise ValueError("period, units and scale must be positive")

        def excess(v):
            return units * scale * self.unit_ps(v) - period_ps

        # one root at most in each segment, since log(delay) is linear there
        knots = np.concatenate(([self.low_v], self.vcn_v, [self.high_v]))
        signs = np.sign([excess(v) for v in knots])
        on_knot = np.flatnonzero(signs == 0)
        crossing = np.flatnonzero(signs[:-1] * signs[1:] < 0)
        if len(on_knot) + len(crossing) == 0:
            span = units * scale * self.unit_ps(knots)
            raise ValueError(f"no lock point: {units} units span {span.min():.0f} to {span.max():.0f} ps "
                             f"over {self.low_v:.3f} to {self.high_v:.3f} V, against {period_ps:.0f} ps")
        if len(on_knot) + len(crossing) > 1:
            raise ValueError("the delay table crosses the period more than once, so the lock point is ambiguous")
        if len(on_knot):
            return float(knots[on_knot[0]])

        # bisection
        low, high = knots[crossing[0]], knots[crossing[0] + 1]
        low_sign = signs[crossing[0]]
        for _ in range(BISECTIONS):
            middle = 0.5 * (low + high)
            if np.sign(excess(middle)) == low_sign:
                low = middle
            else:
                high = middle
        return float(0.5 * (low + high))


# TDC LINE

def _finite(values, shape, name):
    array = np.array(values, dtype=float)
    if array.shape != shape:
        raise ValueError(f"{name} must have shape {shape}, got {array.shape}")
    if not np.isfinite(array).all():
        raise ValueError(f"{name} holds a value that is not finite")
    array.setflags(write=False)
    return array


class Line:
    """The measured TDC line at one corner and mismatch sample.

    sampling_ps[k] holds latch k's sampling point after its clock for a held 0 and a held 1, and
    skew_ps the stop's arrival at each latch against the mean (one value or 17).
    """

    def __init__(self, unit_ps, sampling_ps, skew_ps=0.0, start_offset_ps=0.0, stage_jitter_ps=0.0,
                 stop_stages=2, rearm_ps=0.0):
        self.unit_ps = _finite(unit_ps, (TDC_UNITS,), "unit_ps")
        self.sampling_ps = _finite(sampling_ps, (LATCHES, 2), "sampling_ps")
        skew = np.array(skew_ps, dtype=float)
        self.skew_ps = _finite(np.full(LATCHES, skew) if skew.ndim == 0 else skew, (LATCHES,), "skew_ps")
        self.start_offset_ps = float(_finite(start_offset_ps, (), "start_offset_ps"))
        self.stage_jitter_ps = float(_finite(stage_jitter_ps, (), "stage_jitter_ps"))
        self.rearm_ps = float(_finite(rearm_ps, (), "rearm_ps"))
        if np.any(self.unit_ps <= 0):
            raise ValueError("unit delays must be positive")
        if self.stage_jitter_ps < 0:
            raise ValueError("stage jitter must not be negative")
        if not 0 <= self.rearm_ps < PERIOD_PS:
            raise ValueError(f"rearm_ps must lie in 0 to {PERIOD_PS:.0f} ps")
        if int(stop_stages) != stop_stages or stop_stages < 0:
            raise ValueError("stop_stages must be a whole number, at least 0")
        self.stop_stages = int(stop_stages)

    def with_units(self, unit_ps):
        return Line(unit_ps, self.sampling_ps, self.skew_ps, self.start_offset_ps, self.stage_jitter_ps,
                    self.stop_stages, self.rearm_ps)


def at_control(table, line, vcn):
    """The line at vcn: the table sets the mean unit, the line keeps its own unit-to-unit mismatch."""
    return line.with_units(table.unit_ps(vcn) * line.unit_ps / line.unit_ps.mean())


def lock(table, line, seed, dll_sigma=None):
    """Lock point of a drawn DLL chain of 32 units, and the line at that vcn."""
    if dll_sigma is None:
        dll_sigma = line.unit_ps.std(ddof=1) / line.unit_ps.mean()
    factors = 1.0 + np.random.default_rng(seed).normal(0.0, dll_sigma, DLL_UNITS)
    vcn = table.lock_vcn(PERIOD_PS, DLL_UNITS, scale=factors.mean())
    return vcn, at_control(table, line, vcn)


# THRESHOLDS

def taps_ps(line):
    """Delay from tap 0 to each tap (T_0 = 0)."""
    return np.concatenate(([0.0], np.cumsum(line.unit_ps)))


def bin_edges(line, held=0):
    """The 17 thresholds in tau without noise, for the value each latch held (one value or 17)."""
    held = np.broadcast_to(np.asarray(held), (LATCHES,))
    if np.any((held != 0) & (held != 1)):
        raise ValueError("held values must be 0 or 1")
    sampling = line.sampling_ps[np.arange(LATCHES), held.astype(int)]
    return line.start_offset_ps + taps_ps(line) - sampling - line.skew_ps


def bin_widths(line, held=0):
    return np.diff(bin_edges(line, held))


def threshold_noise(line, hits, rng):
    """Timing error of each latch's threshold for each hit, taps sharing their earlier stages."""
    if line.stage_jitter_ps == 0:
        return np.zeros((hits, LATCHES))
    stages = rng.normal(0.0, line.stage_jitter_ps, (hits, DUMMY_STAGES + UNIT_STAGES * TDC_UNITS))
    np.cumsum(stages, axis=1, out=stages)
    taps = stages[:, DUMMY_STAGES - 1::UNIT_STAGES]
    stop = rng.normal(0.0, line.stage_jitter_ps * np.sqrt(line.stop_stages), (hits, 1))
    return taps - stop


# PERIODS

@dataclass
class Record:
    tau_ps: np.ndarray      # hit to the next stop, NaN where no hit is measured
    q: np.ndarray           # latches q0..q16 of each period

    @property
    def hit(self):
        return ~np.isnan(self.tau_ps)


def periods(line, count, rate_hz, seed, held=None):
    """count reference periods with Poisson hits at rate_hz, the first after each re-arm measured.

    seed is anything numpy.random.default_rng takes, so a Generator carries on with its own stream.
    held is q of the period before the first (all zeros if None), so a long record can run in pieces.
    """
    if int(count) != count or count < 0:
        raise ValueError("count must be a whole number, at least 0")
    if not (np.isfinite(rate_hz) and rate_hz > 0):
        raise ValueError("rate_hz must be positive")
    previous = np.zeros(LATCHES, dtype=bool) if held is None else np.asarray(held)
    if previous.shape != (LATCHES,) or np.any((previous != 0) & (previous != 1)):
        raise ValueError("held must be 17 values of 0 or 1")
    count = int(count)
    rng = np.random.default_rng(seed)

    # first hit after the re-arm
    armed_ps = PERIOD_PS - line.rearm_ps
    wait_ps = rng.exponential(1e12 / rate_hz, count)
    measured = np.flatnonzero(wait_ps < armed_ps)
    tau = np.full(count, np.nan)
    tau[measured] = armed_ps - wait_ps[measured]

    # thresholds before the sampling point
    hits = len(measured)
    reach = line.start_offset_ps + taps_ps(line) - line.skew_ps + threshold_noise(line, hits, rng)

    # place of each hit in its run of hit periods
    follows = np.diff(measured) == 1
    starts = np.flatnonzero(np.concatenate(([True], ~follows)))
    position = np.arange(hits) - np.repeat(starts, np.diff(np.append(starts, hits)))

    # latches, one place in the runs at a time, since each reads with the previous period's code
    state = np.zeros((hits, LATCHES), dtype=bool)
    if hits and measured[0] == 0:
        state[0] = previous
    ones = np.zeros((hits, LATCHES), dtype=bool)
    for place in range(position.max() + 1 if hits else 0):
        now = np.flatnonzero(position == place)
        if place:
            state[now] = ones[now - 1]
        sampling = np.where(state[now], line.sampling_ps[:, 1], line.sampling_ps[:, 0])
        ones[now] = tau[measured[now], None] > reach[now] - sampling

    q = np.zeros((count, LATCHES), dtype=np.uint8)
    q[measured] = ones
    return Record(tau, q)


# DECODER

def decode(q):
    """Ones counted in each row: -1 for none, 0 to 15 for a bin, 16 for overflow."""
    q = np.asarray(q)
    if q.ndim not in (1, 2) or q.shape[-1] != LATCHES:
        raise ValueError(f"q must have {LATCHES} latches a row, got shape {q.shape}")
    if q.dtype != bool and np.any((q != 0) & (q != 1)):
        raise ValueError("q holds a value other than 0 and 1")
    return q.sum(axis=-1, dtype=np.int64) - 1
