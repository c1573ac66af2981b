from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


def read_raw(path):
    """Vectors of the plot in path by lower-case name, complex for a complex plot."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"rawfile is missing: {path}")
    data = path.read_bytes()

    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: no Values or Binary section")
        line = data[position:end].decode("ascii", errors="replace")
        position = end + 1
        if line.startswith(("Values:", "Binary:")):
            body_kind = line.rstrip(":")
            break
        if line.startswith("Variables:"):
            count = _integer(header, "No. Variables", path)
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawError(f"{path}: variable list is cut short")
                fields = data[position:end].decode("ascii", errors="replace").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawError(f"{path}: garbled variable line {fields}")
                names.append(fields[1].lower())
            continue
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()

    flags = header.get("Flags", "")
    complex_plot = "complex" in flags.lower()
    points = _integer(header, "No. Points", path)
    if not names:
        raise RawError(f"{path}: no variables")

    if body_kind == "Binary":
        width = 2 if complex_plot else 1
        expected = points * len(names) * width
        values = np.frombuffer(data, dtype="<f8", count=expected, offset=position) if expected else np.zeros(0)
        if values.size != expected:
            raise RawError(f"{path}: {values.size} numbers, {expected} expected")
        table = values.reshape(points, len(names), width)
        table = table[..., 0] + 1j * table[..., 1] if complex_plot else table[..., 0]
    else:
        table = _ascii_values(data[position:].decode("ascii", errors="replace"), points, len(names), complex_plot, path)

    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: a value is not finite")
    return {name: table[:, column] for column, name in enumerate(names)}


def _integer(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise RawError(f"{path}: no {key} in the header") from None


def _ascii_values(text, points, count, complex_plot, path):
    fields = text.split()
    numbers = []
    position = 0
    for point in range(points):
        if position >= len(fields) or fields[position] != str(point):
            raise RawError(f"{path}: point {point} is missing or out of order")
        position += 1
        row = fields[position:position + count]
        if len(row) != count:
            raise RawError(f"{path}: point {point} is cut short")
        position += count
        try:
            if complex_plot:
                row = [complex(*(float(part) for part in field.split(","))) for field in row]
            else:
                row = [float(field) for field in row]
        except (TypeError, ValueError):
            raise RawError(f"{path}: not a number at point {point}") from None
        numbers.append(row)
    if position != len(fields):
        raise RawError(f"{path}: more values than the header's {points} points")
    return np.array(numbers, dtype=complex if complex_plot else float).reshape(points, count)
