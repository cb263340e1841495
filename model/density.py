from dataclasses import dataclass

import numpy as np

from . import channel
from .channel import NONE, OVERFLOW, TDC_UNITS

SLOTS = TDC_UNITS + 2       # below, bins 0 to 15, overflow
CHUNK = 1_000_000           # periods simulated at a time, to bound memory


class TruncatedRecord(ValueError):
    """A histogram in which a code may be cut short, or that is not a histogram at all."""


# HISTOGRAM

def histogram(codes, hit):
    """Counts of the periods with a measured hit: [below, bin 0 .. bin 15, overflow]."""
    codes = np.asarray(codes)
    hit = np.asarray(hit)
    if codes.ndim != 1 or codes.shape != hit.shape:
        raise ValueError("codes and hit must be two rows of the same length")
    if hit.dtype != bool or not np.issubdtype(codes.dtype, np.integer):
        raise ValueError("hit must be bool and codes whole numbers")
    if np.any((codes < NONE) | (codes > OVERFLOW)):
        raise ValueError(f"a code lies outside {NONE} to {OVERFLOW}")
    if np.any(codes[~hit] != NONE):
        raise ValueError("a period without a hit read a code")
    return np.bincount(codes[hit] - NONE, minlength=SLOTS)


# LINEARITY

def dnl_inl(counts):
    """DNL of each of the 16 codes against their mean count, and INL as its running sum."""
    counts = np.asarray(counts)
    if counts.shape != (SLOTS,):
        raise TruncatedRecord(f"a histogram has {SLOTS} entries, got shape {counts.shape}")
    if not np.issubdtype(counts.dtype, np.number) or np.issubdtype(counts.dtype, np.complexfloating):
        raise TruncatedRecord(f"counts must be numbers, got {counts.dtype}")
    if not np.isfinite(counts).all() or np.any(counts < 0) or np.any(counts != np.round(counts)):
        raise TruncatedRecord("a count is negative, fractional or not finite")
    if counts[0] == 0 or counts[-1] == 0:
        raise TruncatedRecord(f"no hit read {'below bin 0' if counts[0] == 0 else 'overflow'}, "
                              "so an end code may be cut short")
    codes = counts[1:-1].astype(float)
    if codes.sum() == 0:
        raise TruncatedRecord("no hit read any of the 16 codes")
    dnl = codes / codes.mean() - 1.0
    return dnl, np.cumsum(dnl)


def worst(values):
    return float(np.max(np.abs(values)))


@dataclass
class Density:
    counts: np.ndarray
    dnl: np.ndarray
    inl: np.ndarray
    dnl_lsb: float          # worst |DNL|
    inl_lsb: float          # worst |INL|
    missing: tuple          # codes that no hit read


def hit_counts(line, seed, rate_hz, periods, chunk=CHUNK):
    """Histogram of a long record, simulated a chunk of periods at a time with the held code carried over."""
    rng = np.random.default_rng(seed)
    counts = np.zeros(SLOTS, dtype=np.int64)
    held = None
    for start in range(0, periods, chunk):
        record = channel.periods(line, min(chunk, periods - start), rate_hz, rng, held=held)
        counts += histogram(channel.decode(record.q), record.hit)
        held = record.q[-1]
    return counts


def code_density(line, seed, rate_hz=10e6, periods=20_000_000):
    """Code-density test of the line with fixed-seed Poisson hits, before any correction."""
    counts = hit_counts(line, seed, rate_hz, periods)
    dnl, inl = dnl_inl(counts)
    missing = tuple(int(code) for code in np.flatnonzero(counts[1:-1] == 0))
    return Density(counts, dnl, inl, worst(dnl), worst(inl), missing)


# AGREEMENT WITH THE TRANSISTORS

def agreement_pct(table, vcn, line_bin_ps):
    """Model's mean bin at the transistor trim's vcn against the transistor line's mean bin there."""
    if not (np.isfinite(line_bin_ps) and line_bin_ps > 0):
        raise ValueError(f"the transistor line's bin must be positive, got {line_bin_ps}")
    return 100.0 * abs(table.unit_ps(vcn) - line_bin_ps) / line_bin_ps


# LINES DRAWN WITH A SAMPLE'S SPREADS
# A pixel array holds many channels, and each must hold the DNL limit. One transistor sample gives
# one line; its 16 units and 17 latches also give the spreads from which other lines are drawn.

DRAWN_LINES = 1000


def whole_bin_dnl(unit_ps, sampling_ps):
    """DNL of each whole bin, without noise: bin k runs from threshold k to k+1, over the mean bin.

    unit_ps is (..., 16) and sampling_ps (..., 17), the sampling point of each latch.
    """
    unit = np.asarray(unit_ps, dtype=float)
    sampling = np.asarray(sampling_ps, dtype=float)
    widths = unit - np.diff(sampling, axis=-1)
    return widths / widths.mean(axis=-1, keepdims=True) - 1.0


def drawn_dnl(line, seed, count=DRAWN_LINES):
    """Worst whole-bin |DNL| of each of count lines drawn with the line's own spreads.

    Each unit delay is normal about the line's mean unit with the sample sigma (n-1) of its 16
    units, and each sampling point normal with the sample sigma of its 17 latches (each the mean of
    its two held values). The stop skew and jitter are left out.
    """
    if int(count) != count or count < 1:
        raise ValueError("count must be a whole number, at least 1")
    rng = np.random.default_rng(seed)
    unit = line.unit_ps
    sampling = line.sampling_ps.mean(axis=1)
    units = rng.normal(unit.mean(), unit.std(ddof=1), (int(count), TDC_UNITS))
    points = rng.normal(0.0, sampling.std(ddof=1), (int(count), TDC_UNITS + 1))
    return np.max(np.abs(whole_bin_dnl(units, points)), axis=1)
