# ----------------------------------------------------------------------------
# raw.py  ngspice raw file reader
# ----------------------------------------------------------------------------
import numpy as np


class RawError(ValueError):
    pass


def _header(handle):
    fields = {}
    names = []
    while True:
        line = handle.readline()
        if not line:
            return None
        text = line.decode("latin-1").rstrip("\r\n")
        if text.startswith("Variables:"):
            count = int(fields.get("no. variables", "-1"))
            if count <= 0:
                raise RawError("raw header has no variable count")
            for _ in range(count):
                parts = handle.readline().decode("latin-1").split()
                if len(parts) < 3:
                    raise RawError("garbled variable line in raw header")
                names.append(parts[1].lower())
            continue
        if text.startswith("Binary:") or text.startswith("Values:"):
            fields["format"] = text[:-1].lower()
            break
        key, sep, value = text.partition(":")
        if sep:
            fields[key.strip().lower()] = value.strip()
    if not names:
        raise RawError("raw header lists no variables")
    fields["names"] = names
    return fields


def _values(handle, fields):
    names = fields["names"]
    points = int(fields.get("no. points", "-1"))
    if points < 0:
        raise RawError("raw header has no point count")
    complex_data = "complex" in fields.get("flags", "").lower()
    width = 2 if complex_data else 1
    if fields["format"] == "binary":
        count = points * len(names) * width
        data = np.frombuffer(handle.read(8 * count), dtype="<f8")
        if data.size != count:
            raise RawError("raw file ends early: %d of %d values" % (data.size, count))
        data = data.reshape(points, len(names) * width)
        if complex_data:
            data = data[:, 0::2] + 1j * data[:, 1::2]
        return {name: data[:, index].copy() for index, name in enumerate(names)}
    table = np.empty((points, len(names)), dtype=complex if complex_data else float)
    for point in range(points):
        for index in range(len(names)):
            parts = handle.readline().decode("latin-1").split()
            if not parts:
                raise RawError("raw file ends early at point %d" % point)
            token = parts[-1]
            if complex_data:
                real, _, imag = token.partition(",")
                table[point, index] = complex(float(real), float(imag))
            else:
                table[point, index] = float(token)
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def read(path):
    """Return the plots of an ngspice raw file, as a list of name -> array."""
    plots = []
    with open(path, "rb") as handle:
        while True:
            fields = _header(handle)
            if fields is None:
                break
            plots.append(_values(handle, fields))
    if not plots:
        raise RawError("no plot in %s" % path)
    return plots


def trace(plot, name):
    """One vector of a plot, by its name as ngspice writes it (v(fb) or fb)."""
    key = name.lower()
    for candidate in (key, "v(%s)" % key, key[2:-1] if key.startswith("v(") else None):
        if candidate in plot:
            values = plot[candidate]
            return values.real if np.iscomplexobj(values) else values
    raise RawError("vector %s is not in the raw file" % name)
