"""Reader for ngspice raw files, binary or ASCII, real or complex."""
import numpy as np


class RawError(ValueError):
    pass


class Plot:
    def __init__(self, name, names, data):
        self.name = name
        self.names = names
        self.data = data

    def __contains__(self, name):
        return name.lower() in self.names

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.names:
            raise RawError(f"no vector {name} in plot '{self.name}'")
        return self.data[:, self.names.index(key)]


def _header(stream):
    fields = {}
    names = []
    while True:
        line = stream.readline()
        if not line:
            raise RawError("raw file ends inside a header")
        text = line.decode("latin-1").rstrip("\r\n")
        if text.startswith("Variables:"):
            count = int(fields["no. variables"])
            for _ in range(count):
                parts = stream.readline().decode("latin-1").split()
                if len(parts) < 3:
                    raise RawError("garbled variable line")
                names.append(parts[1].lower())
            continue
        if text.startswith("Binary:") or text.startswith("Values:"):
            return fields, names, text.startswith("Binary:")
        if ":" not in text:
            raise RawError(f"unexpected header line: {text!r}")
        key, value = text.split(":", 1)
        fields[key.strip().lower()] = value.strip()


def read(path):
    """Return the list of plots in the raw file at path."""
    plots = []
    with open(path, "rb") as stream:
        while True:
            first = stream.peek(1) if hasattr(stream, "peek") else b""
            if not first:
                break
            fields, names, binary = _header(stream)
            try:
                count = int(fields["no. variables"])
                points = int(fields["no. points"])
            except (KeyError, ValueError) as error:
                raise RawError(f"header lacks counts: {error}") from None
            if len(names) != count:
                raise RawError("variable list is short")
            complex_data = "complex" in fields.get("flags", "")
            width = 2 if complex_data else 1
            if binary:
                raw = stream.read(8 * width * count * points)
                if len(raw) != 8 * width * count * points:
                    raise RawError("binary data is truncated")
                values = np.frombuffer(raw, dtype="<f8").reshape(points, count * width)
                if complex_data:
                    values = values[:, 0::2] + 1j * values[:, 1::2]
            else:
                values = _ascii_values(stream, count, points, complex_data)
            plots.append(Plot(fields.get("plotname", ""), names, np.array(values)))
    if not plots:
        raise RawError(f"no plot in {path}")
    return plots


def _ascii_values(stream, count, points, complex_data):
    values = np.zeros((points, count), dtype=complex if complex_data else float)
    for point in range(points):
        row = []
        while len(row) < count:
            line = stream.readline()
            if not line:
                raise RawError("ASCII data is truncated")
            parts = line.decode("latin-1").split()
            if not parts:
                continue
            if not row:
                parts = parts[1:]
            for part in parts:
                if complex_data:
                    real, imag = part.split(",")
                    row.append(complex(float(real), float(imag)))
                else:
                    row.append(float(part))
        values[point] = row[:count]
    return values


def last(path, kind=None):
    """The last plot of the file, or the last whose name starts with kind."""
    plots = read(path)
    if kind:
        plots = [plot for plot in plots if plot.name.lower().startswith(kind.lower())]
        if not plots:
            raise RawError(f"no {kind} plot in {path}")
    return plots[-1]
