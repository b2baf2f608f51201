# ----------------------------------------------------------------------------
# record.py  ngspice wrdata record reader
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np

from .errors import MeasureError

VOLTAGE = re.compile(r"^v\(([^(),]+)\)$")
CURRENT = re.compile(r"^i\(([^(),]+)\)$")
BRANCH  = re.compile(r"^([^(),#]+)#branch$")
BARE    = re.compile(r"^[^(),#]+$")


def aliases(name):
    """Spellings under which ngspice may write the vector `name`."""
    key = name.strip().lower()
    spellings = [key]
    if match := VOLTAGE.match(key):
        spellings.append(match.group(1))
    elif match := CURRENT.match(key):
        spellings.append(f"{match.group(1)}#branch")
    elif match := BRANCH.match(key):
        spellings.append(f"i({match.group(1)})")
    elif BARE.match(key):
        spellings.append(f"v({key})")
    return spellings


class Record:
    """A scale and its named vectors, read from one wrdata file.

    Unpacks as ``scale, vectors = record``. AC vectors are complex.
    """

    def __init__(self, scale, vectors, scale_name="time", path="<memory>"):
        self.scale      = np.asarray(scale, dtype=float)
        self.vectors    = dict(vectors)
        self.scale_name = scale_name
        self.path       = str(path)

    def __iter__(self):
        return iter((self.scale, self.vectors))

    def __contains__(self, name):
        return self.find(name) is not None

    def find(self, name):
        keys = {key.lower(): key for key in self.vectors}
        for spelling in aliases(name):
            if spelling in keys:
                return keys[spelling]
        return None

    def vector(self, name):
        key = self.find(name)
        if key is None:
            known = ", ".join(self.vectors) or "none"
            raise MeasureError(f"{self.path}: no vector {name!r} "
                               f"(the record holds {known})")
        return self.vectors[key]

    def difference(self, positive, negative):
        return self.vector(positive) - self.vector(negative)

    def transient(self):
        if self.scale_name.lower() != "time":
            raise MeasureError(f"{self.path}: scale is {self.scale_name!r}, "
                               f"a transient record is needed")
        return self


# ----------------------------------------------------------------------------
# Reader
# ----------------------------------------------------------------------------

def read_record(path, names=()):
    """Read a file written by ngspice ``wrdata`` after ``set wr_singlescale``
    and ``set wr_vecnames``.

    Every name in `names` must be present. A complex AC vector is written as
    two columns under the same name (real, then imaginary), so in a
    frequency record two equal names in a row are read as one complex
    vector. Time points closer than the written precision (nine digits
    unless numdgt is set) read as equal and are refused. Returns a Record,
    which unpacks as ``scale, vectors``.
    """
    path = Path(path)

    # text and header
    try:
        text = path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise MeasureError(f"{path}: file not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot be read ({error})") from None

    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    header = lines[0].split()
    if _numeric(header[0]):
        raise MeasureError(f"{path}: first line holds numbers, not vector "
                           f"names (set wr_vecnames before wrdata)")
    if len(lines) == 1:
        raise MeasureError(f"{path}: header only, no data rows")

    # numeric rows
    scale_name, layout = _layout(path, header)
    data = _rows(path, lines[1:], len(header))

    # ngspice ends every row with a line end, so a missing one marks a write
    # that stopped part way, even where the cut row still parses.
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: last line {len(lines)} is cut short "
                           f"(no line end)")

    # scale order
    scale = data[:, 0]
    steps = np.diff(scale)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 1
        raise MeasureError(f"{path}: {scale_name} does not increase at line "
                           f"{row + 2} ({scale[row - 1]:.9g} then "
                           f"{scale[row]:.9g})")

    # vectors by name
    vectors = {}
    for name, column, is_complex in layout:
        if name == scale_name:
            if not np.array_equal(data[:, column], scale):
                raise MeasureError(f"{path}: column {column + 1} is named "
                                   f"{scale_name!r} but differs from the "
                                   f"scale")
            continue
        if is_complex:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
        else:
            vectors[name] = data[:, column]

    record = Record(scale, vectors, scale_name, path)
    for name in names:
        record.vector(name)
    return record


def _numeric(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _layout(path, header):
    scale_name = header[0]
    names = header[1:]

    # `wrdata ... all` writes the scale once more as the first vector.
    repeats = [index for index, name in enumerate(names) if name == scale_name]
    if repeats and repeats != [0]:
        raise MeasureError(f"{path}: scale {scale_name!r} repeats in the "
                           f"header (set wr_singlescale before wrdata)")

    layout = []
    column = 1
    index = 0
    pairs = scale_name.lower() == "frequency"
    while index < len(names):
        name = names[index]
        is_complex = (pairs and index + 1 < len(names)
                      and names[index + 1] == name)
        if any(name == entry[0] for entry in layout):
            raise MeasureError(f"{path}: vector {name!r} appears twice")
        layout.append((name, column, is_complex))
        width = 2 if is_complex else 1
        column += width
        index += width
    return scale_name, layout


def _rows(path, body, width):
    fields = []
    for number, line in enumerate(body, start=2):
        tokens = line.split()
        if len(tokens) != width:
            where = "last line" if number == len(body) + 1 else "line"
            fault = "is blank" if not tokens else (
                f"has {len(tokens)} columns, the header names {width}")
            raise MeasureError(f"{path}: {where} {number} {fault}")
        fields.append(tokens)

    # numpy also reads digit separators such as 1_0, which ngspice never
    # writes, so those count as garbled too.
    try:
        data = np.array(fields, dtype=float)
    except ValueError:
        data = None
    if data is None or any("_" in line for line in body):
        for number, tokens in enumerate(fields, start=2):
            for token in tokens:
                if "_" in token or not _numeric(token):
                    raise MeasureError(f"{path}: line {number} holds "
                                       f"{token!r}, not a number")

    finite = np.isfinite(data)
    if not finite.all():
        row, column = np.argwhere(~finite)[0]
        raise MeasureError(f"{path}: line {row + 2} column {column + 1} is "
                           f"{fields[row][column]!r}, not a finite number")
    return data
