# ----------------------------------------------------------------------------
# phase.py  Fundamental amplitude and phase over whole cycles
# ----------------------------------------------------------------------------
import numpy as np

SAMPLES_PER_CYCLE = 64


def wrap(degrees):
    """Angle folded into (-180, 180]."""
    folded = np.mod(np.asarray(degrees, dtype=float) + 180.0, 360.0) - 180.0
    folded = np.where(folded == -180.0, 180.0, folded)
    return float(folded) if np.ndim(folded) == 0 else folded


def _checked(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise ValueError("time and values must be equal one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("waveform holds a non-finite value")
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not monotonic")
    return time, values


def window(time, values, frequency, end, cycles):
    """Grid and samples of the last `cycles` whole carrier periods before `end`."""
    time, values = _checked(time, values)
    if frequency <= 0 or cycles < 1 or int(cycles) != cycles:
        raise ValueError("frequency must be positive and cycles a whole number")
    period = 1.0 / frequency
    start = end - cycles * period
    if start < time[0] - 1e-15 or end > time[-1] + 1e-15:
        raise ValueError("window %.4g s to %.4g s lies outside the record" % (start, end))
    count = int(cycles) * SAMPLES_PER_CYCLE
    grid = start + (np.arange(count) + 0.5) * (period / SAMPLES_PER_CYCLE)
    return grid, np.interp(grid, time, values)


def fundamental(time, values, frequency, end, cycles):
    """Amplitude and phase (deg) of A cos(2 pi f t + phase) over whole cycles.

    The window is the last `cycles` carrier periods before `end`.
    """
    grid, sampled = window(time, values, frequency, end, cycles)
    carrier = np.exp(-2j * np.pi * frequency * grid)
    phasor = 2.0 * np.mean(sampled * carrier)
    return float(abs(phasor)), float(np.degrees(np.angle(phasor)))


def relative(time, signal, reference, frequency, end, cycles):
    """Phase of signal less phase of reference, folded into (-180, 180]."""
    _, signal_phase = fundamental(time, signal, frequency, end, cycles)
    _, reference_phase = fundamental(time, reference, frequency, end, cycles)
    return wrap(signal_phase - reference_phase)


def track(time, signal, reference, frequency, start, end, cycles=1):
    """Relative phase per window of `cycles` periods from start to end.

    Returns the window end times and the unwrapped relative phase in degrees.
    """
    period = cycles / frequency
    ends = np.arange(start + period, end + 1e-15, period)
    if ends.size == 0:
        raise ValueError("record shorter than one window")
    phases = np.array([relative(time, signal, reference, frequency, stop, cycles)
                       for stop in ends])
    return ends, np.degrees(np.unwrap(np.radians(phases)))
