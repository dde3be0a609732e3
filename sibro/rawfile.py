# ---------------------------------------------------------------------------
# rawfile.py  reader of ngspice raw files
# ---------------------------------------------------------------------------

import numpy as np


class RawFileError(Exception):
    pass


class Raw:
    def __init__(self, title, plotname, names, data):
        self.title = title
        self.plotname = plotname
        self.names = names
        self.data = data

    @property
    def scale(self):
        return self.data[self.names[0]]

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.data:
            raise RawFileError(f"no vector {name} in the raw file")
        return self.data[key]

    def __contains__(self, name):
        return name.lower() in self.data


def read_raw(path):
    """Return the first plot of an ngspice raw file, binary or ASCII."""
    try:
        with open(path, "rb") as handle:
            blob = handle.read()
    except OSError as error:
        raise RawFileError(f"cannot read {path}: {error}") from error

    header = {}
    names = []
    position = 0
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before the data")
        line = blob[position:end].decode("ascii", "replace").rstrip("\r")
        position = end + 1
        if line.startswith("Variables:"):
            count = _count(header, "No. Variables", path)
            for _ in range(count):
                end = blob.find(b"\n", position)
                if end < 0:
                    raise RawFileError(f"{path}: variable list is cut off")
                fields = blob[position:end].decode("ascii", "replace").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawFileError(f"{path}: garbled variable line {fields}")
                names.append(fields[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            binary = line.startswith("Binary:")
            break
        if ":" in line:
            key, value = line.split(":", 1)
            header[key.strip()] = value.strip()

    count = _count(header, "No. Variables", path)
    points = _count(header, "No. Points", path)
    flags = header.get("Flags", "").lower()
    is_complex = "complex" in flags
    if len(names) != count or count == 0:
        raise RawFileError(f"{path}: {len(names)} names for {count} variables")
    if points == 0:
        raise RawFileError(f"{path}: no points")

    if binary:
        values = _binary(blob[position:], count, points, is_complex, path)
    else:
        values = _ascii(blob[position:], count, points, is_complex, path)

    data = {name: values[:, index] for index, name in enumerate(names)}
    if not is_complex:
        data = {name: np.real(vector) for name, vector in data.items()}
    elif names:
        data[names[0]] = np.real(data[names[0]])
    return Raw(header.get("Title", ""), header.get("Plotname", ""), names, data)


def _count(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{path}: header has no valid '{key}'") from error


def _binary(payload, count, points, is_complex, path):
    width = 2 if is_complex else 1
    needed = points * count * width * 8
    if len(payload) < needed:
        raise RawFileError(
            f"{path}: truncated, {len(payload)} of {needed} data bytes")
    array = np.frombuffer(payload[:needed], dtype="<f8").reshape(points, count * width)
    if is_complex:
        return array[:, 0::2] + 1j * array[:, 1::2]
    return array.copy()


def _ascii(payload, count, points, is_complex, path):
    tokens = payload.decode("ascii", "replace").split()
    values = np.empty((points, count), dtype=complex if is_complex else float)
    index = 0
    try:
        for point in range(points):
            if int(tokens[index]) != point:
                raise RawFileError(f"{path}: point {point} is out of order")
            index += 1
            for variable in range(count):
                text = tokens[index]
                index += 1
                if is_complex:
                    real, imag = text.split(",")
                    values[point, variable] = complex(float(real), float(imag))
                else:
                    values[point, variable] = float(text)
    except IndexError as error:
        raise RawFileError(f"{path}: truncated at point {point}") from error
    except ValueError as error:
        raise RawFileError(f"{path}: garbled value near point {point}") from error
    return values
