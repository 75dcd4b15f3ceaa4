"""Reader for ngspice raw files, binary and ASCII.

We keep our own reader because spicelib's RawRead (1.6.4, tried on tests/test_raw.py's cases) read a
two-plot binary file whose first plot was cut 5 bytes short without an error, returning a value of
about 4e180 taken from the next plot's header.
"""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawError(ValueError):
    """The raw file is missing, garbled or incomplete."""


@dataclass
class Plot:
    title: str
    name: str
    flags: str
    scale: str
    vectors: dict = field(default_factory=dict)
    is_complex: bool = False


# header keys that ngspice writes, lower case
_KEYS = (
    "title:",
    "date:",
    "plotname:",
    "flags:",
    "no. variables:",
    "no. points:",
    "dimensions:",
    "command:",
    "option:",
    "variables:",
    "values:",
    "binary:",
)

_KINDS = {
    "ac": ("ac analysis", "frequency"),
    "tran": ("transient analysis", "time"),
    "dc": ("dc transfer characteristic", None),
    "op": ("operating point", None),
    "noise": ("noise spectral density", "frequency"),
}


def read_raw(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawError(f"cannot read raw file {path}: {error.strerror or error}") from None
    if not data.strip():
        raise RawError(f"raw file {path} is empty")

    plots = []
    position = 0
    while True:
        position = _skip_blank(data, position)
        if position >= len(data):
            break
        plot, position = _read_plot(data, position, path, len(plots) + 1)
        plots.append(plot)
    return plots


def find_plots(plots, kind):
    """Every plot of one kind, in file order."""
    if kind not in _KINDS:
        raise RawError(f"unknown plot kind '{kind}', expected one of {', '.join(_KINDS)}")
    prefix, scale = _KINDS[kind]
    found = [
        plot
        for plot in plots
        if plot.name.lower().startswith(prefix) and (scale is None or plot.scale == scale)
    ]
    if not found:
        names = ", ".join(f"'{plot.name}'" for plot in plots) or "none"
        raise RawError(f"no {kind} plot in the raw file (plots: {names})")
    return found


def find_plot(plots, kind):
    found = find_plots(plots, kind)
    if len(found) > 1:
        raise RawError(f"{len(found)} {kind} plots in the raw file, expected exactly one")
    return found[0]


def vector(plot, name):
    key = name.lower()
    if key not in plot.vectors:
        available = ", ".join(plot.vectors)
        raise RawError(f"no vector '{name}' in plot '{plot.name}' (available: {available})")
    return plot.vectors[key]


def _skip_blank(data, position):
    while position < len(data) and data[position] in b" \t\r\n":
        position += 1
    return position


def _next_line(data, position):
    end = data.find(b"\n", position)
    if end < 0:
        end = len(data)
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def _key_of(line):
    lower = line.lower()
    for key in _KEYS:
        if lower.startswith(key):
            return key
    return None


def _count(text, what, where):
    try:
        value = int(text.strip())
    except ValueError:
        raise RawError(f"{where}: bad {what} '{text.strip()}'") from None
    if value < 1:
        raise RawError(f"{where}: {what} is {value}")
    return value


def _read_plot(data, position, path, number):
    where = f"{path}, plot {number}"
    header = {}
    names = []
    section = None

    # header lines up to the data section
    while section is None:
        if position >= len(data):
            raise RawError(f"{where}: header ends before its data section")
        line, position = _next_line(data, position)
        if not line.strip():
            continue
        key = _key_of(line)
        if key is None:
            raise RawError(f"{where}: garbled header line '{line[:60]}'")
        text = line[len(key):].strip()

        if key == "variables:":
            if "no. variables:" not in header or "no. points:" not in header:
                raise RawError(f"{where}: variable list before the counts")
            count = _count(header["no. variables:"], "variable count", where)
            lines = [text] if text else []
            while len(lines) < count:
                if position >= len(data):
                    raise RawError(f"{where}: variable list is cut short")
                line, position = _next_line(data, position)
                if _key_of(line.strip()) is not None:
                    raise RawError(
                        f"{where}: {len(lines)} variables listed, header says {count}"
                    )
                if line.strip():
                    lines.append(line)
            names = [_variable_name(line, index, where) for index, line in enumerate(lines)]
        elif key in ("values:", "binary:"):
            if not names:
                raise RawError(f"{where}: data section before the variable list")
            section = key
        elif key in header and key not in ("command:", "option:"):
            # a plot whose data went missing runs straight into the next header
            raise RawError(f"{where}: second '{key[:-1]}' line in one header")
        else:
            header[key] = text

    for key in ("plotname:", "flags:"):
        if key not in header:
            raise RawError(f"{where}: header has no '{key[:-1]}' line")
    if len(set(names)) != len(names):
        raise RawError(f"{where}: a vector name is repeated")

    count = len(names)
    points = _count(header["no. points:"], "point count", where)
    flags = header["flags:"]
    is_complex = _parse_flags(flags, where)
    plot_name = header["plotname:"]
    where = f"{path}, plot '{plot_name}'"

    if section == "binary:":
        values, position = _binary_values(data, position, points, count, is_complex, where)
    else:
        values, position = _ascii_values(data, position, points, count, is_complex, where)

    plot = Plot(
        title=header.get("title:", ""),
        name=plot_name,
        flags=flags,
        scale=names[0],
        vectors={name: np.ascontiguousarray(values[:, index]) for index, name in enumerate(names)},
        is_complex=is_complex,
    )
    return plot, position


def _variable_name(line, index, where):
    fields = line.split()
    if len(fields) < 3:
        raise RawError(f"{where}: garbled variable line '{line.strip()}'")
    if fields[0] != str(index):
        raise RawError(f"{where}: variable {index} is numbered '{fields[0]}'")
    return fields[1].lower()


def _parse_flags(flags, where):
    words = {word.lower() for word in flags.split()}
    unknown = words - {"real", "complex", "padded"}
    if unknown:
        # unpadded plots hold vectors of unequal length, which this reader does not lay out
        raise RawError(f"{where}: unsupported flags '{flags}'")
    if ("real" in words) == ("complex" in words):
        raise RawError(f"{where}: flags '{flags}' must say real or complex")
    return "complex" in words


def _binary_values(data, position, points, count, is_complex, where):
    width = 16 if is_complex else 8
    size = points * count * width
    available = len(data) - position
    if available < size:
        whole = available // (count * width)
        short = "" if available % (count * width) == 0 else " and a short last point"
        raise RawError(f"{where}: truncated data, {whole} of {points} points{short}")

    values = np.frombuffer(data, dtype="<f8", count=size // 8, offset=position)
    if is_complex:
        values = values[0::2] + 1j * values[1::2]
    values = values.reshape(points, count).copy()

    position += size
    rest = _skip_blank(data, position)
    if rest < len(data) and _key_of(_next_line(data, rest)[0]) not in ("title:", "plotname:"):
        raise RawError(f"{where}: unexpected bytes after the data, or 'No. Points' is too small")
    return values, position


def _ascii_values(data, position, points, count, is_complex, where):
    need = points * (count + 1)
    tokens = []
    while len(tokens) < need:
        if position >= len(data):
            break
        start = position
        line, position = _next_line(data, position)
        if _key_of(line.strip()) is not None:
            position = start
            break
        tokens.extend(line.split())
    if len(tokens) < need:
        whole = len(tokens) // (count + 1)
        short = "" if len(tokens) % (count + 1) == 0 else " and a short last point"
        raise RawError(f"{where}: truncated data, {whole} of {points} points{short}")
    if len(tokens) > need:
        raise RawError(f"{where}: more values than 'No. Points' says")

    rest = _skip_blank(data, position)
    if rest < len(data) and _key_of(_next_line(data, rest)[0]) not in ("title:", "plotname:"):
        raise RawError(f"{where}: more values than 'No. Points' says")

    dtype = complex if is_complex else float
    values = np.empty((points, count), dtype=dtype)
    for point in range(points):
        row = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise RawError(f"{where}: point {point} is numbered '{row[0]}'")
        for index, token in enumerate(row[1:]):
            values[point, index] = _ascii_number(token, is_complex, where)
    return values, position


def _ascii_number(token, is_complex, where):
    try:
        if is_complex:
            real, imag = token.split(",")
            return complex(float(real), float(imag))
        return float(token)
    except ValueError:
        raise RawError(f"{where}: garbled value '{token}'") from None
