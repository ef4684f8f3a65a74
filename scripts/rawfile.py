"""Reader for ngspice raw files (binary or ascii, one or more plots)."""

import numpy as np


class RawError(ValueError):
    pass


class Plot:
    def __init__(self, name, flags, names, data):
        self.name = name
        self.flags = flags
        self.names = names
        self.data = data

    def __getitem__(self, key):
        key = key.lower()
        for index, name in enumerate(self.names):
            if name.lower() == key:
                return self.data[:, index]
        raise RawError(f"no vector {key!r} in plot {self.name!r}")

    @property
    def complex(self):
        return "complex" in self.flags


def _header(blob, pos):
    fields = {}
    names = []
    while True:
        end = blob.find(b"\n", pos)
        if end < 0:
            raise RawError("header ends before its data")
        line = blob[pos:end].decode("ascii", errors="strict").rstrip("\r")
        pos = end + 1
        if line.startswith("Variables:"):
            count = int(fields.get("no. variables", "-1"))
            if count < 1:
                raise RawError("no variable count before 'Variables:'")
            for _ in range(count):
                end = blob.find(b"\n", pos)
                if end < 0:
                    raise RawError("variable list is cut short")
                parts = blob[pos:end].decode("ascii").split()
                pos = end + 1
                if len(parts) < 3 or int(parts[0]) != len(names):
                    raise RawError(f"bad variable line {parts!r}")
                names.append(parts[1])
            continue
        if line in ("Binary:", "Values:"):
            return fields, names, line[:-1].lower(), pos
        if ":" not in line:
            raise RawError(f"unreadable header line {line!r}")
        key, value = line.split(":", 1)
        fields[key.strip().lower()] = value.strip()


def _values(text_lines, points, count, is_complex):
    data = np.empty((points, count), dtype=complex if is_complex else float)
    row = -1
    column = 0
    for line in text_lines:
        parts = line.split()
        if not parts:
            continue
        if column == 0:
            row = int(parts[0])
            if row >= points:
                raise RawError("more points than the header gives")
            parts = parts[1:]
        for part in parts:
            if is_complex:
                real, imag = part.split(",")
                data[row, column] = complex(float(real), float(imag))
            else:
                data[row, column] = float(part)
            column += 1
        if column == count:
            column = 0
    if row != points - 1 or column != 0:
        raise RawError("ascii values are cut short")
    return data


def read(path):
    """All plots of a raw file, in order. Raises RawError on anything short or unreadable."""
    with open(path, "rb") as stream:
        blob = stream.read()
    plots = []
    pos = 0
    while pos < len(blob):
        if not blob[pos:].strip():
            break
        try:
            fields, names, form, pos = _header(blob, pos)
            points = int(fields["no. points"])
            flags = fields.get("flags", "real").lower()
            name = fields.get("plotname", "")
        except (KeyError, ValueError, UnicodeDecodeError) as error:
            raise RawError(f"bad header: {error}") from error
        if not names or points < 1:
            raise RawError("plot with no variables or no points")
        is_complex = "complex" in flags
        if form == "binary":
            width = 16 if is_complex else 8
            size = points * len(names) * width
            chunk = blob[pos:pos + size]
            if len(chunk) != size:
                raise RawError(f"binary data cut short: {len(chunk)} of {size} bytes")
            pos += size
            values = np.frombuffer(chunk, dtype="<f8")
            if is_complex:
                values = values[0::2] + 1j * values[1::2]
            data = values.reshape(points, len(names))
        else:
            end = blob.find(b"\nTitle:", pos)
            end = len(blob) if end < 0 else end + 1
            try:
                data = _values(blob[pos:end].decode("ascii").splitlines(), points,
                               len(names), is_complex)
            except (ValueError, UnicodeDecodeError) as error:
                raise RawError(f"bad ascii values: {error}") from error
            pos = end
        if not np.all(np.isfinite(data)):
            raise RawError(f"plot {name!r} holds values that are not finite")
        plots.append(Plot(name, flags, names, np.array(data)))
    if not plots:
        raise RawError(f"{path}: no plot")
    return plots
