# Waveform measurements

import numpy as np


class WaveformError(ValueError):
    pass


def settling_time(time, wave, start, end, band):
    """Return the time after start at which wave last leaves the band about its value at end.

    A wave that re-enters the band and leaves it again settles at the later
    leaving, and the crossing is interpolated between the samples about it. A
    wave that never leaves the band gives zero. The last sample at or before
    end must lie inside the band, because a wave that is still outside it
    there has not been seen to settle.
    """
    if not time[0] <= start < end <= time[-1]:
        raise WaveformError(f"the window {start:g} s to {end:g} s is not inside the run, "
                            f"{time[0]:g} s to {time[-1]:g} s")
    final = float(np.interp(end, time, wave))

    # Take the wave from start to the last sample at or before end
    inside = (time > start) & (time <= end)
    times = np.concatenate(([start], time[inside]))
    errors = np.abs(np.concatenate(([np.interp(start, time, wave)], wave[inside])) - final)
    if not np.all(np.isfinite(errors)):
        raise WaveformError(f"the wave holds a value that is not finite between {start:g} s and {end:g} s")

    outside = np.flatnonzero(errors > band)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == len(times) - 1:
        raise WaveformError(f"the wave is outside the {band * 1e3:g} mV band at the end of the window, "
                            f"{end * 1e9:g} ns")
    before, after = errors[last], errors[last + 1]
    share = (before - band) / (before - after)
    return float(times[last] + share * (times[last + 1] - times[last]) - start)
