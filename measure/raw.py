"""ngspice raw files"""

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """Return the first plot of a binary or ASCII raw file as {name: array}, complex arrays for a binary complex plot."""
    with open(path, "rb") as handle:
        data = handle.read()

    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends before the data")
        line = data[position:end].decode("ascii", "replace").rstrip("\r")
        position = end + 1
        if line.startswith("Variables:"):
            count = _count(header, "No. Variables", path)
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("ascii", "replace").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawError(f"{path}: garbled variable line {fields}")
                names.append(fields[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()

    complex_plot = "complex" in header.get("Flags", "")
    points = _count(header, "No. Points", path)
    if not names or len(names) != _count(header, "No. Variables", path):
        raise RawError(f"{path}: no variable list")

    # a complex plot stores a real and an imaginary double for every value
    if line.startswith("Binary:"):
        width = 2 if complex_plot else 1
        expected = points * len(names) * 8 * width
        body = data[position:position + expected]
        if len(body) != expected:
            raise RawError(f"{path}: {len(body)} bytes of data, {expected} expected")
        table = np.frombuffer(body, dtype="<f8").reshape(points, len(names), width)
        table = table[:, :, 0] + 1j * table[:, :, 1] if complex_plot else table[:, :, 0]
    elif complex_plot:
        raise RawError(f"{path}: complex ASCII plots are not read")
    else:
        numbers = data[position:].split()
        values = [field for index, field in enumerate(numbers) if index % (len(names) + 1)]
        if len(values) != points * len(names):
            raise RawError(f"{path}: {len(values)} values, {points * len(names)} expected")
        table = np.array([float(value) for value in values]).reshape(points, len(names))

    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: data holds nan or inf")
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def _count(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header has no valid '{key}'") from None
