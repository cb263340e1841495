import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
import model  # noqa: E402
from model import DelayTable, Line, TruncatedRecord  # noqa: E402

P = 10000.0
BIN = 312.5
OFFSET = 100.0          # start offset that puts latch 0's threshold after the stop, so hits read below
SIGMAS = 4.5            # statistical tolerance of the simulated checks


def line(units=None, sampling=None, **options):
    units = np.full(16, BIN) if units is None else units
    sampling = np.zeros((17, 2)) if sampling is None else sampling
    return Line(units, sampling, start_offset_ps=options.pop("start_offset_ps", OFFSET), **options)


def expected_counts(thresholds, rate_hz, periods, rearm_ps=0.0):
    """Counts [below, bins, overflow] that first hits after the re-arm give on average.

    The first hit waits an exponential time after the re-arm, so
    P(0 < tau <= x) = exp(-r (armed - x)) - exp(-r armed).
    """
    armed = P - rearm_ps
    edges = np.clip(np.concatenate(([0.0], thresholds, [armed])), 0.0, armed)
    return periods * np.diff(np.exp(-rate_hz * 1e-12 * (armed - edges)))


def linearity(counts):
    codes = counts[1:-1] / np.mean(counts[1:-1])
    return codes - 1, np.cumsum(codes - 1)


def inl_sigma(counts):
    """Poisson error of each INL point: INL_k = 16 A/(A + B) - (k + 1), A the counts up to k and B the rest."""
    codes = np.asarray(counts[1:-1], dtype=float)
    below = np.cumsum(codes)
    total = codes.sum()
    return np.sqrt(256 * below * (total - below) / total ** 3)


def table():
    return DelayTable([0.80, 0.90, 1.00, 1.10, 1.20], [610.0, 420.0, 330.0, 275.0, 240.0])


# KNOWN BIN WIDTHS
# bins of 312.5 ps, one of 375 and one of 250 ps, in either order

WIDE_NARROW = {"wide first": (4, 10), "narrow first": (10, 4)}


def wide_and_narrow(wide, narrow):
    units = np.full(16, BIN)
    units[wide], units[narrow] = 375.0, 250.0
    known_dnl = np.zeros(16)
    known_dnl[wide], known_dnl[narrow] = 0.2, -0.2
    return units, known_dnl


@pytest.mark.parametrize("order", WIDE_NARROW)
def test_known_bins_exact_counts(order):
    wide, narrow = WIDE_NARROW[order]
    _, known_dnl = wide_and_narrow(wide, narrow)
    counts = np.concatenate(([7], 1000 * (1 + known_dnl), [9])).astype(np.int64)
    dnl, inl = model.dnl_inl(counts)
    assert dnl == pytest.approx(known_dnl, abs=1e-12)
    assert inl == pytest.approx(np.cumsum(known_dnl), abs=1e-12)
    assert inl[min(wide, narrow)] == pytest.approx(0.2 if wide < narrow else -0.2, abs=1e-12)
    assert inl[-1] == pytest.approx(0.0, abs=1e-12)


def simulated_known_bins(wide, narrow, rate_hz=10e6, periods=6_000_000, seed=11):
    """Code density of the known bins, with the pile-up bow divided out of each bin's count."""
    units, known_dnl = wide_and_narrow(wide, narrow)
    result = model.code_density(line(units), seed, rate_hz=rate_hz, periods=periods)
    thresholds = OFFSET + np.concatenate(([0.0], np.cumsum(units)))
    density = expected_counts(thresholds, rate_hz, periods)[1:-1] / units
    flat = np.concatenate(([1], result.counts[1:-1] / density, [1]))
    return result, known_dnl, flat


def test_known_bins_simulated():
    worst = {}
    for order, (wide, narrow) in WIDE_NARROW.items():
        result, known_dnl, flat = simulated_known_bins(wide, narrow)
        dnl, inl = linearity(flat)
        dnl_sigma = (1 + known_dnl) / np.sqrt(result.counts[1:-1])
        assert np.all(np.abs(dnl - known_dnl) < SIGMAS * dnl_sigma), order
        assert np.all(np.abs(inl - np.cumsum(known_dnl)) < SIGMAS * inl_sigma(result.counts) + 1e-9), order
        assert result.missing == ()
        worst[order] = (model.worst(dnl), model.worst(inl))

    # either order gives the same worst, within the noise, once the bow is out
    (dnl_a, inl_a), (dnl_b, inl_b) = worst.values()
    assert dnl_a == pytest.approx(0.2, abs=0.05) and dnl_b == pytest.approx(0.2, abs=0.05)
    assert inl_a == pytest.approx(0.2, abs=0.07) and inl_b == pytest.approx(0.2, abs=0.07)


@pytest.mark.parametrize("first, last", [(1200, 800), (800, 1200), (1000, 700), (700, 1000)])
def test_worst_in_either_order(first, last):
    """The largest deviation is found at either end of the line and in either order."""
    codes = np.full(16, 1000)
    codes[0], codes[-1] = first, last
    counts = np.concatenate(([5], codes, [5]))
    dnl, inl = model.dnl_inl(counts)
    mean = codes.mean()
    assert model.worst(dnl) == pytest.approx(max(abs(first / mean - 1), abs(last / mean - 1)))
    assert model.worst(inl) == pytest.approx(np.max(np.abs(np.cumsum(codes / mean - 1))))

    swapped = np.concatenate(([5], codes[::-1], [5]))
    dnl_swapped, inl_swapped = model.dnl_inl(swapped)
    assert model.worst(dnl_swapped) == pytest.approx(model.worst(dnl))
    assert model.worst(inl_swapped) == pytest.approx(model.worst(inl))


# TRUNCATED AND MISSING

SLOT = {"below": 0, "overflow": 17} | {f"bin{k}": k + 1 for k in range(16)}


def counts_with(**changes):
    counts = np.concatenate(([40.0], np.full(16, 1000.0), [60.0]))
    for slot, value in changes.items():
        counts[SLOT[slot]] = value
    return counts


TRUNCATED = {
    "17 entries": np.full(17, 100),
    "19 entries": np.full(19, 100),
    "two rows": np.full((2, 18), 100),
    "empty": np.array([]),
    "no below": counts_with(below=0),
    "no overflow": counts_with(overflow=0),
    "negative count": counts_with(bin7=-3),
    "fractional count": counts_with(bin7=2.5),
    "NaN count": counts_with(bin3=float("nan")),
    "infinite count": counts_with(bin3=float("inf")),
    "text": np.array(["100"] * 18),
    "bool": np.ones(18, dtype=bool),
    "no codes": np.concatenate(([5], np.zeros(16, dtype=int), [5])),
}


@pytest.mark.parametrize("case", TRUNCATED)
def test_truncated_record_is_refused(case):
    with pytest.raises(TruncatedRecord):
        model.dnl_inl(TRUNCATED[case])


def test_truncated_record_is_a_value_error():
    assert issubclass(TruncatedRecord, ValueError)


def test_missing_code_is_reported():
    dnl, inl = model.dnl_inl(counts_with(bin7=0))
    mean = 15000 / 16
    assert dnl[7] == -1.0
    assert dnl[0] == pytest.approx(1000 / mean - 1)
    assert inl[7] == pytest.approx(7 * (1000 / mean - 1) - 1)


def test_missing_code_from_a_line():
    """Latch 8 samples one unit late, so thresholds 7 and 8 coincide and code 7 never reads."""
    sampling = np.zeros((17, 2))
    sampling[8] = BIN
    assert model.bin_widths(line(sampling=sampling))[7] == 0.0
    result = model.code_density(line(sampling=sampling), 3, periods=500_000)
    assert result.missing == (7,)
    assert result.dnl[7] == -1.0
    assert result.dnl[8] == pytest.approx(1.0, abs=0.15)
    assert result.dnl_lsb == model.worst(result.dnl)


def test_low_start_offset_cuts_bin_0():
    """Latch 0's threshold before the stop leaves no hit below bin 0, so bin 0 is cut short and refused."""
    early = line(start_offset_ps=-40.0)
    assert model.bin_edges(early)[0] < 0
    with pytest.raises(TruncatedRecord, match="below"):
        model.code_density(early, 3, periods=200_000)


# PILE-UP
# The first hit after the re-arm is measured, so the density falls by exp(-r b) a bin in hit order.
# Bin 15 sits earliest in the period and bin 0 latest, so counts rise with the bin index.

RATE = 10e6
PILEUP_PERIODS = 6_000_000


def bow_misses(counts, rate_hz, periods):
    """Ways in which a histogram of 16 equal bins misses the known pile-up bow at rate_hz."""
    misses = []
    codes = counts[1:-1].astype(float)
    index = np.arange(16) - 7.5
    slope = np.sum(index * np.log(codes)) / np.sum(index ** 2)
    slope_sigma = np.sqrt(np.sum(index ** 2 / codes)) / np.sum(index ** 2)
    if abs(slope - rate_hz * BIN * 1e-12) > SIGMAS * slope_sigma:
        misses.append(f"log count slope {slope:.5f} a bin")

    thresholds = OFFSET + BIN * np.arange(17)
    _, known_inl = linearity(expected_counts(thresholds, rate_hz, periods))
    _, inl = linearity(counts)
    sigma = inl_sigma(counts)
    if np.any(np.abs(inl - known_inl) > SIGMAS * sigma + 1e-9):
        misses.append("INL profile")
    if abs(model.worst(inl) - model.worst(known_inl)) > SIGMAS * sigma.max():
        misses.append(f"worst INL {model.worst(inl):.4f}")
    return misses


@pytest.fixture(scope="module")
def pileup():
    return model.code_density(line(), 5, rate_hz=RATE, periods=PILEUP_PERIODS)


def test_pileup_bow(pileup):
    result = pileup
    assert bow_misses(result.counts, RATE, PILEUP_PERIODS) == []

    # about 0.1 LSB of bow at 10 Mhit/s, INL low in the middle
    assert result.inl_lsb == pytest.approx(0.1, abs=0.04)
    assert result.inl[7] < 0


def test_pileup_bow_with_swapped_sign_fails(pileup):
    """A rising density keeps the worst |INL| but turns the slope and the bow over."""
    counts = pileup.counts
    rising = np.concatenate(([counts[0]], counts[1:-1][::-1], [counts[-1]]))
    misses = bow_misses(rising, RATE, PILEUP_PERIODS)
    assert len(misses) == 2 and misses[0].startswith("log count slope") and misses[1] == "INL profile"


def test_hit_periods_follow_the_rate():
    count, rate, rearm = 400_000, 20e6, 2000.0
    record = model.periods(line(rearm_ps=rearm), count, rate, 2)
    expected = 1 - math.exp(-rate * (P - rearm) * 1e-12)
    assert record.hit.mean() == pytest.approx(expected, abs=SIGMAS * math.sqrt(expected / count))
    assert np.all(record.tau_ps[record.hit] > 0) and np.all(record.tau_ps[record.hit] <= P - rearm)
    assert not record.q[~record.hit].any()
    assert record.q.dtype == np.uint8 and record.q.shape == (count, 17)


# BUBBLES

def test_bubbles_are_counted_as_ones():
    """Latch 5 samples 400 ps late, so its threshold falls below latch 4's and hits between read a bubble."""
    sampling = np.zeros((17, 2))
    sampling[5] = 400.0
    bubbly, clean = line(sampling=sampling), line()
    edges = model.bin_edges(bubbly)
    assert edges[5] < edges[4]

    record = model.periods(bubbly, 200_000, 50e6, 8)
    reference = model.periods(clean, 200_000, 50e6, 8)
    np.testing.assert_array_equal(record.tau_ps, reference.tau_ps)
    codes = model.decode(record.q)
    np.testing.assert_array_equal(codes, record.q.sum(axis=1).astype(int) - 1)

    bubbles = np.any(np.diff(record.q.astype(int), axis=1) > 0, axis=1)
    tau = record.tau_ps
    assert bubbles.sum() > 100
    assert np.all((tau[bubbles] > edges[5]) & (tau[bubbles] <= edges[4]))
    assert np.all(codes[bubbles] == 4)
    assert np.all(model.decode(reference.q)[bubbles] == 3)
    assert np.all(np.abs(codes - model.decode(reference.q)) <= 1)


def test_decode_rows():
    rows = np.zeros((4, 17), dtype=np.uint8)
    rows[1, :4] = 1
    rows[1, 5] = 1
    rows[2, :] = 1
    rows[3, :9] = 1
    assert list(model.decode(rows)) == [model.NONE, 4, model.OVERFLOW, 8]
    assert model.NONE == -1 and model.OVERFLOW == 16
    assert model.decode(np.ones(17, dtype=bool)) == model.OVERFLOW


@pytest.mark.parametrize("rows", [np.zeros((3, 16)), np.full((2, 17), 2), np.full((1, 17), 0.5),
                                  np.zeros((2, 3, 17))])
def test_decode_refuses_garbled_rows(rows):
    with pytest.raises(ValueError):
        model.decode(rows)


def test_histogram_slots():
    codes = np.array([-1, -1, 0, 15, 16, 16, 3, -1])
    hit = np.array([False, True, True, True, True, True, True, False])
    counts = model.histogram(codes, hit)
    expected = np.zeros(18, dtype=int)
    expected[[0, 1, 4, 16]] = 1         # below, bins 0, 3 and 15
    expected[17] = 2
    np.testing.assert_array_equal(counts, expected)


@pytest.mark.parametrize("codes, hit", [
    (np.array([0, 17]), np.array([True, True])),
    (np.array([0, -2]), np.array([True, True])),
    (np.array([0, 1, 2]), np.array([True, True])),
    (np.array([0.0, 1.0]), np.array([True, True])),
    (np.array([0, 1]), np.array([1, 1])),
    (np.array([0, 4]), np.array([True, False])),
])
def test_histogram_refuses_garbled_input(codes, hit):
    with pytest.raises(ValueError):
        model.histogram(codes, hit)


# HELD VALUE
# p(held = 1) is 50 ps later than p(held = 0) on every latch

def held_line():
    sampling = np.zeros((17, 2))
    sampling[:, 0] = np.linspace(-12.0, 15.0, 17)
    sampling[:, 1] = sampling[:, 0] + 50.0
    return line(sampling=sampling)


def test_held_one_lowers_thresholds():
    held = held_line()
    np.testing.assert_allclose(model.bin_edges(held, held=1), model.bin_edges(held, held=0) - 50.0, atol=1e-9)
    mixed = np.zeros(17, dtype=int)
    mixed[:6] = 1
    shift = model.bin_edges(held, held=mixed) - model.bin_edges(held)
    np.testing.assert_allclose(shift, np.where(mixed, -50.0, 0.0), atol=1e-9)
    with pytest.raises(ValueError):
        model.bin_edges(held, held=2)


def test_held_one_in_periods():
    held = held_line()
    record = model.periods(held, 300_000, 100e6, 4)
    q, tau, hit = record.q, record.tau_ps, record.hit
    after_hit = hit & np.concatenate(([False], hit[:-1]))
    first_hit = hit & ~after_hit
    edges = model.bin_edges(held)

    # a hit after a quiet period reads with held zeros
    np.testing.assert_array_equal(q[first_hit], tau[first_hit, None] > edges)

    # a hit after a hit reads each latch 50 ps lower where it held 1
    previous = q[np.flatnonzero(after_hit) - 1]
    lowered = edges - 50.0 * previous
    np.testing.assert_array_equal(q[after_hit], tau[after_hit, None] > lowered)
    changed = (tau[after_hit, None] > lowered) & ~(tau[after_hit, None] > edges)
    assert changed.any(axis=1).sum() > 500


def test_held_code_carries_into_the_next_piece():
    """Every period is a hit just below threshold 5 (rearm 8360 ps, hits 1 ps apart on average): a held 1 on
    latch 5 lowers its threshold past the hit, and the 1 then holds itself from period to period."""
    held = held_line()
    rate, rearm = 1e12, P - 1640.0
    quiet = model.periods(line(held.unit_ps, held.sampling_ps, rearm_ps=rearm), 5, rate, 6)
    loaded = model.periods(line(held.unit_ps, held.sampling_ps, rearm_ps=rearm), 5, rate, 6,
                           held=np.ones(17, dtype=np.uint8))
    edges = model.bin_edges(held)
    assert quiet.hit.all()
    assert np.all((quiet.tau_ps > edges[5] - 50) & (quiet.tau_ps <= edges[5]))
    assert list(model.decode(quiet.q)) == [4] * 5
    assert list(model.decode(loaded.q)) == [5] * 5


def test_held_code_carries_across_chunks():
    """A latch that held 1 samples 50 ps early here, and every hit falls within 50 ps after threshold 5,
    so latch 5 reads 1, 0, 1, 0 ... and codes 5 and 4 alternate through chunks of odd length."""
    sampling = np.zeros((17, 2))
    sampling[:, 1] = -50.0
    alternating = line(sampling=sampling, rearm_ps=P - 1690.0)
    edge = model.bin_edges(alternating)[5]
    record = model.periods(alternating, 10, 1e12, 6)
    assert np.all((record.tau_ps > edge) & (record.tau_ps <= edge + 50))
    assert list(model.decode(record.q)) == [5, 4] * 5

    counts = model.hit_counts(alternating, 6, 1e12, 70, chunk=7)
    assert counts[1 + 5] == 35 and counts[1 + 4] == 35 and counts.sum() == 70


# JITTER

def test_threshold_noise_accumulates_stages():
    """Tap k carries 2(k + 1) stages, taps share their earlier stages, and the stop adds 2 stages to all."""
    hits = 200_000
    noise = model.threshold_noise(line(stage_jitter_ps=10.0), hits, np.random.default_rng(12))
    stages = 2 * (np.arange(17) + 1)
    shared = np.minimum.outer(stages, stages) + 2
    covariance = np.cov(noise, rowvar=False) / 100.0
    tolerance = SIGMAS * np.sqrt((shared ** 2 + np.outer(stages + 2, stages + 2)) / hits)
    assert np.all(np.abs(covariance - shared) < tolerance)
    assert np.all(np.abs(noise.mean(axis=0)) < SIGMAS * 10.0 * np.sqrt((stages + 2) / hits))
    assert not model.threshold_noise(line(), 10, np.random.default_rng(12)).any()


JITTER_PS = 15.0
JITTER_REARM = P - 6000.0


def normal_tail(x):
    return 0.5 * np.frompyfunc(math.erfc, 1, 1)(np.asarray(x) / math.sqrt(2)).astype(float)


def test_jitter_moves_codes_at_the_gaussian_rate():
    """Each threshold carries 2(k + 1) stages of its tap and the stop's 2 stages, at 15 ps a stage."""
    noisy = line(stage_jitter_ps=JITTER_PS, rearm_ps=JITTER_REARM)
    record = model.periods(noisy, 300_000, 100e6, 9)
    tau = record.tau_ps[record.hit]
    q = record.q[record.hit].astype(bool)
    edges = model.bin_edges(noisy)
    sigma = JITTER_PS * np.sqrt(2 * (np.arange(17) + 1) + 2)

    clean = tau[:, None] > edges
    up_total = down_total = 0.0
    for k in range(17):
        near = np.abs(tau - edges[k]) < 8 * sigma[k]
        chance = normal_tail(np.abs(tau[near] - edges[k]) / sigma[k])
        below = tau[near] <= edges[k]
        for side, predicted in ((below, chance[below].sum()), (~below, chance[~below].sum())):
            flips = np.sum(q[near][side, k] != clean[near][side, k])
            assert abs(flips - predicted) < SIGMAS * math.sqrt(predicted), (k, flips, predicted)
        up_total += chance[below].sum()
        down_total += chance[~below].sum()

    # codes move to the neighbouring bin, in both directions
    moved = model.decode(q) - (clean.sum(axis=1) - 1)
    assert np.all(np.abs(moved) <= 2)
    assert np.sum(moved == 1) == pytest.approx(up_total, rel=0.04)
    assert np.sum(moved == -1) == pytest.approx(down_total, rel=0.04)


def test_no_jitter_reads_the_clean_thresholds():
    quiet = line(rearm_ps=JITTER_REARM)
    record = model.periods(quiet, 50_000, 100e6, 9)
    hit = record.hit
    np.testing.assert_array_equal(record.q[hit], record.tau_ps[hit, None] > model.bin_edges(quiet))


# DELAY TABLE

def test_table_reproduces_its_points():
    delays = table()
    np.testing.assert_allclose(delays.unit_ps(delays.vcn_v), delays.points_ps, rtol=1e-12)
    assert delays.unit_ps(0.95) == pytest.approx(math.sqrt(420.0 * 330.0), rel=1e-12)


def test_table_extrapolates_its_end_segments():
    delays = table()
    assert delays.unit_ps(1.29) == pytest.approx(240.0 * (240.0 / 275.0) ** 0.9, rel=1e-12)
    assert delays.unit_ps(0.71) == pytest.approx(610.0 * (610.0 / 420.0) ** 0.9, rel=1e-12)
    for vcn in (1.31, 0.69, float("nan")):
        with pytest.raises(ValueError):
            delays.unit_ps(vcn)


@pytest.mark.parametrize("scale, period, units", [(1.0, P, 32), (1.03, P, 32), (0.97, P, 32), (1.0, 5000.0, 16)])
def test_lock_vcn_inverts_the_table(scale, period, units):
    delays = table()
    vcn = delays.lock_vcn(period, units, scale)
    assert units * scale * delays.unit_ps(vcn) == pytest.approx(period, rel=1e-9)


def test_lock_vcn_out_of_range_fails():
    with pytest.raises(ValueError, match="no lock point"):
        table().lock_vcn(period_ps=4000.0)
    with pytest.raises(ValueError, match="no lock point"):
        table().lock_vcn(scale=3.0)


def test_lock_vcn_with_two_crossings_fails():
    with pytest.raises(ValueError, match="more than once"):
        DelayTable([0.9, 1.0, 1.1], [300.0, 330.0, 300.0]).lock_vcn()


@pytest.mark.parametrize("vcn, unit", [
    ([1.0], [312.5]),
    ([1.0, 0.9, 1.1], [300.0, 330.0, 280.0]),
    ([0.9, 1.0, 1.0], [330.0, 300.0, 290.0]),
    ([0.9, 1.0], [330.0, 0.0]),
    ([0.9, 1.0], [330.0, -300.0]),
    ([0.9, float("nan")], [330.0, 300.0]),
    ([0.9, 1.0], [float("nan"), 300.0]),
    ([0.9, 1.0], [float("inf"), 300.0]),
    ([0.9, 1.0, 1.1], [330.0, 300.0]),
    ([[0.9, 1.0]], [[330.0, 300.0]]),
])
def test_table_refuses_bad_points(vcn, unit):
    with pytest.raises(ValueError):
        DelayTable(vcn, unit)


# LOCK AND CONTROL

def uneven_line():
    units = BIN * (1 + 0.04 * np.sin(np.arange(16)))
    return line(units)


def test_at_control_keeps_the_mismatch():
    delays, measured = table(), uneven_line()
    scaled = model.at_control(delays, measured, 1.05)
    assert scaled.unit_ps.mean() == pytest.approx(delays.unit_ps(1.05), rel=1e-12)
    np.testing.assert_allclose(scaled.unit_ps / scaled.unit_ps.mean(), measured.unit_ps / measured.unit_ps.mean())
    np.testing.assert_array_equal(scaled.sampling_ps, measured.sampling_ps)
    assert scaled.start_offset_ps == measured.start_offset_ps


def test_lock_without_chain_mismatch():
    delays = table()
    vcn, locked = model.lock(delays, uneven_line(), 1, dll_sigma=0.0)
    assert vcn == pytest.approx(delays.lock_vcn(), abs=1e-12)
    assert locked.unit_ps.mean() == pytest.approx(BIN, rel=1e-9)


def test_lock_draws_the_chain():
    delays, measured = table(), uneven_line()
    vcn, locked = model.lock(delays, measured, 17)
    sigma = measured.unit_ps.std(ddof=1) / measured.unit_ps.mean()
    factors = 1 + np.random.default_rng(17).normal(0.0, sigma, 32)
    assert np.sum(factors * delays.unit_ps(vcn)) == pytest.approx(P, rel=1e-9)
    assert locked.unit_ps.mean() * factors.mean() == pytest.approx(BIN, rel=1e-9)
    assert model.lock(delays, measured, 17)[0] == vcn
    assert model.lock(delays, measured, 18)[0] != vcn


# AGREEMENT
# the transistor trim locked at 1.03 V, where its line's bin is 0.6 % above the table

TRIM_VCN = 1.03


def test_agreement_passes_with_the_table():
    delays = table()
    line_bin = delays.unit_ps(TRIM_VCN) * 1.006
    assert model.agreement_pct(delays, TRIM_VCN, line_bin) == pytest.approx(100 * 0.006 / 1.006, rel=1e-9)
    assert model.agreement_pct(delays, TRIM_VCN, line_bin) < 2.0


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_agreement_fails_with_a_scaled_table(factor):
    delays = table()
    line_bin = delays.unit_ps(TRIM_VCN) * 1.006
    scaled = DelayTable(delays.vcn_v, delays.points_ps * factor)
    assert model.agreement_pct(scaled, TRIM_VCN, line_bin) > 2.0
    assert model.agreement_pct(scaled, TRIM_VCN, line_bin) == pytest.approx(100 * abs(factor - 1.006) / 1.006)


@pytest.mark.parametrize("line_bin", [0.0, -312.5, float("nan")])
def test_agreement_refuses_a_bad_bin(line_bin):
    with pytest.raises(ValueError):
        model.agreement_pct(table(), TRIM_VCN, line_bin)


# LINE

@pytest.mark.parametrize("options", [
    {"unit_ps": np.full(15, BIN)},
    {"unit_ps": np.full(17, BIN)},
    {"sampling_ps": np.zeros((17, 3))},
    {"sampling_ps": np.zeros((16, 2))},
    {"skew_ps": np.zeros(16)},
    {"skew_ps": np.full(17, np.nan)},
    {"unit_ps": np.concatenate(([np.nan], np.full(15, BIN)))},
    {"unit_ps": np.concatenate(([-1.0], np.full(15, BIN)))},
    {"start_offset_ps": float("inf")},
    {"stage_jitter_ps": -1.0},
    {"stop_stages": 1.5},
    {"rearm_ps": P},
])
def test_line_refuses_bad_parameters(options):
    values = {"unit_ps": np.full(16, BIN), "sampling_ps": np.zeros((17, 2))} | options
    with pytest.raises(ValueError):
        Line(**values)


def test_bin_widths_follow_units_and_sampling_points():
    sampling = np.zeros((17, 2))
    sampling[3, 0], sampling[4, 0] = 20.0, -10.0
    skew = np.zeros(17)
    skew[9] = 5.0
    widths = model.bin_widths(line(uneven_line().unit_ps, sampling, skew_ps=skew))
    expected = uneven_line().unit_ps.copy()
    expected[2] -= 20.0
    expected[3] += 30.0
    expected[4] -= 10.0
    expected[8] -= 5.0
    expected[9] += 5.0
    np.testing.assert_allclose(widths, expected, atol=1e-9)


# LINES DRAWN WITH A SAMPLE'S SPREADS

def test_whole_bin_dnl_of_known_bins():
    units = np.full(16, BIN)
    units[3] = BIN + 32.0
    sampling = np.zeros(17)
    sampling[10] = 20.0             # latch 10 samples later: its threshold comes earlier
    widths = units - np.diff(sampling)
    expected = widths / widths.mean() - 1
    dnl = model.whole_bin_dnl(units, sampling)
    np.testing.assert_allclose(dnl, expected, rtol=1e-12)
    assert dnl[9] < 0 < dnl[10] and dnl[3] > 0
    assert dnl.sum() == pytest.approx(0.0, abs=1e-12)


def test_drawn_lines_without_spread_have_no_dnl():
    drawn = model.drawn_dnl(line(), seed=3, count=50)
    assert drawn.shape == (50,)
    np.testing.assert_allclose(drawn, 0.0, atol=1e-12)


def test_drawn_lines_follow_the_sample_spreads():
    """A bin's width spreads by sqrt(sigma_u^2 + 2 sigma_s^2) over the mean bin."""
    rng = np.random.default_rng(5)
    units = BIN + rng.normal(0.0, 15.0, 16)
    points = rng.normal(0.0, 12.0, 17)
    sample = line(units, np.column_stack((points - 1.0, points + 1.0)))
    sigma_u = units.std(ddof=1)
    sigma_s = points.std(ddof=1)
    predicted = math.sqrt(sigma_u ** 2 + 2 * sigma_s ** 2) / units.mean()

    count = 4000
    drawn = model.drawn_dnl(sample, seed=8, count=count)
    again = model.drawn_dnl(sample, seed=8, count=count)
    np.testing.assert_array_equal(drawn, again)
    # the worst of 16 bins of a normal spread: its median is near 2.0 sigma of one bin, less the
    # small share that the mean of the 16 takes out
    assert np.median(drawn) / predicted == pytest.approx(2.0 * math.sqrt(15 / 16), rel=0.06)


@pytest.mark.parametrize("count", [0, -1, 2.5])
def test_drawn_lines_refuse_a_bad_count(count):
    with pytest.raises(ValueError):
        model.drawn_dnl(line(), seed=1, count=count)
