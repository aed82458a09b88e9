import dataclasses
from pathlib import Path

import numpy as np


class RawError(Exception):
    pass


@dataclasses.dataclass
class Plot:
    name: str
    names: list
    data: np.ndarray  # one row a point, one column a vector

    def vector(self, name):
        try:
            return self.data[:, self.names.index(name)]
        except ValueError:
            raise RawError(f"plot '{self.name}' has no vector {name}") from None


def read(path):
    """Every plot of an ngspice binary raw file, in the order written (appendwrite stacks them)."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise RawError(f"{path}: no such raw file") from None
    if not data:
        raise RawError(f"{path}: empty raw file")

    plots, position = [], 0
    while position < len(data):
        marker = data.find(b"Binary:\n", position)
        if marker < 0:
            raise RawError(f"{path}: plot {len(plots) + 1} has no binary section")
        try:
            header = data[position:marker].decode("ascii")
        except UnicodeDecodeError:
            raise RawError(f"{path}: plot {len(plots) + 1} has a garbled header") from None
        fields, names = _header(header, path, len(plots) + 1)
        if "complex" in fields.get("Flags", ""):
            raise RawError(f"{path}: plot {len(plots) + 1} is complex, which is not read")
        try:
            count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        except (KeyError, ValueError):
            raise RawError(f"{path}: plot {len(plots) + 1} lacks its variable or point count") from None
        if count != len(names):
            raise RawError(f"{path}: plot {len(plots) + 1} lists {len(names)} variables, not {count}")

        position = marker + len(b"Binary:\n")
        size = count * points * 8
        if position + size > len(data):
            raise RawError(f"{path}: plot {len(plots) + 1} is cut short")
        values = np.frombuffer(data, dtype="<f8", count=count * points, offset=position).reshape(points, count)
        plots.append(Plot(fields.get("Plotname", ""), names, values))
        position += size
    return plots


def _header(text, path, number):
    fields, names, lines = {}, [], text.splitlines()
    for index, line in enumerate(lines):
        if line.startswith("Variables:"):
            for entry in lines[index + 1:]:
                words = entry.split()
                if len(words) < 3 or not words[0].isdigit() or int(words[0]) != len(names):
                    raise RawError(f"{path}: plot {number} has an unreadable variable line: {entry!r}")
                names.append(words[1])
            return fields, names
        key, colon, value = line.partition(":")
        if not colon:
            raise RawError(f"{path}: plot {number} has an unreadable header line: {line!r}")
        fields[key.strip()] = value.strip()
    raise RawError(f"{path}: plot {number} has no variable list")
