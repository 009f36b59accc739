"""ngspice raw files"""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

REQUIRED_KEYS = ("Plotname", "Flags", "No. Variables", "No. Points")


class RawFileError(Exception):
    def __init__(self, path, problem):
        super().__init__(f"{path}: {problem}")
        self.path = Path(path)
        self.problem = problem


@dataclass
class Plot:
    path: Path
    title: str
    name: str
    flags: str
    vectors: dict = field(default_factory=dict)

    @property
    def complex(self):
        return "complex" in self.flags.split()

    def names(self):
        return list(self.vectors)

    def __contains__(self, name):
        return self._key(name) is not None

    def __getitem__(self, name):
        key = self._key(name)
        if key is None:
            raise RawFileError(self.path, f"plot '{self.name}' has no vector '{name}' "
                                          f"(it holds {', '.join(self.vectors)})")
        return self.vectors[key]

    def _key(self, name):
        # Accept both spellings ngspice uses for nodes and branch currents
        wanted = name.lower()
        candidates = [wanted, f"v({wanted})"]
        match = re.fullmatch(r"([vi])\((.+)\)", wanted)
        if match and match.group(1) == "v":
            candidates.append(match.group(2))
        if match and match.group(1) == "i":
            candidates.append(f"{match.group(2)}#branch")
        if wanted.endswith("#branch"):
            candidates.append(f"i({wanted[:-len('#branch')]})")
        lowered = {key.lower(): key for key in self.vectors}
        for candidate in candidates:
            if candidate in lowered:
                return lowered[candidate]
        return None


def read_plots(path):
    """Every plot in a raw file, in file order"""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(path, f"cannot be read ({error.strerror})") from None
    if not data.strip():
        raise RawFileError(path, "is empty")

    plots = []
    position = 0
    while position < len(data):
        plot, position = _read_plot(path, data, position)
        plots.append(plot)

        # Skip blank lines between plots
        while position < len(data) and data[position:position + 1] in (b"\n", b"\r", b" ", b"\t"):
            position += 1
    return plots


def read(path, plot=0):
    """One plot of a raw file, chosen by index or by a word of its name"""
    plots = read_plots(path)
    if isinstance(plot, int):
        if not -len(plots) <= plot < len(plots):
            raise RawFileError(path, f"holds {len(plots)} plots, not plot {plot}")
        return plots[plot]
    for candidate in plots:
        if plot.lower() in candidate.name.lower():
            return candidate
    names = ", ".join(candidate.name for candidate in plots)
    raise RawFileError(path, f"has no plot named like '{plot}' (it holds {names})")


def _read_plot(path, data, position):
    header = {}
    variables = []
    in_variables = False
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(path, "is truncated inside a header")
        line = data[position:end].decode("ascii", errors="replace").rstrip("\r")
        position = end + 1

        # Collect the variable table
        if in_variables and line[:1] in ("\t", " ") and line.strip():
            fields = line.split()
            if len(fields) < 3 or not fields[0].isdigit():
                raise RawFileError(path, f"has a garbled variable line '{line.strip()}'")
            variables.append((int(fields[0]), fields[1], fields[2]))
            continue
        in_variables = False

        if line in ("Binary:", "Values:"):
            break
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(path, f"has a garbled header line '{line}'")
        if key == "Variables":
            in_variables = True
        else:
            header[key.strip()] = value.strip()

    # Check the header
    for key in REQUIRED_KEYS:
        if key not in header:
            raise RawFileError(path, f"header lacks '{key}'")
    count = _header_int(path, header, "No. Variables")
    points = _header_int(path, header, "No. Points")
    if count < 1:
        raise RawFileError(path, f"plot '{header['Plotname']}' has no variables")
    if points < 1:
        raise RawFileError(path, f"plot '{header['Plotname']}' has no points")
    if [entry[0] for entry in variables] != list(range(count)):
        raise RawFileError(path, f"plot '{header['Plotname']}' lists {len(variables)} variables, "
                                 f"not {count} numbered from 0")
    flags = header["Flags"].split()
    is_complex = "complex" in flags
    if not is_complex and "real" not in flags:
        raise RawFileError(path, f"has unknown flags '{header['Flags']}'")

    # Read the values
    if line == "Binary:":
        table, position = _binary_values(path, data, position, count, points, is_complex)
    else:
        table, position = _ascii_values(path, data, position, count, points, is_complex)

    plot = Plot(path=path, title=header.get("Title", ""), name=header["Plotname"],
                flags=header["Flags"])
    for index, name, _ in variables:
        column = table[:, index]
        if not np.all(np.isfinite(column)):
            raise RawFileError(path, f"vector '{name}' holds a value that is not finite")

        # Give the scale (time or frequency) as real numbers
        if is_complex and index == 0 and not np.any(column.imag):
            column = column.real
        plot.vectors[name] = column.copy()
    return plot, position


def _header_int(path, header, key):
    try:
        return int(header[key])
    except ValueError:
        raise RawFileError(path, f"header '{key}' is '{header[key]}', not a count") from None


def _binary_values(path, data, position, count, points, is_complex):
    width = 2 if is_complex else 1
    size = points * count * width * 8
    if len(data) - position < size:
        raise RawFileError(path, f"is truncated: {len(data) - position} bytes of values "
                                 f"where {points} points need {size}")
    flat = np.frombuffer(data, dtype="<f8", count=points * count * width, offset=position)
    if is_complex:
        flat = flat[0::2] + 1j * flat[1::2]
    return flat.reshape(points, count), position + size


def _ascii_values(path, data, position, count, points, is_complex):
    table = np.zeros((points, count), dtype=complex if is_complex else float)
    point = -1
    column = count
    while point < points - 1 or column < count:
        end = data.find(b"\n", position)
        if end < 0:
            end = len(data)
        if position >= len(data):
            raise RawFileError(path, f"is truncated after {point + 1} of {points} points")
        line = data[position:end].decode("ascii", errors="replace")
        position = end + 1
        fields = line.split()
        if not fields:
            continue

        # Start a point at its index, else continue its values
        if column == count:
            if len(fields) != 2 or fields[0] != str(point + 1):
                raise RawFileError(path, f"expected point {point + 1}, found '{line.strip()}'")
            point += 1
            column = 0
            text = fields[1]
        elif len(fields) == 1:
            text = fields[0]
        else:
            raise RawFileError(path, f"has a garbled value line '{line.strip()}' at point {point}")

        table[point, column] = _ascii_number(path, text, is_complex, point)
        column += 1
    return table, position


def _ascii_number(path, text, is_complex, point):
    try:
        if is_complex:
            real, imag = text.split(",")
            return complex(float(real), float(imag))
        return float(text)
    except ValueError:
        raise RawFileError(path, f"has a garbled value '{text}' at point {point}") from None
