"""Reader for ngspice raw files, binary and ASCII."""

from pathlib import Path

import numpy as np


class RawFileError(Exception):
    pass


HEADER_KEYS = (
    "title", "date", "plotname", "flags", "no. variables", "no. points",
    "dimensions", "command", "option", "variables", "values", "binary",
)


class Plot:
    def __init__(self, title, plotname, is_complex, variables, columns):
        self.title = title
        self.plotname = plotname
        self.is_complex = is_complex
        self.variables = variables
        self.columns = columns
        self._index = {}
        for position, (name, _) in enumerate(variables):
            self._index.setdefault(name.lower(), position)

    @property
    def names(self):
        return [name for name, _ in self.variables]

    @property
    def scale_name(self):
        return self.variables[0][0]

    @property
    def scale(self):
        return np.real(self.columns[0])

    def __len__(self):
        return len(self.columns[0])

    def _find(self, name):
        key = name.strip().lower()
        candidates = [key]
        if key.startswith("v(") and key.endswith(")"):
            candidates.append(key[2:-1])
        else:
            candidates += [f"v({key})", f"i({key})"]
        for candidate in candidates:
            if candidate in self._index:
                return self._index[candidate]
        return None

    def __contains__(self, name):
        return self._find(name) is not None

    def __getitem__(self, name):
        position = self._find(name)
        if position is None:
            raise RawFileError(
                f"no vector '{name}' in plot '{self.plotname}' "
                f"(it has {', '.join(self.names)})"
            )
        return self.columns[position]


def read(path, all_plots=False):
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"cannot read raw file {path}: {error.strerror}") from None

    plots = []
    position = 0
    while position < len(data):
        if not data[position:].strip():
            break
        try:
            plot, position = _read_plot(data, position)
        except RawFileError as error:
            raise RawFileError(f"{path}: {error}") from None
        plots.append(plot)

    if not plots:
        raise RawFileError(f"{path}: file holds no plot")
    return plots if all_plots else plots[-1]


def _next_line(data, position):
    end = data.find(b"\n", position)
    complete = end >= 0
    if not complete:
        end = len(data)
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1, complete


def _read_plot(data, position):
    header = {}
    variables = []
    expected_variables = None
    section = None

    while section is None:
        if position >= len(data):
            raise RawFileError("header ends before its Binary: or Values: line")
        line, position, _ = _next_line(data, position)
        if not line.strip():
            continue
        key, _, value = line.partition(":")
        key = key.strip().lower()

        listing = expected_variables is not None and key not in ("binary", "values")
        if listing and len(variables) < expected_variables:
            variables.append(_variable(line, len(variables)))
            continue
        if listing and line[:1].isspace():
            raise RawFileError(
                f"expected Binary: or Values: after {expected_variables} variables, found {line.strip()[:40]!r}"
            )
        if key not in HEADER_KEYS:
            raise RawFileError(f"unexpected header line {line[:40]!r}")
        value = value.strip()

        if key in ("binary", "values"):
            section = key
        elif key == "variables":
            expected_variables = _count(header, "no. variables")
            if value:
                variables.append(_variable(value, 0))
        elif key in ("command", "option"):
            continue
        elif key in header:
            raise RawFileError(f"repeated '{key}' line in one header")
        else:
            header[key] = value

    for key in ("plotname", "flags", "no. points"):
        if key not in header:
            raise RawFileError(f"header has no '{key}' line")
    if expected_variables is None:
        raise RawFileError("header has no Variables: section")
    if len(variables) != expected_variables:
        raise RawFileError(
            f"No. Variables is {expected_variables} but {len(variables)} are listed"
        )
    if expected_variables < 1:
        raise RawFileError("plot has no variables")

    points = _count(header, "no. points")
    if points < 1:
        raise RawFileError("plot has no points")

    flags = header["flags"].lower().split()
    if "unpadded" in flags:
        raise RawFileError("unpadded raw files are not supported")
    if "complex" in flags:
        is_complex = True
    elif "real" in flags:
        is_complex = False
    else:
        raise RawFileError(f"Flags line '{header['flags']}' is neither real nor complex")

    if section == "binary":
        columns, position = _binary_values(data, position, points, expected_variables, is_complex)
    else:
        columns, position = _ascii_values(data, position, points, variables, is_complex)

    plot = Plot(header.get("title", ""), header["plotname"], is_complex, variables, columns)
    return plot, position


def _count(header, key):
    if key not in header:
        raise RawFileError(f"header has no '{key}' line before Variables:")
    try:
        return int(header[key])
    except ValueError:
        raise RawFileError(f"'{key}' is not a whole number: '{header[key]}'") from None


def _variable(line, expected_index):
    fields = line.split()
    if len(fields) < 3:
        raise RawFileError(f"variable line '{line.strip()}' needs an index, a name and a type")
    if fields[0] != str(expected_index):
        raise RawFileError(
            f"variable line '{line.strip()}' should have index {expected_index}"
        )
    return fields[1], fields[2]


def _binary_values(data, position, points, variables, is_complex):
    width = 2 if is_complex else 1
    size = points * variables * width * 8
    block = data[position:position + size]
    if len(block) < size:
        whole = len(block) // (variables * width * 8)
        raise RawFileError(
            f"binary block cut off: {len(block)} of {size} bytes, "
            f"{whole} of {points} points"
        )

    values = np.frombuffer(block, dtype="<f8").reshape(points, variables * width)
    if is_complex:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    columns = [np.array(values[:, column]) for column in range(variables)]
    return columns, position + size


def _ascii_values(data, position, points, variables, is_complex):
    count = len(variables)
    values = np.empty((points, count), dtype=complex if is_complex else float)
    tokens = []
    point = 0

    while point < points:
        if position >= len(data):
            raise RawFileError(f"value list cut off after {point} of {points} points")
        line, following, complete = _next_line(data, position)
        if line.lower().startswith(("title:", "plotname:")):
            raise RawFileError(f"value list cut off after {point} of {points} points")

        # A value cut short can still read as a number, so an unterminated line is a cut.
        if not complete:
            raise RawFileError(f"value list cut off in point {point} of {points}")
        position = following
        tokens += line.split()

        while len(tokens) >= count + 1 and point < points:
            if tokens[0] != str(point):
                raise RawFileError(f"point {point} is numbered '{tokens[0]}'")
            for column in range(count):
                values[point, column] = _number(
                    tokens[1 + column], is_complex, point, variables[column][0]
                )
            del tokens[:count + 1]
            point += 1

    if tokens:
        raise RawFileError(f"values left over after {points} points: '{tokens[0]}'")

    columns = [values[:, column].copy() for column in range(count)]
    return columns, position


def _number(token, is_complex, point, name):
    try:
        if is_complex:
            real, imaginary = token.split(",")
            return complex(float(real), float(imaginary))
        return float(token)
    except ValueError:
        raise RawFileError(f"value '{token}' of {name} at point {point} is not a number") from None
