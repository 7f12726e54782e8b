"""Tests of the model fit"""

import math

import numpy as np
import pytest

from ragsensewake import Error
from ragsensewake.model_check import FitError, fit_bias, fit_regeneration, printed, release_wake, run_model
from ragsensewake.raw import RawFileError
from ragsensewake.reads import FAILING_NS, Bench, Row

SPLITS = [0.010, -0.010, 0.015, -0.015, 0.020, -0.020, 0.030, -0.030]


def decisions(t0, tau, saturation, gain, splits=SPLITS):
    return [t0 + tau * math.log(1 / math.tanh(gain * abs(split) / saturation)) for split in splits]


def test_fit_recovers_known_parameters():
    print("fitting decisions made from t0 0.30 ns, tau_r 0.15 ns, v_sat 100 mV, gain 3.5")
    t0, tau, saturation, worst = fit_regeneration(SPLITS, decisions(0.30, 0.15, 0.100, 3.5), 3.5)
    assert t0 == pytest.approx(0.30, rel=0.02)
    assert tau == pytest.approx(0.15, rel=0.03)
    assert saturation == pytest.approx(0.100, rel=0.03)
    assert worst < 0.005


def test_fit_tells_a_doubled_time_constant_apart():
    print("fitting decisions made with tau_r twice as long")
    _, tau, _, _ = fit_regeneration(SPLITS, decisions(0.30, 0.30, 0.100, 3.5), 3.5)
    assert tau == pytest.approx(0.30, rel=0.03)


def test_fit_of_a_plain_logarithm_puts_v_sat_high():
    print("fitting t = 0.2 - 0.1 ln(A v), which has no steering limit")
    times = [0.2 - 0.1 * math.log(3.0 * abs(split)) for split in SPLITS]
    _, tau, saturation, worst = fit_regeneration(SPLITS, times, 3.0)
    assert tau == pytest.approx(0.1, rel=0.05)
    assert saturation > 0.5
    assert worst < 0.01


def test_decision_that_slows_with_the_split_fails():
    print("fitting decisions that grow with the split")
    times = list(reversed(decisions(0.30, 0.15, 0.100, 3.5)))
    with pytest.raises(FitError):
        fit_regeneration(SPLITS, times, 3.5)


def test_split_outside_the_fit_range_fails():
    print("fitting with a 60 mV split among the points")
    splits = SPLITS[:-1] + [0.060]
    with pytest.raises(FitError):
        fit_regeneration(splits, decisions(0.30, 0.15, 0.100, 3.5, splits), 3.5)


def test_garbled_decision_fails():
    print("fitting with a decision time that is not a number")
    times = decisions(0.30, 0.15, 0.100, 3.5)
    times[3] = float("nan")
    with pytest.raises(FitError):
        fit_regeneration(SPLITS, times, 3.5)


def test_scattered_decisions_fail():
    print("fitting decisions scattered by 30%")
    times = np.array(decisions(0.30, 0.15, 0.100, 3.5)) * np.array([1.3, 0.7] * 4)
    with pytest.raises(FitError):
        fit_regeneration(SPLITS, times, 3.5)


def test_printed_value():
    print("reading printed values from ngspice output")
    output = "gain                =  3.726600e+00\ntau_pre_ns = 0.5467\n"
    assert printed(output, "gain") == pytest.approx(3.7266)
    assert printed(output, "tau_pre_ns") == pytest.approx(0.5467)
    with pytest.raises(FitError):
        printed(output, "pole_hz")
    with pytest.raises(FitError):
        printed(output + "gain = 4\n", "gain")


# Tail current after the release

VDD = 1.8
RELEASE_NS = 10.24


def tail_waves(fraction, pd_edge="fall", settled_v=0.5):
    """PD, pre_p and pre_n of a core deck whose tail current follows fraction(ns after the release)."""
    time = np.arange(0.0, 100e-9, 10e-12)
    since = (time - RELEASE_NS * 1e-9) * 1e9
    high, low = (VDD, 0.0) if pd_edge == "fall" else (0.0, VDD)
    pd = np.where(since < -0.04, high, np.where(since > 0.04, low, (high + low) / 2 - (high - low) * since / 0.08))
    level = VDD - settled_v / 2 * np.where(since > 0, fraction(np.clip(since, 0.0, None)), 0.0)
    return time, pd, level, level.copy()


def delayed_rise(start, tau, excess=0.0, tau_excess=1.0):
    """The model's tail shape: 0 before start, then (1 - exp(-x / tau)) (1 + excess exp(-x / tau_excess))."""
    def shape(since):
        running = np.clip(since - start, 0, None)
        rise = np.where(since > start, 1 - np.exp(-running / tau), 0.0)
        return rise * (1 + excess * np.exp(-running / tau_excess))
    return shape


def test_bias_fit_recovers_a_delayed_rise():
    print("fitting a tail current that starts 2.5 ns after the release and rises with tau 0.8 ns")
    start, tau, excess, _, residual = fit_bias(*tail_waves(delayed_rise(2.5, 0.8)), VDD)
    assert start == pytest.approx(2.5, abs=0.05)
    assert tau == pytest.approx(0.8, rel=0.08)
    assert abs(excess) < 0.02
    assert residual < 0.01


def test_bias_fit_takes_an_overshoot():
    print("fitting a tail current that overshoots by 25% and settles over 10 ns")
    start, tau, excess, tau_excess, residual = fit_bias(*tail_waves(delayed_rise(2.0, 0.3, 0.25, 5.0)), VDD)
    assert start == pytest.approx(2.0, abs=0.1)
    assert tau == pytest.approx(0.3, rel=0.15)
    assert excess == pytest.approx(0.25, abs=0.03)
    assert tau_excess == pytest.approx(5.0, rel=0.15)
    assert residual < 0.01


def test_bias_fit_takes_an_undershoot():
    print("fitting a tail current that comes up 40% short and recovers over 3 ns")
    _, _, excess, tau_excess, residual = fit_bias(*tail_waves(delayed_rise(1.0, 0.5, -0.4, 3.0)), VDD)
    assert excess == pytest.approx(-0.4, abs=0.05)
    assert tau_excess == pytest.approx(3.0, rel=0.15)
    assert residual < 0.01


def test_bias_fit_at_the_edge_of_its_search_fails():
    print("fitting a tail current that starts 14 ns after the release, past the starts searched")
    with pytest.raises(FitError, match="edge of its search"):
        fit_bias(*tail_waves(delayed_rise(14.0, 0.8)), VDD)


def test_bias_fit_with_pd_rising_fails():
    print("fitting with PD rising at the release time in place of falling")
    with pytest.raises(FitError, match="fall"):
        fit_bias(*tail_waves(delayed_rise(2.5, 0.8), pd_edge="rise"), VDD)


def test_bias_fit_with_no_tail_current_fails():
    print("fitting loads that never drop")
    with pytest.raises(FitError, match="no tail current"):
        fit_bias(*tail_waves(delayed_rise(2.5, 0.8), settled_v=0.0), VDD)


def test_bias_fit_of_a_late_start_fails():
    print("fitting a tail current that starts 20 ns after the release, past the fit span")
    with pytest.raises(FitError, match="never reaches half"):
        fit_bias(*tail_waves(delayed_rise(20.0, 0.8)), VDD)


def test_bias_fit_with_a_garbled_load_fails():
    print("fitting with a load voltage that is not a number")
    time, pd, pre_p, pre_n = tail_waves(delayed_rise(2.5, 0.8))
    pre_p[2000] = float("nan")
    with pytest.raises(FitError):
        fit_bias(time, pd, pre_p, pre_n, VDD)


# Wake-up of the release-cycle read

def delay_waves(pd_fall_ns=11.04, dout_rise_ns=16.6, pd_edge="fall"):
    """A delay bench run with one read of a 1 whose SAE rises at 16.04 ns."""
    time = np.arange(0.0, 30e-9, 10e-12)
    ns = time * 1e9

    def step(at, before, after):
        return np.interp(ns, [at - 0.04, at + 0.04], [before, after])

    pd = step(pd_fall_ns, VDD, 0.0) if pd_edge == "fall" else step(pd_fall_ns, 0.0, VDD)
    return {
        "time": time,
        "v(pd)": pd,
        "v(sae)": step(16.04, 0.0, VDD),
        "v(lat_p)": np.full_like(time, VDD),
        "v(lat_n)": step(16.3, VDD, 0.0),
        "v(dout)": step(dout_rise_ns, 0.0, VDD),
    }


def release_read(waves):
    names = {"sae": "v(sae)", "pd": "v(pd)", "dout": "v(dout)", "lat_p": "v(lat_p)", "lat_n": "v(lat_n)"}
    bench = Bench(waves, names, VDD)
    return bench, bench.judge(Row(2, 16.0, 1, "read"))


def test_wake_of_the_release_cycle_read():
    print("PD falls at 11.04 ns and DOUT rises at 16.6 ns")
    bench, read = release_read(delay_waves())
    assert read.correct
    assert release_wake(bench, read) == pytest.approx(16.6 - 11.04, abs=1e-3)


def test_wake_of_a_wrong_read_is_the_failing_value():
    print("DOUT never rises in the release cycle")
    bench, read = release_read(delay_waves(dout_rise_ns=40.0))
    assert not read.correct
    assert release_wake(bench, read) == FAILING_NS


def test_wake_with_pd_rising_fails():
    print("PD rises at 11.04 ns in place of falling")
    bench, read = release_read(delay_waves(pd_edge="rise"))
    with pytest.raises(Error, match="PD does not fall"):
        release_wake(bench, read)


def test_wake_of_a_read_after_the_release_cycle_fails():
    print("PD falls at 1.04 ns, a whole cycle before the read")
    bench, read = release_read(delay_waves(pd_fall_ns=1.04))
    with pytest.raises(Error, match="not in the release cycle"):
        release_wake(bench, read)


def test_wake_without_pd_fails():
    print("a raw file with no PD vector")
    waves = delay_waves()
    del waves["v(pd)"]
    with pytest.raises(RawFileError, match="no vector v\\(pd\\)"):
        release_read(waves)


def test_model_wake_is_its_first_read_after_five_nanoseconds(tmp_path):
    print("running the model testbench in Icarus with the default parameters")
    rise, fall, wake, failures = run_model({}, tmp_path, VDD)
    assert failures == 0
    assert 0.0 < rise < 2.0 and 0.0 < fall < 2.0
    assert wake == pytest.approx(rise + 5.0, abs=2e-3)
