"""Reader for ngspice raw files (binary and ascii)."""

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    with open(path, "rb") as handle:
        data = handle.read()
    if not data:
        raise RawError(f"{path}: empty file")

    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends without a data section")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith("Variables:"):
            count = int(header.get("no. variables", "0"))
            if count <= 0:
                raise RawError(f"{path}: no variables declared")
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawError(f"{path}: variable list cut short")
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawError(f"{path}: unreadable variable line {fields}")
                names.append(fields[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            binary = line.startswith("Binary:")
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip().lower()] = value.strip()
        elif line.strip():
            raise RawError(f"{path}: unparsed header line {line!r}")

    if not names:
        raise RawError(f"{path}: no variable list")
    if "complex" in header.get("flags", "").lower():
        raise RawError(f"{path}: complex data is not supported")
    points = int(header.get("no. points", "-1"))
    if points <= 0:
        raise RawError(f"{path}: no points declared")

    width = len(names)
    if binary:
        expected = points * width * 8
        body = data[position:]
        if len(body) < expected:
            raise RawError(f"{path}: truncated, {len(body)} of {expected} data bytes")
        values = np.frombuffer(body[:expected], dtype="<f8").reshape(points, width)
    else:
        tokens = data[position:].decode("latin-1").split()
        rows = []
        index = 0
        for point in range(points):
            if index + width + 1 > len(tokens):
                raise RawError(f"{path}: truncated at point {point} of {points}")
            try:
                if int(tokens[index]) != point:
                    raise RawError(f"{path}: point {point} is out of order")
                rows.append([float(token) for token in tokens[index + 1:index + 1 + width]])
            except ValueError as error:
                raise RawError(f"{path}: garbled value near point {point}") from error
            index += width + 1
        values = np.array(rows)

    if not np.all(np.isfinite(values)):
        raise RawError(f"{path}: non-finite values")
    time = values[:, 0]
    if np.any(np.diff(time) < 0):
        raise RawError(f"{path}: time runs backwards, the file is garbled")
    return {name: values[:, column].copy() for column, name in enumerate(names)}


def signal(waves, name):
    key = name.lower()
    for candidate in (key, f"v({key})"):
        if candidate in waves:
            return waves[candidate]
    raise RawError(f"signal {name} is not in the raw file")


def require(waves, names):
    """Fail unless every vector in names is in the file, since ngspice drops a save of a missing node silently."""
    missing = [name for name in names if name.lower() not in waves]
    if missing:
        raise RawError("saved but not in the raw file: " + " ".join(missing))


def saved_vectors(deck):
    """The vectors that a deck's .save lines name."""
    lines = []
    for raw in open(deck).read().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    names = [word for line in lines if line.lower().startswith(".save") for word in line.split()[1:]]
    if not names:
        raise RawError(f"{deck}: no .save line")
    return names
