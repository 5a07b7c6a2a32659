# ------------------------------------------------------------------
# raw.py -- ngspice raw file reader
# ------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


@dataclass
class Plot:
    title:   str
    name:    str
    flags:   tuple
    vectors: dict = field(default_factory=dict)

    @property
    def scale(self):
        return next(iter(self.vectors))

    def find(self, name):
        """Key of the vector spelled `name` in any ngspice form, or None."""
        spellings = _spellings(name)
        found = [key for key in self.vectors if _normal(key) in spellings]
        if len(found) > 1:
            raise RawFileError(f"plot '{self.name}': '{name}' matches {found}")
        return found[0] if found else None

    def vector(self, name):
        """Vector `name`, which must be present and finite."""
        key = self.find(name)
        if key is None:
            raise RawFileError(f"plot '{self.name}' has no vector '{name}' "
                               f"(has {', '.join(self.vectors)})")
        values = self.vectors[key]
        if values.size == 0:
            raise RawFileError(f"plot '{self.name}': '{key}' is empty")
        if not np.all(np.isfinite(values)):
            raise RawFileError(f"plot '{self.name}': '{key}' holds NaN or inf")
        return values


# ------------------------------------------------------------------
# Vector names
# ------------------------------------------------------------------

def _normal(name):
    return re.sub(r"\s+", "", name).lower()


def _spellings(name):
    name = _normal(name)
    forms = {name}

    voltage = re.fullmatch(r"v\((.+)\)", name)
    current = re.fullmatch(r"i\((.+)\)", name)
    branch  = re.fullmatch(r"(.+)#branch", name)
    if voltage:
        forms.add(voltage.group(1))
    elif current:
        forms.add(current.group(1) + "#branch")
    elif branch:
        forms.add(f"i({branch.group(1)})")
    else:
        forms.add(f"v({name})")
    return forms


def find_plot(plots, *names, source="raw file"):
    """The one plot that holds every vector in `names`."""
    matches = [plot for plot in plots
               if all(plot.find(name) is not None for name in names)]
    if not matches:
        held = "; ".join(f"'{plot.name}': {', '.join(plot.vectors)}"
                         for plot in plots)
        raise RawFileError(f"{source}: no plot holds {', '.join(names)} "
                           f"(plots {held or 'none'})")
    if len(matches) > 1:
        raise RawFileError(f"{source}: {len(matches)} plots hold "
                           f"{', '.join(names)}, expected one")
    return matches[0]


def plot_holding(path, *names):
    """The one plot of the raw file at `path` that holds every vector in `names`."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    return find_plot(read_raw(path), *names, source=str(path))


def vectors(path, *names):
    """Vectors `names`, in order, from the one plot at `path` that holds them."""
    plot = plot_holding(path, *names)
    return [plot.vector(name) for name in names]


# ------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------

def read_raw(path):
    """Every plot of an ngspice raw file, binary or ascii."""
    path = Path(path)
    data = path.read_bytes()
    if not data.strip():
        raise RawFileError(f"{path}: empty file")

    plots = []
    offset = 0
    while offset < len(data):
        plot, offset = _read_plot(data, offset, path)
        plots.append(plot)
    return plots


def _read_plot(data, offset, path):
    header, variables, encoding, offset = _read_header(data, offset, path)
    try:
        plot_name = header["plotname"]
        flags = tuple(header["flags"].lower().split())
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except KeyError as missing:
        raise RawFileError(f"{path}: header has no {missing} line") from None
    except ValueError:
        raise RawFileError(f"{path}: header count is not an integer") from None

    kinds = {"real", "complex"} & set(flags)
    if len(kinds) != 1 or not set(flags) <= {"real", "complex", "padded"}:
        raise RawFileError(f"{path}: unsupported flags '{header['flags']}'")
    is_complex = "complex" in kinds
    if count != len(variables) or count < 1 or points < 0:
        raise RawFileError(f"{path}: header lists {len(variables)} variables "
                           f"for {count}, {points} points")

    if encoding == "binary":
        table, offset = _binary_values(data, offset, points, count,
                                       is_complex, path)
    else:
        table, offset = _ascii_values(data, offset, points, count,
                                      is_complex, path)

    vectors = {}
    for column, name in enumerate(variables):
        key = name.lower()
        if key in vectors:
            raise RawFileError(f"{path}: vector '{name}' appears twice")
        vectors[key] = table[:, column]

    # Return the scale of a complex plot as real, because ngspice writes it
    # with a zero imaginary part.
    scale = variables[0].lower()
    if is_complex:
        if np.any(vectors[scale].imag != 0):
            raise RawFileError(f"{path}: complex scale '{scale}'")
        vectors[scale] = vectors[scale].real.copy()

    plot = Plot(title=header.get("title", ""), name=plot_name, flags=flags,
                vectors=vectors)
    return plot, offset


def _read_header(data, offset, path):
    header = {}
    variables = []
    in_variables = False

    while True:
        start = offset
        end = data.find(b"\n", offset)
        if end < 0:
            raise RawFileError(f"{path}: header ends without data")
        try:
            line = data[offset:end].decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            raise RawFileError(f"{path}: garbled header line at byte "
                               f"{start}") from None
        offset = end + 1

        if not header and not line.startswith("Title:"):
            raise RawFileError(f"{path}: plot does not start with a Title "
                               f"line at byte {start}")
        if line in ("Binary:", "Values:"):
            if not in_variables:
                raise RawFileError(f"{path}: data before the variable list")
            return header, variables, line[:-1].lower(), offset

        if in_variables:
            fields = line.split()
            if len(fields) < 3 or fields[0] != str(len(variables)):
                raise RawFileError(f"{path}: garbled variable line '{line}'")
            variables.append(fields[1])
            continue

        key = re.fullmatch(r"([A-Za-z][A-Za-z. ]*):\s*(.*)", line)
        if key is None:
            raise RawFileError(f"{path}: garbled header line '{line}'")
        if key.group(1) == "Variables":
            in_variables = True
        else:
            header[key.group(1).lower()] = key.group(2).strip()


def _binary_values(data, offset, points, count, is_complex, path):
    width = 2 if is_complex else 1
    size = points * count * width
    stop = offset + 8 * size
    if stop > len(data):
        raise RawFileError(f"{path}: truncated, binary data holds "
                           f"{len(data) - offset} of {8 * size} bytes")
    if stop < len(data) and not data.startswith(b"Title:", stop):
        raise RawFileError(f"{path}: {len(data) - stop} stray bytes after "
                           f"the binary data")

    values = np.frombuffer(data, dtype="<f8", count=size, offset=offset)
    values = values.reshape(points, count, width)
    if is_complex:
        return values[..., 0] + 1j * values[..., 1], stop
    return values[..., 0].copy(), stop


def _ascii_values(data, offset, points, count, is_complex, path):
    stop = data.find(b"\nTitle:", offset)
    stop = len(data) if stop < 0 else stop + 1
    try:
        text = data[offset:stop].decode("ascii")
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: garbled ascii data") from None

    # Require a newline after the last value, because a file cut inside the
    # last number still leaves a token that parses.
    if points and not text.endswith("\n"):
        raise RawFileError(f"{path}: truncated inside the last value")

    tokens = text.split()
    if len(tokens) != points * (count + 1):
        raise RawFileError(f"{path}: truncated or garbled, ascii data holds "
                           f"{len(tokens)} of {points * (count + 1)} fields")

    table = np.array(tokens, dtype=object).reshape(points, count + 1)
    if list(table[:, 0]) != [str(index) for index in range(points)]:
        raise RawFileError(f"{path}: point indices out of sequence")

    cells = table[:, 1:].ravel()
    try:
        if is_complex:
            if not all(cell.count(",") == 1 for cell in cells):
                raise ValueError
            pairs = np.array([cell.split(",") for cell in cells], dtype=float)
            values = pairs[:, 0] + 1j * pairs[:, 1]
        else:
            values = np.array(cells, dtype=float)
    except ValueError:
        raise RawFileError(f"{path}: garbled ascii value") from None
    return values.reshape(points, count), stop
