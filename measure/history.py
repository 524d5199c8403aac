# ----------------------------------------------------------------------------
# history.py  Code edges and settling of the history bench
# ----------------------------------------------------------------------------
import numpy as np

from measure import loop

MERGE_S = 2e-9


def code_edges(time, bits, supply, merge=MERGE_S):
    """Times at which CODE changes, with the code it takes.

    bits holds the CODE0, CODE1 and CODE2 traces in volts. Bits that move
    within `merge` of each other make one edge, at the first crossing,
    with the code reached after the last.
    """
    time = np.asarray(time, dtype=float)
    if len(bits) != 3:
        raise ValueError("three code bits are needed")
    levels = [np.asarray(bit, dtype=float) for bit in bits]
    if time.size < 2 or any(level.shape != time.shape for level in levels):
        raise ValueError("code bits must match the time axis")
    if not all(np.all(np.isfinite(level)) for level in levels):
        raise ValueError("a code bit holds a non-finite value")
    code = sum((level > supply / 2.0).astype(int) << bit for bit, level in enumerate(levels))
    edges = []
    for index in np.nonzero(np.diff(code))[0] + 1:
        if edges and time[index] - edges[-1][0] < merge:
            edges[-1] = (edges[-1][0], int(code[index]))
        else:
            edges.append((float(time[index]), int(code[index])))
    return edges


def settle_times(edges, visits, track_of, held_of, band=loop.BAND_DEG):
    """Time from each visit's CODE edge until the phase stays within band of its held value.

    For every visit with an enable rise, the edge is the last CODE edge
    before the visit starts, and the held value is what held_of(rise)
    reads before OTA_EN rises. track_of(start, end) returns a per-cycle
    phase track. A track still outside the band at the rise reads as the
    whole time from the edge to the rise. Returns (visit code, edge,
    seconds) for each visit.
    """
    results = []
    for visit in visits:
        rise = visit["enable_rise"]
        if rise is None:
            continue
        before = [time for time, code in edges if time < visit["start"]]
        if not before:
            raise ValueError("the visit of code %d at %.4g s has no CODE edge before it"
                             % (visit["code"], visit["start"]))
        edge = before[-1]
        ends, residuals = track_of(edge, rise)
        _, duration = loop.excursion(ends, residuals, edge, residuals[0], held_of(rise), band)
        results.append((visit["code"], edge, rise - edge if duration is None else duration))
    if not results:
        raise ValueError("no visit with an enable rise")
    return results
