"""Bench ctrl_sim's measures: pin crossings, peaks, the reset test's figure."""
import numpy as np
import pytest

from meas.ctrl_sim import Checks, crossings, first_after, parse_reset, peak
from meas.wave import MeasError


def test_crossings_of_a_ramp_are_interpolated():
    t = np.linspace(0, 10e-9, 11)
    v = np.where(t < 4.5e-9, 0.0, 1.2)
    v[5] = 0.9                                     # a sample inside the edge
    up = crossings(t, v, 0.6, True)
    assert up.size == 1
    assert up[0] == pytest.approx(4e-9 + (0.6 / 0.9) * 1e-9)
    assert crossings(t, v, 0.6, False).size == 0


def test_crossings_tell_rising_from_falling():
    t = np.linspace(0, 1, 101)
    v = 0.6 + 0.6 * np.sin(2 * np.pi * 2 * t + 0.1)
    assert crossings(t, v, 0.6, True).size == 2
    assert crossings(t, v, 0.6, False).size == 2
    assert crossings(t, -v + 1.2, 0.6, True)[0] == pytest.approx(crossings(t, v, 0.6, False)[0])


def test_peak_takes_the_magnitude_in_the_window():
    t = np.linspace(0, 1, 1001)
    v = np.where(t < 0.5, 0.01 * np.sin(40 * t), -0.7)
    assert peak(t, v, 0, 0.4) < 0.011
    assert peak(t, v, 0.6, 1.0) == pytest.approx(0.7)
    with pytest.raises(MeasError):
        peak(t, v, 2.0, 3.0)


def test_first_after_is_bounded():
    times = np.array([1.0, 2.0, 5.0])
    assert first_after(times, 1.5) == 2.0
    assert first_after(times, 0.0, 0.5) is None
    assert first_after(times, 2.0, 4.0) is None


def test_checks_count_every_check_and_each_failure():
    c = Checks()
    c.check("a", True)
    c.check("b", False, "late")
    c.check("c", False, "early")
    assert c.count == 3
    assert c.failed == ["b: late", "c: early"]


def test_reset_figure_is_read():
    assert parse_reset("reset_samples = 25\nunknown_outputs = 3\n") == 3
    assert parse_reset("reset_samples = 25\nunknown_outputs = 0\n") == 0


@pytest.mark.parametrize("text", ["", "reset_samples = 25\n", "unknown_outputs = 0\n",
                                  "reset_samples = 0\nunknown_outputs = 0\n",
                                  "reset_samples = 25\nunknown_outputs = x\n"])
def test_reset_figure_missing_or_garbled_fails(text):
    with pytest.raises(MeasError):
        parse_reset(text)
