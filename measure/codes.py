# ----------------------------------------------------------------------------
# codes.py  Per-code residual figures of the loop bench
# ----------------------------------------------------------------------------
FEEDBACK_FLOOR_V = 0.200


def lowest_qualifying(amplitudes, floor=FEEDBACK_FLOOR_V):
    """Lowest code whose measured feedback amplitude is at least `floor`."""
    if not amplitudes:
        raise ValueError("no feedback amplitude measured")
    for code, amplitude in amplitudes.items():
        if amplitude is None or not amplitude == amplitude or amplitude < 0:
            raise ValueError("code %s has no valid feedback amplitude" % code)
    qualifying = sorted(code for code, amplitude in amplitudes.items() if amplitude >= floor)
    if not qualifying:
        raise ValueError("no code reaches %.0f mV of feedback" % (floor * 1e3))
    return qualifying[0]


def code_residual(windows):
    """Largest residual magnitude of a code over its measurement windows."""
    values = list(windows)
    if not values or any(value is None or not value == value for value in values):
        raise ValueError("a residual window is missing")
    return max(abs(value) for value in values)


def worst(residuals, codes):
    """Largest residual over the given codes; every one must be measured."""
    codes = list(codes)
    if not codes:
        raise ValueError("no code to judge")
    missing = [code for code in codes if code not in residuals]
    if missing:
        raise ValueError("codes %s have no residual" % missing)
    return max(residuals[code] for code in codes)
