# Settling time tests

import numpy as np
import pytest

from embsizer import waveform

BAND = 1e-3  # V


def wave(points, stop=1000):
    time = np.arange(0, stop + 1) * 1e-9
    return time, np.interp(time, [point[0] * 1e-9 for point in points], [point[1] for point in points])


@pytest.mark.parametrize("peak, settles", [(1.0001e-3, True), (0.9999e-3, False)])
def test_excursion_just_past_the_band(peak, settles):
    time, output = wave([(0, 0.0), (50, 0.0), (60, peak), (70, 0.0), (1000, 0.0)])
    result = waveform.settling_time(time, output, 0.0, time[-1], BAND)
    print(f"waveform: a {peak * 1e3:.4f} mV excursion at 60 ns gives {result * 1e9:.4f} ns")
    assert (result > 60e-9) == settles


@pytest.mark.parametrize("offset", [0.9999e-3, 1.0001e-3])
def test_approach_from_just_inside_and_just_outside(offset):
    time, output = wave([(0, 0.5 - offset), (20, 0.5), (1000, 0.5)])
    result = waveform.settling_time(time, output, 0.0, time[-1], BAND)
    print(f"waveform: a wave starting {offset * 1e3:.4f} mV off settles at {result * 1e12:.4f} ps")
    assert result == pytest.approx(max(0.0, 20e-9 * (offset - BAND) / offset), abs=1e-18)
    assert (result > 0) == (offset > BAND)


def test_crossing_is_interpolated():
    time, output = wave([(0, 0.0), (10, 0.5), (1000, 0.5)])
    result = waveform.settling_time(time, output, 0.0, time[-1], BAND)
    print(f"waveform: a 50 mV/ns ramp enters the band at {result * 1e9:.4f} ns")
    assert result == pytest.approx(10e-9 - BAND / 0.05e9, abs=1e-15)


def test_later_leaving_after_a_reentry():
    time, output = wave([(0, -0.5), (10, 0.4985), (20, 0.4995), (30, 0.4980), (40, 0.5), (1000, 0.5)])
    result = waveform.settling_time(time, output, 0.0, time[-1], BAND)
    print(f"waveform: a wave that re-enters the band at 10 ns and leaves it again settles at {result * 1e9:.2f} ns")
    assert result == pytest.approx(35e-9, abs=1e-12)


def test_window_after_the_start_of_the_run():
    time, output = wave([(0, 0.0), (100, 0.0), (110, 0.5), (1000, 0.5)])
    result = waveform.settling_time(time, output, 100.4e-9, 900.6e-9, BAND)
    print(f"waveform: a window from 100.4 ns settles {result * 1e9:.4f} ns after its start")
    assert result == pytest.approx(110e-9 - BAND / 0.05e9 - 100.4e-9, abs=1e-15)


def test_outside_the_band_at_the_end_fails():
    time, output = wave([(0, 0.0), (999, 0.0), (1000, 0.01)])
    with pytest.raises(waveform.WaveformError, match="outside the 1 mV band at the end of the window, 999.5 ns"):
        waveform.settling_time(time, output, 0.0, 999.5e-9, BAND)


@pytest.mark.parametrize("start, end", [(-1e-9, 500e-9), (0.0, 1001e-9), (500e-9, 500e-9), (600e-9, 500e-9)])
def test_window_outside_the_run_fails(start, end):
    time, output = wave([(0, 0.0), (1000, 0.0)])
    with pytest.raises(waveform.WaveformError, match="not inside the run"):
        waveform.settling_time(time, output, start, end, BAND)


def test_value_that_is_not_finite_fails():
    time, output = wave([(0, 0.0), (1000, 0.0)])
    output[300] = np.nan
    with pytest.raises(waveform.WaveformError, match="not finite"):
        waveform.settling_time(time, output, 0.0, time[-1], BAND)
