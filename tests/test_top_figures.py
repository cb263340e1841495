import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import top_figures as tf  # noqa: E402

PERIOD = 10e-9
T_ENABLE = 20e-9
T_TEST = 1002.53e-9


def thermometer(ones):
    return sum(1 << k for k in range(ones))


def make_log(delay_of_edge, codes=None, offsets=(0.0, 0.0), bin_ps=312.5, ivdd=-300e-6):
    """A log as top.sp writes it; delay_of_edge(k, t) gives the chain delay of edge k."""
    lines = []
    t0 = 45.03e-9
    k = 1
    while t0 + k * PERIOD < T_TEST + 170e-9:
        a = t0 + (k - 1) * PERIOD
        lines.append(f"ea{k:<18d}=  {a:.6e} targ= {a:.6e} trig= 0")
        lines.append(f"eb{k:<18d}=  {a + delay_of_edge(k, a):.6e} targ= 0 trig= 0")
        k += 1
    values = {"sched_ten": T_ENABLE, "sched_tphase": T_TEST, "sched_tphase_end": T_TEST + 100e-9,
              "vdd_level": 1.8, "ivdd_power": ivdd, "ivdd_idle": -50e-6,
              "vcn_max": 0.931, "vcn_min": 0.930, "vcp_max": 0.522, "vcp_min": 0.520,
              "vcn_mean": 0.9305, "vcp_mean": 0.521, "ready_at": T_ENABLE + 0.55e-6}
    expected = {"enlow": 0, "b0": 1, "b5": 6, "b10": 11, "b15": 16, "edge": 0, "over": 17, "none": 0,
                "clear": 0, "double": 13, "power": 8}
    codes = codes or {}
    for name, ones in expected.items():
        values[f"code_{name}"] = codes.get(name, thermometer(ones))
    start_delay, stop_delay = 1.0e-9 + offsets[0] * 1e-12, 1.0e-9 + offsets[1] * 1e-12
    for j, name in enumerate(("b0", "b5", "b10", "b15")):
        ref = T_TEST + j * PERIOD
        hit = ref - (j * 5 + 0.5) * 312.5e-12
        values[f"th_{name}"] = hit
        values[f"tr_{name}"] = ref
        values[f"ts_{name}"] = ref + stop_delay
        values[f"t0_{name}"] = hit + start_delay
    values["t16_b15"] = values["t0_b15"] + 16 * bin_ps * 1e-12
    lines += [f"{name:20s}= {value:.9e} from= 0 to= 1" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def settle(k, t):
    # fast chain at enable, exponential approach to one period
    return PERIOD - 4e-9 * 0.8 ** k + 5e-12


def test_locked_loop_figures():
    result, report = tf.figures(make_log(settle))
    assert result["code_errors"] == 0
    assert result["delay_periods"] == pytest.approx(1.0, abs=1e-3)
    assert result["phase_ps"] == pytest.approx(5.0, abs=0.5)
    assert result["phase_signed_ps"] > 0
    assert 0.1 < result["lock_us"] < 0.3
    assert result["power_mw"] == pytest.approx(0.54)
    assert result["ripple_mv"] == pytest.approx(2.0)
    assert result["bin_ps"] == pytest.approx(312.5)
    assert result["idle_ua"] == pytest.approx(50.0)
    assert all("ok" in line for line in report)


def test_slow_chain_reads_negative_phase_and_half_bin():
    result, _ = tf.figures(make_log(lambda k, t: PERIOD - 30e-12, bin_ps=156.25))
    assert result["phase_signed_ps"] == pytest.approx(-30.0, abs=0.1)
    assert result["phase_ps"] == pytest.approx(30.0, abs=0.1)
    assert result["bin_ps"] == pytest.approx(156.25)


def test_harmonic_lock_reads_two_periods_and_no_lock_time():
    result, report = tf.figures(make_log(lambda k, t: 2 * PERIOD))
    assert result["delay_periods"] == pytest.approx(2.0, abs=1e-3)
    assert "lock_us" not in result
    assert any("not locked" in line for line in report)


def test_double_period_prints_two():
    values, edges = tf.parse_log(make_log(lambda k, t: 2 * PERIOD))
    taps0, taps32 = tf.pfd_edges(edges)
    delays = [b - a for a, b in zip(taps0, taps32)]
    assert sum(delays) / len(delays) / PERIOD == pytest.approx(2.0)


def test_start_offset_sign_and_size():
    result, _ = tf.figures(make_log(settle, offsets=(40.0, 0.0)))
    assert result["start_offset_ps"] == pytest.approx(40.0, abs=0.01)
    result, _ = tf.figures(make_log(settle, offsets=(0.0, 25.0)))
    assert result["start_offset_ps"] == pytest.approx(-25.0, abs=0.01)


def test_wrong_codes_are_counted():
    codes = {"b5": thermometer(5), "b10": thermometer(11) | (1 << 14), "edge": thermometer(2)}
    result, report = tf.figures(make_log(settle, codes=codes))
    assert result["code_errors"] == 3
    assert sum("WRONG" in line for line in report) == 3


def test_hit_in_the_clear_may_be_lost_or_overflow_only():
    for word, errors in ((0, 0), (thermometer(17), 0), (thermometer(5), 1), (thermometer(17) - 4, 1)):
        result, _ = tf.figures(make_log(settle, codes={"clear": word}))
        assert result["code_errors"] == errors


def test_second_hit_of_a_period_is_not_measured():
    result, _ = tf.figures(make_log(settle, codes={"double": thermometer(4)}))
    assert result["code_errors"] == 1


def test_code_while_enable_is_low_must_be_empty():
    result, _ = tf.figures(make_log(settle, codes={"enlow": thermometer(1)}))
    assert result["code_errors"] == 1


def test_ready_time_from_enable():
    result, _ = tf.figures(make_log(settle))
    assert result["ready_us"] == pytest.approx(0.55)


def test_edge_hit_may_read_bin_0_or_one_bubble():
    for word in (0, 1, 2):
        result, _ = tf.figures(make_log(settle, codes={"edge": word}))
        assert result["code_errors"] == 0


def test_worst_offset_keeps_its_sign_in_either_order():
    for order in ((-50.0, 10.0), (10.0, -50.0)):
        offsets = dict(zip(("b0", "b5"), order))
        log = make_log(settle)
        values, _ = tf.parse_log(log)
        for name, extra in offsets.items():
            values[f"t0_{name}"] += extra * 1e-12
        text = log + "\n".join(f"t0_{n} = {values[f't0_{n}']:.9e}" for n in offsets) + "\n"
        result, _ = tf.figures(text)
        assert result["start_offset_worst_ps"] == pytest.approx(-50.0, abs=0.01)


def test_never_locked_gives_no_loop_figures():
    result, report = tf.figures(make_log(lambda k, t: PERIOD - 200e-12))
    assert "lock_us" not in result
    assert result["phase_ps"] == pytest.approx(200.0, abs=0.1)
    assert result["code_errors"] == 0
    assert any("not locked" in line for line in report)


def test_missing_measure_is_refused():
    log = "\n".join(line for line in make_log(settle).splitlines() if not line.startswith("code_b5"))
    with pytest.raises(tf.MeasureError):
        tf.figures(log)


def test_garbled_edges_are_refused():
    log = "\n".join(line for line in make_log(settle).splitlines() if not line.startswith("eb3 "))
    with pytest.raises(tf.MeasureError):
        tf.figures(log)


def test_supply_current_sign_is_checked():
    with pytest.raises(tf.MeasureError):
        tf.figures(make_log(settle, ivdd=300e-6))


def test_code_word_must_be_an_integer():
    with pytest.raises(tf.MeasureError):
        tf.code_bits(3.5)


def test_progress_report_between_measures():
    log = make_log(settle).replace("code_b5", "Reference value :  7.61e-07Reference value :  7.62e-07code_b5", 1)
    result, _ = tf.figures(log)
    assert result["code_errors"] == 0


def test_phase_window_ends_before_the_test_hits():
    def disturbed(k, t):
        return settle(k, t) + (80e-12 if t > T_TEST + 105e-9 else 0.0)
    result, _ = tf.figures(make_log(disturbed))
    assert result["phase_ps"] == pytest.approx(5.0, abs=0.5)


def test_phase_window_sees_an_offset_inside_it():
    def offset(k, t):
        return settle(k, t) + (40e-12 if T_TEST - 15e-9 < t < T_TEST + 105e-9 else 0.0)
    result, _ = tf.figures(make_log(offset))
    assert result["phase_ps"] == pytest.approx(45.0, abs=1.0)


def test_late_lock_keeps_its_time_and_the_settling_phase():
    def late(k, t):
        return PERIOD - (300e-12 if t < T_TEST + 30e-9 else 0.0)
    result, _ = tf.figures(make_log(late))
    assert result["locked_in_window"] == 1
    assert result["lock_us"] == pytest.approx((T_TEST + 40e-9 - T_ENABLE) * 1e6, abs=0.011)
    assert result["phase_ps"] > 60.0


def test_power_up_run_has_no_enable_low_read():
    log = "\n".join(line for line in make_log(settle).splitlines() if not line.startswith("code_enlow"))
    with pytest.raises(tf.MeasureError):
        tf.figures(log)
    result, report = tf.figures(log + "\nsched_no_enlow      = 1.000000000e+00\n")
    assert result["code_errors"] == 0
    assert any(line.startswith("hit enlow: none") for line in report)


# POWER-UP RUN
# runs/top_powerup.sp counts its edges from the earliest release of run, so its last tap 0 edge has
# no tap 32 edge inside the run, and a later release leaves the last measures of both taps empty.

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def powerup_schedule():
    text = (ROOT / "runs" / "top_powerup.sp").read_text()
    slots = len(re.findall(r"^\.meas tran ea\d+ ", text, re.M))
    params = {name: float(value) for name, value in re.findall(r"^\.meas tran (sched_\w+) param='([^']+)'", text, re.M)}
    stop = float(re.search(r"^\.tran \S+ ([0-9.]+)n$", text, re.M).group(1)) * 1e-9
    return slots, params, stop


def powerup_log(release, slots, params, stop):
    """The measures of make_log with the power-up schedule, and edges from ref edge release on."""
    lines = [line for line in make_log(settle).splitlines()
             if not re.match(r"(e[ab]\d+|sched_|code_enlow)\b", line)]
    lines += [f"{name:20s}= {value:.9e}" for name, value in params.items()]
    k = 1
    while k <= slots:
        a = 2.53e-9 + (release + k - 1) * PERIOD + 0.6e-9
        if a >= stop:
            break
        lines.append(f"ea{k:<18d}=  {a:.6e}")
        if a + PERIOD + 5e-12 < stop:
            lines.append(f"eb{k:<18d}=  {a + PERIOD + 5e-12:.6e}")
        k += 1
    return "\n".join(lines) + "\n"


def test_power_up_deck_measures_the_window_from_any_release():
    slots, params, stop = powerup_schedule()
    assert params["sched_no_enlow"] == 1
    # the hold ends 16 edges after power-up at the earliest and 25 edges later at the latest
    for release in (16, 28, 41):
        log = powerup_log(release, slots, params, stop)
        values, edges = tf.parse_log(log)
        assert edges[-1][2] is None
        assert edges[-1][1] > params["sched_tphase_end"] + 5 * PERIOD
        result, report = tf.figures(log)
        assert result["phase_ps"] == pytest.approx(5.0, abs=0.01)
        assert result["delay_periods"] == pytest.approx(1.0005, abs=1e-4)
        assert result["code_errors"] == 0
        assert any(line.startswith("hit enlow: none") for line in report)


def test_tap0_one_past_tap32_leaves_the_figures_alone():
    full = make_log(settle)
    last = max(int(m) for m in re.findall(r"^eb(\d+) ", full, re.M))
    short = "\n".join(line for line in full.splitlines() if not line.startswith(f"eb{last} ")) + "\n"
    assert tf.figures(short) == tf.figures(full)


def test_tap0_two_past_or_tap32_past_is_refused():
    full = make_log(settle)
    last = max(int(m) for m in re.findall(r"^eb(\d+) ", full, re.M))
    for gone in ((f"eb{last} ", f"eb{last - 1} "), (f"ea{last} ",)):
        log = "\n".join(line for line in full.splitlines() if not line.startswith(gone)) + "\n"
        with pytest.raises(tf.MeasureError, match="do not pair up"):
            tf.figures(log)


@pytest.mark.parametrize("corner", ("typical", "fast_hot"))
def test_old_power_up_runs_stop_measuring_before_the_window_ends(corner):
    log = (CASES / f"powerup_761ac34_{corner}.log").read_text()
    values, edges = tf.parse_log(log)
    assert len(edges) == 55
    assert edges[-1][1] < values["sched_tphase_end"]
    with pytest.raises(tf.MeasureError, match="fewer than four PFD comparisons"):
        tf.figures(log)


def test_phase_error_while_ready_is_high():
    # ready rises at 570 ns: settle is then 5 ps long, and a chain 300 ps short until 1.03 us reads 300
    result, _ = tf.figures(make_log(settle))
    assert result["ready_phase_ps"] == pytest.approx(5.0, abs=0.01)
    result, _ = tf.figures(make_log(lambda k, t: PERIOD - (300e-12 if t < T_TEST + 30e-9 else 0.0)))
    assert result["ready_phase_ps"] == pytest.approx(300.0, abs=0.01)


def test_ready_phase_picks_the_largest_magnitude_in_either_order():
    for signs in ((1, -1), (-1, 1)):
        def bumps(k, t, signs=signs):
            if 0.7e-6 < t < 0.75e-6:
                return PERIOD + signs[0] * 20e-12
            if 0.8e-6 < t < 0.85e-6:
                return PERIOD + signs[1] * 45e-12
            return PERIOD
        result, _ = tf.figures(make_log(bumps))
        assert result["ready_phase_ps"] == pytest.approx(45.0, abs=1e-3)


def test_ready_phase_stops_where_ready_falls():
    def late_bump(k, t):
        return PERIOD + (90e-12 if t > 0.9e-6 else 0.0)
    result, report = tf.figures(make_log(late_bump) + "ready_fall = 0.85e-6\n")
    assert result["ready_phase_ps"] == pytest.approx(0.0, abs=1e-3)
    assert "ready: falls at 0.8500 us" in report
    result, _ = tf.figures(make_log(late_bump))
    assert result["ready_phase_ps"] == pytest.approx(90.0, abs=1e-3)


def test_ready_that_never_rises_gives_no_ready_figures():
    log = "\n".join(line for line in make_log(settle).splitlines() if not line.startswith("ready_at"))
    result, report = tf.figures(log)
    assert "ready_us" not in result and "ready_phase_ps" not in result
    assert any(line.startswith("ready: does not rise") for line in report)
    assert result["code_errors"] == 0
