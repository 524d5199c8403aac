# ----------------------------------------------------------------------------
# bias.py  Bias check from an operating-point plot
# ----------------------------------------------------------------------------
from . import raw

# v(ns) of a live core, 25 mV on 25 kOhm
CORE_FLOOR_V = 0.025
CURRENT_RANGE_A = (2e-6, 30e-6)
VREF_RANGE_V = (0.45, 0.60)
VCM_RANGE_V = (0.35, 0.45)


def alive(plot, current="i(vib)", vref="vref", vcm="vcm"):
    """Bias current into a receiving block, and whether it, VREF and VCM are live."""
    amps = float(raw.trace(plot, current)[0])
    levels = (float(raw.trace(plot, vref)[0]), float(raw.trace(plot, vcm)[0]))
    ok = (CURRENT_RANGE_A[0] < amps < CURRENT_RANGE_A[1]
          and VREF_RANGE_V[0] < levels[0] < VREF_RANGE_V[1]
          and VCM_RANGE_V[0] < levels[1] < VCM_RANGE_V[1])
    return amps, ok


def core_alive(core):
    """Whether every sample of the core's v(ns) trace lies above the floor."""
    values = [float(value) for value in core]
    if not values:
        raise ValueError("empty core trace")
    return min(values) >= CORE_FLOOR_V
