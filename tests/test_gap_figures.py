import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import gap_figures as gf  # noqa: E402
import top_deck as td  # noqa: E402
import top_figures as tf  # noqa: E402

NS = 1e-9
CASES = ROOT / "tests" / "cases"
OLD_RUNS = ("typical", "slow_cold", "fast_hot")


def chain(start, stop, delay, missing=(), lost=(), late=None):
    """Tap 0 edges every 10 ns from start to stop (ns), none at the times in missing.

    delay(t) is the chain delay of the edge that leaves tap 0 at t. Edges in lost never reach tap 32,
    and late maps an edge to a delay of its own."""
    taps0, taps32 = [], []
    for t in range(start, stop, 10):
        if t in missing:
            continue
        taps0.append(t * NS)
        if t not in lost:
            taps32.append((t + (late or {}).get(t, delay(t))) * NS)
    return taps0, taps32


def log(runs, run, ready, events, edge_slots=None, crossing_slots=12, vdd=1.8):
    """A log as the gap deck writes it, with times in ns. runs holds (taps0, taps32) of each run of the
    chain, run and ready hold (rise times, fall times), and events hold (name, start, end)."""
    taps0 = sorted(t for launched, _ in runs for t in launched)
    taps32 = sorted(t for _, arrived in runs for t in arrived)
    values = {"sched_ten": 30 * NS, "vdd_level": vdd, "crossing_slots": crossing_slots,
              "edge_slots": edge_slots or len(taps0) + 1}
    for name, start, end in events:
        values[f"sched_{name}_start"] = start * NS
        values[f"sched_{name}_end"] = end * NS
    for node, (rises, falls) in (("run", run), ("ready", ready)):
        values.update({f"{node}_rise{k}": t * NS for k, t in enumerate(rises, 1)})
        values.update({f"{node}_fall{k}": t * NS for k, t in enumerate(falls, 1)})
        values[f"{node}_last"] = vdd if len(rises) > len(falls) else 0.0
    values.update({f"ea{k}": t for k, t in enumerate(taps0, 1)})
    values.update({f"eb{k}": t for k, t in enumerate(taps32, 1)})
    return "".join(f"{name:20s}= {value:.9e}\n" for name, value in values.items())


def figures(text):
    return gf.relock_figures(gf.read_measures(text))


def acquire(settled, start):
    """Chain delay from the fastest (4.4 ns) up by 1 ns an edge to the settled value, from start (ns)."""
    return lambda t: min(4.4 + (t - start) / 10, settled)


# PAIRING ACROSS RESTARTS
# Run 1 locks at 10.02 ns, and the reference loses its edge at 700 ns.

def restart_at_one_missing_edge(late=None):
    """The slip rule restarts the loop at the edge after the gap (710 ns), cutting it short, and the
    loop relocks at 9.97 ns after a 16-period hold."""
    before = chain(200, 710, acquire(10.02, 200), missing=(700,))
    cut = chain(710, 711, lambda t: 0.0, lost=() if late else (710,), late=late)
    after = chain(880, 1300, acquire(9.97, 880))
    return log([(before[0] + cut[0], before[1] + cut[1]), after], run=([188, 871], [711]),
               ready=([508, 1191], [711]), events=[("gap1", 700, 1300)])


def test_restart_with_a_cut_edge():
    result, report = figures(restart_at_one_missing_edge())
    # enable: comparisons end at the tap 0 edge at 690 ns, each 10.02 ns against a 10 ns period
    assert result["enable_restarted"] == 0
    assert result["enable_periods"] == pytest.approx(1.002, abs=1e-6)
    assert result["enable_phase_ps"] == pytest.approx(20.0, abs=1e-3)
    assert result["enable_locked"] == 1
    # gap1: the edge at 710 ns is lost, so there is no peak, and the relock ends at 9.97 ns
    assert result["gap1_restarted"] == 1
    assert "gap1_peak_periods" not in result
    assert result["gap1_periods"] == pytest.approx(0.997, abs=1e-6)
    assert result["gap1_phase_ps"] == pytest.approx(-30.0, abs=1e-3)
    assert result["gap1_locked"] == 1
    assert result["all_relocked"] == 1
    assert "worst_peak_periods" not in result
    assert "gap1: run fell at 0.7110 us" in report
    assert "gap1: ready fell at 0.7110 us, rose at 1.1910 us" in report
    assert "gap1: 1 edge(s) lost in the chain at a restart" in report
    assert any(line.startswith("gap1: no edge launched") for line in report)


def test_edge_cut_short_that_still_arrives_gives_the_peak():
    result, _ = figures(restart_at_one_missing_edge(late={710: 12.5}))
    assert result["gap1_restarted"] == 1
    assert result["gap1_peak_periods"] == pytest.approx(1.25, abs=1e-6)
    assert result["worst_peak_periods"] == pytest.approx(1.25, abs=1e-6)
    assert result["gap1_periods"] == pytest.approx(0.997, abs=1e-6)


def test_missing_edge_with_a_long_dn_pulse():
    # No restart: a whole period of dn stretches the next edge to 14 ns, so its tap 32 edge comes
    # after the following tap 0 edge (724 ns against 720 ns), and the delay eases back to 10.01 ns.
    stretched = {710: 14.0, 720: 12.5, 730: 11.2, 740: 10.6, 750: 10.3, 760: 10.1}
    edges = chain(200, 1300, lambda t: 10.0 if t < 700 else 10.01, missing=(700,), late=stretched)
    result, report = figures(log([edges], run=([188], []), ready=([508], []), events=[("gap1", 700, 1300)]))
    assert result["gap1_restarted"] == 0
    assert result["gap1_peak_periods"] == pytest.approx(1.4, abs=1e-6)
    assert result["gap1_periods"] == pytest.approx(1.001, abs=1e-6)
    assert result["gap1_phase_ps"] == pytest.approx(10.0, abs=1e-3)
    assert result["gap1_locked"] == 1
    assert "gap1: no restart" in report


def test_relock_after_the_250_ns_gap():
    # The loss timer restarts the loop 40 ns into the gap with no edge in the chain, the hold counts
    # from the first edge back (950 ns), and the loop relocks at 10.03 ns.
    before = chain(200, 700, acquire(10.02, 200))
    after = chain(1110, 1600, acquire(10.03, 1110))
    result, report = figures(log([before, after], run=([188, 1108], [740]), ready=([508], [740]),
                                 events=[("gap250", 700, 1600)]))
    assert result["gap250_restarted"] == 1
    assert "gap250_peak_periods" not in result
    assert result["gap250_periods"] == pytest.approx(1.003, abs=1e-6)
    assert result["gap250_phase_ps"] == pytest.approx(30.0, abs=1e-3)
    assert result["gap250_locked"] == 1
    assert not any("lost" in line for line in report)


def test_two_period_relock_is_read_as_two():
    # in order from the start of the run, a chain that ends at 20 ns reads two periods, never one
    before = chain(200, 700, acquire(10.02, 200))
    after = chain(1110, 1600, lambda t: min(4.4 + (t - 1110) / 10 * 0.8, 20.0))
    result, _ = figures(log([before, after], run=([188, 1108], [740]), ready=([508], [740]),
                            events=[("gap250", 700, 1600)]))
    assert result["gap250_periods"] == pytest.approx(2.0, abs=1e-6)
    assert result["gap250_locked"] == 0
    assert result["all_relocked"] == 0


def test_in_flight_edges_partly_lost_are_left_out():
    # Two edges are in the chain when run falls at 725 ns and only one tap 32 edge follows. Which of
    # them it belongs to is unknown, so neither gives a figure.
    before = chain(200, 700, acquire(10.02, 200))
    slow = ([710 * NS, 720 * NS], [740 * NS])
    after = chain(890, 1300, acquire(10.0, 890))
    result, report = figures(log([(before[0] + slow[0], before[1] + slow[1]), after],
                                 run=([188, 885], [725]), ready=([508], [725]), events=[("gap1", 700, 1300)]))
    assert "gap1_peak_periods" not in result
    assert any("1 tap 32 edge(s) arriving after a restart could not be matched" in line for line in report)
    assert result["gap1_locked"] == 1


# WORST FIGURES

def two_events(first, second):
    """Two one-edge gaps without a restart, each easing to its own delay (ns) and peak (periods)."""
    def delay(t):
        if t < 500:
            return 10.0
        settled, peak = first if t < 900 else second
        start = 510 if t < 900 else 910
        return peak * 10 if t == start else settled
    edges = chain(200, 1300, delay, missing=(500, 900))
    return figures(log([edges], run=([188], []), ready=([508], []),
                       events=[("gap1", 500, 900), ("gap2", 900, 1300)]))[0]


def test_worst_figures_in_either_order():
    for first, second in (((10.04, 1.4), (9.97, 1.2)), ((9.97, 1.2), (10.04, 1.4))):
        result = two_events(first, second)
        assert result["worst_periods_error"] == pytest.approx(0.004, abs=1e-6)
        assert result["worst_phase_ps"] == pytest.approx(40.0, abs=1e-3)
        assert result["worst_peak_periods"] == pytest.approx(1.4, abs=1e-6)


# REFUSED LOGS

def good_log():
    return restart_at_one_missing_edge()


def without(text, *names):
    return "".join(line for line in text.splitlines(True) if line.split()[0] not in names)


@pytest.mark.parametrize("corner", OLD_RUNS)
def test_old_runs_lack_the_run_crossings(corner):
    with pytest.raises(tf.MeasureError, match="crossing_slots is missing"):
        figures((CASES / f"gap_0822af0_{corner}.log").read_text())


def test_failed_measures_are_refused():
    for names in (("eb7",), ("ea30",), ("run_rise2",), ("run_fall1",), ("ready_last",), ("vdd_level",),
                  ("edge_slots",), ("sched_gap1_end",)):
        with pytest.raises(tf.MeasureError):
            figures(without(good_log(), *names))


def test_every_slot_used_is_refused():
    text = good_log()
    taps0 = len(re.findall(r"^ea\d+ ", text, re.M))
    with pytest.raises(tf.MeasureError, match="later ones may be missing"):
        figures(text.replace(f"edge_slots          = {taps0 + 1:.9e}", f"edge_slots          = {taps0:.9e}"))
    with pytest.raises(tf.MeasureError, match="later ones may be missing"):
        figures(text.replace(f"crossing_slots      = {12:.9e}", f"crossing_slots      = {2:.9e}"))


def test_level_at_the_end_must_match_the_crossings():
    text = good_log().replace("run_last            = 1.800000000e+00", "run_last            = 0.000000000e+00")
    with pytest.raises(tf.MeasureError, match="level at the end"):
        figures(text)


def test_edge_lost_while_run_is_high_is_refused():
    before = chain(200, 710, acquire(10.02, 200), missing=(700,), lost=(500,))
    after = chain(880, 1300, acquire(9.97, 880))
    with pytest.raises(tf.MeasureError, match="lost while run was high"):
        figures(log([before, after], run=([188, 871], [711]), ready=([508], [711]), events=[("gap1", 700, 1300)]))


def test_too_few_comparisons_after_the_last_restart():
    before = chain(200, 710, acquire(10.02, 200), missing=(700,), lost=(710,))
    after = chain(1260, 1300, acquire(9.97, 1260))
    with pytest.raises(tf.MeasureError, match="fewer than 5 comparisons in gap1"):
        figures(log([before, after], run=([188, 1251], [711]), ready=([508], [711]), events=[("gap1", 700, 1300)]))


def test_run_low_at_the_end_of_a_window_is_refused():
    before = chain(200, 710, acquire(10.02, 200), missing=(700,), lost=(710,))
    with pytest.raises(tf.MeasureError, match="run is low at the end of gap1"):
        figures(log([before], run=([188], [711]), ready=([508], [711]), events=[("gap1", 700, 1300)]))


def test_edges_outside_the_runs_of_the_chain_are_refused():
    edges = chain(200, 1300, lambda t: 10.0, missing=(700,))
    with pytest.raises(tf.MeasureError, match="before run first rose"):
        figures(log([edges], run=([205], []), ready=([508], []), events=[("gap1", 700, 1300)]))
    extra = (edges[0], sorted(edges[1] + [1295.5 * NS]))
    with pytest.raises(tf.MeasureError, match="more tap 32 than tap 0 edges"):
        figures(log([extra], run=([188], []), ready=([508], []), events=[("gap1", 700, 1300)], edge_slots=200))


def test_no_events_is_refused():
    with pytest.raises(tf.MeasureError, match="no gap events"):
        figures(without(good_log(), "sched_gap1_start", "sched_gap1_end"))


def test_exit_status(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text(good_log())
    assert gf.main() == 0
    assert "gap1_locked = 1" in capsys.readouterr().out
    (tmp_path / "run.log").write_text((CASES / "gap_0822af0_typical.log").read_text())
    assert gf.main() == 1
    assert "gap_figures: measure crossing_slots is missing from the log" in capsys.readouterr().err


# EDGES OF THE OLD TYPICAL RUN
# The old run has the edges but no run crossings. Its only measured crossing is the fall of ready at
# the first restart (ready_falls), which is also the fall of run. The other rises and falls are placed
# by hand inside the holds and after the last tap 0 edge of each run of the chain.

def old_typical():
    values = gf.read_measures((CASES / "gap_0822af0_typical.log").read_text())
    rises = [0.188e-6, 0.86e-6, 1.20e-6, 1.96e-6]
    falls = [values["ready_falls"], 1.036e-6, 1.3585e-6]
    values.update({"crossing_slots": 12, "edge_slots": 151, "vdd_level": 1.8, "run_last": 1.8,
                   "ready_rise1": 0.508e-6, "ready_fall1": values["ready_falls"], "ready_rise2": 2.28e-6})
    values.update({f"run_rise{k}": t for k, t in enumerate(rises, 1)})
    values.update({f"run_fall{k}": t for k, t in enumerate(falls, 1)})
    return values


def test_old_typical_edges_pair_inside_each_run():
    values = old_typical()
    taps0, taps32 = gf.numbered(values, "ea", 151), gf.numbered(values, "eb", 151)
    period = gf.reference_period(taps0)
    runs = gf.chain_runs(taps0, taps32, gf.numbered(values, "run_rise", 12), gf.numbered(values, "run_fall", 12), period)
    # 51, 16, 13 and 70 tap 0 edges, of which those cut at each restart and the last of the run are unpaired
    assert [len(run["launched"]) for run in runs] == [51, 16, 13, 70]
    assert [len(run["pairs"]) for run in runs] == [50, 14, 12, 69]
    assert [run["lost"] for run in runs] == [1, 2, 1, 0]
    # the first tap 32 edge after the hold (867.328 ns) left tap 0 at 862.923 ns, not a period earlier
    assert runs[1]["pairs"][0][1] - runs[1]["pairs"][0][0] == pytest.approx(4.405e-9, abs=1e-13)

    enable, _ = gf.window_figures("enable", 30e-9, values["sched_gap1_start"], runs, period,
                                  ([0.508e-6], [values["ready_falls"]]))
    # eb45..eb49 against ea45..ea50: phases 8, 15, 8, 9 and 14 ps, delays 10.011 to 10.012 ns
    assert enable["enable_phase_ps"] == pytest.approx(10.8, abs=0.01)
    assert enable["enable_periods"] == pytest.approx(1.00108, abs=1e-5)
    assert enable["enable_locked"] == 1
    gap1, report = gf.window_figures("gap1", values["sched_gap1_start"], values["sched_gap1_end"], runs, period,
                                     ([0.508e-6], [values["ready_falls"]]))
    assert gap1["gap1_restarted"] == 1
    assert "gap1_peak_periods" not in gap1
    assert gap1["gap1_locked"] == 0       # still acquiring (8.69 ns) when gap2 came
    assert "gap1: 1 edge(s) lost in the chain at a restart" in report

    # gap3 came during a hold, so the run is refused there
    with pytest.raises(tf.MeasureError, match="run is low at the end of gap3"):
        gf.relock_figures(values)


# THE COMMITTED DECK
# A loop that restarts at every gap and settles 40 periods after each release, the slowest lock from
# enable (0.56 us at slow_cold, less the 16-period hold), run on the schedule of each gap deck.

def deck_measures(path):
    text = (ROOT / path).read_text()
    names = set(re.findall(r"^\.meas tran (\w+) ", text, re.M))
    params = {name: float(value) for name, value in re.findall(r"^\.meas tran (\w+) param='([^']+)'", text, re.M)}
    stop = float(re.search(r"^\.tran \S+ ([0-9.]+)n$", text, re.M).group(1)) * NS
    return names, params, stop


def model_log(names, params, stop, gaps, settle_periods=40):
    """Slip restarts at the edge after a short gap (that edge is lost), a loss restart 40 ns into the
    250 ns gap, and a release 16 edges after the first edge back."""
    values = dict(params, vdd_level=1.8, run_last=1.8, ready_last=1.8)
    release = td.first_run_edge(params["sched_ten"])
    taps0, taps32, rises, falls = [], [], [], []
    for name, count in gaps + (("end", 0),):
        end = params[f"sched_{name}_start"] if count else stop
        rises.append(td.ref_edge(release) - 4 * NS)
        k = release
        while td.ref_edge(k) < end:
            settled = min(1.0, (k - release) / settle_periods)
            taps0.append(td.ref_edge(k) + 0.6 * NS)
            arrival = taps0[-1] + (4.4 + (10.02 - 4.4) * settled) * NS
            if arrival < stop:
                taps32.append(arrival)
            k += 1
        if not count:
            break
        back = k + count
        if count < 4:
            taps0.append(td.ref_edge(back) + 0.6 * NS)
            falls.append(taps0[-1] + 1 * NS)
        else:
            falls.append(end + 40 * NS)
        release = back + td.HOLD
    values.update({f"run_rise{j}": t for j, t in enumerate(rises, 1)})
    values.update({f"run_fall{j}": t for j, t in enumerate(falls, 1)})
    values.update({f"ready_rise{j}": t + 32 * td.PERIOD for j, t in enumerate(rises, 1)})
    values.update({f"ready_fall{j}": t for j, t in enumerate(falls, 1)})
    values.update({f"ea{j}": t for j, t in enumerate(taps0, 1)})
    values.update({f"eb{j}": t for j, t in enumerate(taps32, 1)})
    unknown = sorted(set(values) - names)
    assert not unknown, f"the model writes measures the deck lacks: {unknown}"
    return values


@pytest.mark.parametrize("path,gaps,stop_us", [
    ("runs/top_gap_edges.sp", td.GAPS[:2], 2.16253),
    ("runs/top_gap_long.sp", td.GAPS[2:], 2.41253),
])
def test_deck_schedule_gives_every_lock_its_settling_time(path, gaps, stop_us):
    assert td.GAP_DECKS[path] == gaps
    names, params, stop = deck_measures(path)
    assert params["crossing_slots"] == td.CROSSING_SLOTS
    assert stop == pytest.approx(stop_us * 1e-6, abs=1e-12)
    result, report = gf.relock_figures(model_log(names, params, stop, gaps))
    assert result["enable_locked"] == 1 and result["enable_restarted"] == 0
    for name, _ in gaps:
        assert result[f"{name}_restarted"] == 1
        assert result[f"{name}_periods"] == pytest.approx(1.002, abs=1e-4)
    assert result["all_relocked"] == 1


@pytest.mark.parametrize("path", sorted(td.GAP_DECKS))
def test_deck_schedule_refuses_a_lock_slower_than_the_window(path):
    names, params, stop = deck_measures(path)
    result, _ = gf.relock_figures(model_log(names, params, stop, td.GAP_DECKS[path], settle_periods=52))
    assert result["all_relocked"] == 0
