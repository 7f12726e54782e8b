"""Measurement tests"""

import math

import numpy as np
import pytest

from ragsensewake.measure import (MeasureError, MissingEdge, UnknownCorner, crossing, cycle_average, value_at,
                                  worst)

PERIOD = 10e-9


def sine(frequency=100e6, stop=20e-9, step=1e-12):
    t = np.arange(0, stop + step / 2, step)
    return t, np.sin(2 * math.pi * frequency * t)


def pulse(rise, fall, stop=10e-9, edge=0.1e-9, high=1.8):
    t = np.array([0, rise, rise + edge, fall, fall + edge, stop])
    v = np.array([0, 0, high, high, 0, 0])
    return t, v


# Known crossings

def test_sine_crossing_matches_arcsine():
    print("first rise of a 100 MHz sine through 0.5")
    t, v = sine()
    expected = math.asin(0.5) / (2 * math.pi * 100e6)
    assert crossing(t, v, 0.5, "rise") == pytest.approx(expected, abs=1e-13)


def test_sine_crossing_tells_levels_apart():
    print("a level twice as high crosses at a clearly later time")
    t, v = sine()
    assert crossing(t, v, 1.0 - 1e-9, "rise") > 2 * crossing(t, v, 0.5, "rise")


def test_pulse_crossing_is_interpolated():
    print("50% of a 0.1 ns ramp from 2 ns")
    t, v = pulse(2e-9, 7e-9)
    assert crossing(t, v, 0.9, "rise") == pytest.approx(2.05e-9, abs=1e-15)
    assert crossing(t, v, 0.9, "fall") == pytest.approx(7.05e-9, abs=1e-15)


# Edge direction

def test_fall_is_not_taken_for_a_rise():
    print("a waveform that only rises has no falling edge")
    t = np.array([0, 1e-9, 2e-9])
    v = np.array([0, 1.8, 1.8])
    with pytest.raises(MissingEdge):
        crossing(t, v, 0.9, "fall")
    with pytest.raises(MissingEdge):
        crossing(t, v[::-1].copy(), 0.9, "rise")


def test_unknown_edge_fails():
    t, v = pulse(2e-9, 7e-9)
    with pytest.raises(MeasureError):
        crossing(t, v, 0.9, "up")


# Windows and missing edges

def test_window_picks_the_later_edge():
    print("two pulses, window after the first")
    t = np.array([0, 1e-9, 1.1e-9, 2e-9, 2.1e-9, 5e-9, 5.1e-9, 6e-9, 6.1e-9, 8e-9])
    v = np.array([0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8, 0, 0])
    assert crossing(t, v, 0.9, "rise", after=3e-9) == pytest.approx(5.05e-9, abs=1e-15)
    assert crossing(t, v, 0.9, "rise", before=3e-9) == pytest.approx(1.05e-9, abs=1e-15)
    assert crossing(t, v, 0.9, "fall", before=7e-9, last=True) == pytest.approx(6.05e-9, abs=1e-15)
    with pytest.raises(MissingEdge):
        crossing(t, v, 0.9, "rise", after=2e-9, before=4e-9)


def test_flat_waveform_has_no_edge():
    print("a flat waveform must raise MissingEdge")
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(MissingEdge):
        crossing(t, np.full_like(t, 0.3), 0.9, "rise")


def test_nan_fails():
    t = np.linspace(0, 1e-9, 5)
    v = np.array([0, 0.5, np.nan, 1.5, 1.8])
    with pytest.raises(MeasureError):
        crossing(t, v, 0.9, "rise")


def test_value_outside_waveform_fails():
    t, v = pulse(2e-9, 7e-9)
    assert value_at(t, v, 2.05e-9) == pytest.approx(0.9)
    with pytest.raises(MeasureError):
        value_at(t, v, 11e-9)


# Cycle average

def square_current(periods=4, high=1e-3, width=2e-9, edge=1e-15):
    times, values = [0.0], [0.0]
    for index in range(periods):
        start = index * PERIOD + 1e-9
        times += [start, start + edge, start + width, start + width + edge]
        values += [0.0, high, high, 0.0]
    times.append(periods * PERIOD)
    values.append(0.0)
    return np.array(times), np.array(values)


def test_cycle_average_uses_whole_periods():
    print("1 mA for 2 ns of every 10 ns, averaged from 0 to 35 ns over 3 whole periods")
    t, i = square_current()
    assert cycle_average(t, i, PERIOD, 0.0, 35e-9) == pytest.approx(0.2e-3, rel=1e-6)


def test_cycle_average_with_an_exact_span():
    t, i = square_current()
    assert cycle_average(t, i, PERIOD, 0.0, 40e-9) == pytest.approx(0.2e-3, rel=1e-6)


def test_cycle_average_needs_a_whole_period():
    t, i = square_current()
    with pytest.raises(MeasureError):
        cycle_average(t, i, PERIOD, 0.0, 9e-9)
    with pytest.raises(MeasureError):
        cycle_average(t, i, PERIOD, 35e-9, 55e-9)


# Worst corner

def test_worst_in_both_orders():
    print("unequal corner values, given in both orders")
    forward = {"tt": 1.1, "ss_cold": 1.7, "ff_hot": 0.8}
    backward = dict(reversed(list(forward.items())))
    for values in (forward, backward):
        assert worst(values, "max") == ("ss_cold", 1.7)
        assert worst(values, "min") == ("ff_hot", 0.8)


def test_worst_with_two_corners_swapped():
    assert worst({"tt": 2.0, "fs_hot": 3.0}, "max") == ("fs_hot", 3.0)
    assert worst({"tt": 3.0, "fs_hot": 2.0}, "max") == ("tt", 3.0)


def test_unknown_corner_fails():
    print("a corner name outside tt, ss_cold, ff_hot, sf_cold, fs_hot")
    with pytest.raises(UnknownCorner):
        worst({"tt": 1.0, "ss_hot": 2.0}, "max")


def test_worst_rejects_bad_input():
    with pytest.raises(MeasureError):
        worst({}, "max")
    with pytest.raises(MeasureError):
        worst({"tt": 1.0}, "largest")
    with pytest.raises(MeasureError):
        worst({"tt": float("nan")}, "max")
