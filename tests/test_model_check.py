"""Tests of the model fit"""

import math

import numpy as np
import pytest

from ragsensewake.model_check import FitError, fit_regeneration, printed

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
