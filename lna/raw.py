from pathlib import Path

import numpy as np


class RawError(Exception):
    pass


class Plot:
    def __init__(self, path, name, complex_data, names, data):
        self.path = path
        self.name = name
        self.complex = complex_data
        self.names = names
        self.data = data

    @property
    def points(self):
        return self.data.shape[0]

    @property
    def scale(self):
        return self.column(0)

    def column(self, index):
        values = self.data[:, index]
        if not np.all(np.isfinite(values)):
            raise RawError(f"{self.path}: vector {self.names[index]} of plot '{self.name}' holds NaN or infinity")
        return values

    def vector(self, name):
        found = [index for index, entry in enumerate(self.names) if entry.lower() == name.lower()]
        if not found:
            raise RawError(f"{self.path}: plot '{self.name}' has no vector {name}")

        # An operating point repeats its first vector as the scale; any other repeat must agree.
        columns = [self.column(index) for index in found]
        if any(not np.array_equal(columns[0], other) for other in columns[1:]):
            raise RawError(f"{self.path}: plot '{self.name}' has {len(found)} differing vectors named {name}")
        return columns[0]


def _header(blob, position, path):
    fields, names = {}, []
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends before its data")
        try:
            line = blob[position:end].decode("ascii")
        except UnicodeDecodeError:
            raise RawError(f"{path}: header line at byte {position} is not text") from None
        position = end + 1
        if line.strip() == "Binary:":
            return fields, names, position
        if line.strip() == "Values:":
            raise RawError(f"{path}: ASCII data; write raw files in ngspice's binary form")
        if line[:1] in ("\t", " "):
            words = line.split()
            if "variables" not in fields or len(words) < 3 or words[0] != str(len(names)):
                raise RawError(f"{path}: garbled variable line {line!r}")
            names.append(words[1])
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawError(f"{path}: garbled header line {line!r}")
        fields[key.strip().lower()] = value.strip()


def _count(fields, key, path):
    try:
        value = int(fields[key])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header lacks a valid '{key}'") from None
    if value <= 0:
        raise RawError(f"{path}: '{key}' is {value}")
    return value


def read(path):
    """Every plot of a binary ngspice raw file; a missing, short or garbled file raises RawError."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: raw file missing")
    blob = path.read_bytes()
    if not blob.startswith(b"Title:"):
        raise RawError(f"{path}: not an ngspice raw file (no Title line)")
    plots = []
    position = 0
    while blob[position:].strip():
        fields, names, position = _header(blob, position, path)
        variables = _count(fields, "no. variables", path)
        points = _count(fields, "no. points", path)
        if len(names) != variables:
            raise RawError(f"{path}: header lists {len(names)} variables and declares {variables}")
        flags = fields.get("flags", "").lower().split()
        complex_data = "complex" in flags
        if not complex_data and "real" not in flags:
            raise RawError(f"{path}: flags {fields.get('flags')!r} name neither real nor complex")
        size = variables * points * (16 if complex_data else 8)
        if position + size > len(blob):
            raise RawError(f"{path}: binary data short by {position + size - len(blob)} bytes")
        values = np.frombuffer(blob, dtype="<f8", count=size // 8, offset=position)
        position += size
        if complex_data:
            values = values[0::2] + 1j * values[1::2]
        plots.append(Plot(path, fields.get("plotname", ""), complex_data, names, values.reshape(points, variables).copy()))
    return plots


def plot(path, name=None):
    """The one plot of a file, or the one whose name holds name."""
    plots = read(path)
    chosen = plots if name is None else [entry for entry in plots if name.lower() in entry.name.lower()]
    if len(chosen) != 1:
        raise RawError(f"{path}: {len(chosen)} plots {'in the file' if name is None else f'match {name!r}'}, one expected")
    return chosen[0]
