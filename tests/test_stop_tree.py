import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import stop_tree as st  # noqa: E402


def netlist(skip=None, swap=False, twice=None):
    """An extracted core as Magic and signoff write it: pieces of a net carry NET__ suffixes."""
    lines = [".subckt tdc_core start stop vcn vcp q0 vdd vss"]
    for k in range(st.LATCHES):
        if k == skip:
            continue
        tail, vss = f"xs{k}_xlatch_tail__a_{k}_1t2", f"vss__label0xt{k}"
        drain, source = (vss, tail) if swap else (tail, vss)
        lines.append(f"X{3 * k} {drain} stop__label21xt{k} {source} {vss} sky130_fd_pr__nfet_01v8 w=0.84 l=0.15")
        lines.append(f"X{3 * k + 1} xs{k}_xlatch_pa stop__label21xt{k + 50} xs{k}_xlatch_outa vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15")
        lines.append(f"X{3 * k + 2} vdd stop__label21xt{k + 90} xs{k}_xlatch_outa vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15")
        if k == twice:
            lines.append(f"X{900 + k} {drain} stop {source} {vss} sky130_fd_pr__nfet_01v8 w=0.84 l=0.15")
    lines += ["Rw0 stop stop__label21xt3 1.5", "Cw0 stop vss 1e-15", ".ends"]
    return "\n".join(lines)


def test_clock_pins_are_the_clock_transistor_gates():
    pins = st.clock_pins(netlist())
    assert pins == {k: f"stop__label21xt{k}" for k in range(st.LATCHES)}


def test_clock_pins_with_drain_and_source_exchanged():
    assert st.clock_pins(netlist(swap=True))[16] == "stop__label21xt16"


def test_clock_pins_refuse_a_missing_latch():
    with pytest.raises(ValueError, match=r"\[7\]"):
        st.clock_pins(netlist(skip=7))


def test_clock_pins_refuse_two_clock_transistors():
    with pytest.raises(ValueError, match=r"\[4\]"):
        st.clock_pins(netlist(twice=4))


def log(times, start=100e-12, drop=None):
    lines = [f"t_in                =  {start:.6e} targ=  {start:.6e} trig=  0.000000e+00"]
    lines += [f"t{k:<18d}=  {t:.6e} targ=  {t:.6e} trig=  0.000000e+00" for k, t in times.items() if k != drop]
    return "Doing analysis at TEMP = 27\n" + "\n".join(lines) + "\n"


def test_arrivals_read_every_latch():
    times = {k: (200 + k) * 1e-12 for k in range(st.LATCHES)}
    start, found = st.arrivals(log(times))
    assert start == pytest.approx(100e-12)
    assert found == pytest.approx(times)


def test_arrivals_refuse_a_failed_measure():
    times = {k: 200e-12 for k in range(st.LATCHES)}
    with pytest.raises(ValueError, match="t9"):
        st.arrivals(log(times, drop=9))


def test_spread_is_latest_minus_earliest_in_either_order():
    early_first = {k: 200e-12 for k in range(st.LATCHES)} | {3: 197e-12, 12: 205e-12}
    late_first = {k: 200e-12 for k in range(st.LATCHES)} | {3: 205e-12, 12: 197e-12}
    assert st.spread(early_first) == (pytest.approx(8e-12), 3, 12)
    assert st.spread(late_first) == (pytest.approx(8e-12), 12, 3)


def test_spread_of_equal_arrivals_is_zero():
    assert st.spread({k: 240e-12 for k in range(st.LATCHES)})[0] == 0
