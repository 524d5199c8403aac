# ----------------------------------------------------------------------------
# loop.py  Residual windows of the transistor loop
# ----------------------------------------------------------------------------
import numpy as np

from measure import phase

CARRIER_HZ = 0.9e9
# the loop locks where FB lags REF_P by a quarter cycle
QUADRATURE_DEG = -90.0
DWELL_WINDOW = 100e-9
SETTLE_WINDOW = 20e-9
BAND_DEG = 1.0


def whole_cycles(length):
    return int(np.floor(length * CARRIER_HZ + 1e-6))


def residual(time, feedback, reference, end, length):
    """Phase of FB from quadrature with REF_P over the whole cycles of `length` before end."""
    cycles = whole_cycles(length)
    if cycles < 1:
        raise ValueError("window shorter than one carrier cycle")
    relative = phase.relative(time, feedback, reference, CARRIER_HZ, end, cycles)
    return phase.wrap(relative - QUADRATURE_DEG)


def calibration_end(time, done, supply):
    """First instant at which CAL_DONE is high."""
    time = np.asarray(time, dtype=float)
    high = np.asarray(done, dtype=float) > supply / 2
    if time.shape != high.shape or time.size < 2:
        raise ValueError("CAL_DONE must match the time axis")
    if not np.any(high):
        raise ValueError("calibration never finished")
    return float(time[np.argmax(high)])


def code_windows(time, feedback, reference, visits, done_at):
    """FB amplitude at the end of each code's lock and its residual windows.

    A visit that starts before `done_at` is the code's lock, measured over
    the dwell window before OTA_EN falls. A later visit gives a held window
    (before OTA_EN rises) and a revisit window (before it falls). Returns
    the amplitudes by code and, for every code 0 to 7, a list of (label,
    residual) pairs in visit order.
    """
    def amplitude_at(end, length):
        return phase.fundamental(time, feedback, CARRIER_HZ, end, whole_cycles(length))[0]

    def residual_at(end, length):
        return residual(time, feedback, reference, end, length)

    return windows_by_code(visits, done_at, residual_at, amplitude_at)


def windows_by_code(visits, done_at, residual_at, amplitude_at):
    """The windows of code_windows, with the measurements passed in.

    residual_at(end, length) and amplitude_at(end, length) read a window of
    `length` seconds that ends at `end`, so a model's slow traces can be
    judged over the same windows as the transistors' carrier.
    """
    amplitudes = {}
    found = {code: [] for code in range(8)}
    for visit in visits:
        code = visit["code"]
        rise, fall = visit["enable_rise"], visit["enable_fall"]
        if rise is None or fall is None:
            continue
        if visit["start"] < done_at:
            if code in amplitudes:
                raise ValueError("code %d was locked twice in calibration" % code)
            amplitudes[code] = amplitude_at(fall, DWELL_WINDOW)
            found[code].append(("lock", residual_at(fall, DWELL_WINDOW)))
        else:
            found[code].append(("held", residual_at(rise, SETTLE_WINDOW)))
            length = min(DWELL_WINDOW, fall - rise)
            found[code].append(("revisit", residual_at(fall, length)))
    return amplitudes, found


def largest(values):
    """Signed value of largest magnitude."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to judge")
    return float(values[np.argmax(np.abs(values))])


def excursion(ends, residuals, change, before, held, band=BAND_DEG):
    """Peak step and settling of the residual after an edge on the bus.

    ends and residuals are a per-cycle track from the edge (`change`) on. The peak is
    the signed residual less `before` of largest magnitude. The duration
    runs from `change` to the end of the last window outside `band` of
    `held`, and is 0 when every window lies inside. It is None when the
    track ends outside the band.
    """
    ends = np.asarray(ends, dtype=float)
    residuals = np.asarray(residuals, dtype=float)
    if ends.ndim != 1 or ends.size == 0 or ends.shape != residuals.shape:
        raise ValueError("no phase track after the change")
    if not (np.all(np.isfinite(residuals)) and np.isfinite(before) and np.isfinite(held)):
        raise ValueError("phase track holds a non-finite value")
    if np.any(ends <= change) or band <= 0:
        raise ValueError("track must start after the change and the band be positive")
    peak = largest(residuals - before)
    outside = np.nonzero(np.abs(residuals - held) > band)[0]
    if outside.size and outside[-1] == residuals.size - 1:
        return peak, None
    duration = 0.0 if outside.size == 0 else float(ends[outside[-1]] - change)
    return peak, duration
