# ============================================================================
# spicedata.py    Readers for ngspice raw files, tables and logs
# ============================================================================
"""Vectors from ngspice raw files and wrdata tables, figures from its logs.

Names match without regard to case. Anything malformed raises SpiceDataError
naming the file and the fault.
"""

from __future__ import annotations

import math
import os
import re
from dataclasses import dataclass, field
from typing import Iterable, Sequence

import numpy as np

__all__ = [
    "SpiceDataError",
    "Plot",
    "RawFile",
    "Table",
    "read_raw",
    "read_wrdata",
    "read_log_values",
]


class SpiceDataError(ValueError):
    """A simulator output file is missing, malformed or lacks what was asked."""


def _error(path, what: str) -> SpiceDataError:
    return SpiceDataError(f"{os.fspath(path)}: {what}")


# ============================================================================
# Raw files
# ============================================================================


@dataclass
class Plot:
    """One plot of a raw file; names[0] is its scale."""

    path: str
    plotname: str
    flags: str
    title: str
    names: list[str]
    types: list[str]
    npoints: int
    vectors: dict[str, np.ndarray] = field(repr=False)

    @property
    def is_complex(self) -> bool:
        return "complex" in self.flags.lower()

    @property
    def scale(self) -> np.ndarray:
        return self[self.names[0]]

    def has(self, name: str) -> bool:
        return name.lower() in self.vectors

    def __contains__(self, name: str) -> bool:
        return self.has(name)

    def __getitem__(self, name: str) -> np.ndarray:
        key = name.lower()
        if key not in self.vectors:
            raise _error(
                self.path,
                f"no vector {name!r} in plot {self.plotname!r}; "
                f"it has {', '.join(self.names)}",
            )
        return self.vectors[key]


@dataclass
class RawFile:
    """Every plot of one raw file, in file order."""

    path: str
    plots: list[Plot]

    def plot(self, which: int | str = 0) -> Plot:
        """A plot by index, by exact name, or by a unique prefix such as 'ac' or 'tran'."""
        if isinstance(which, int):
            try:
                return self.plots[which]
            except IndexError:
                raise _error(self.path, f"no plot {which}: the file has {len(self.plots)}") from None
        query = which.strip().lower()
        exact = [p for p in self.plots if p.plotname.lower() == query]
        if exact:
            return exact[0]
        prefixed = [p for p in self.plots if p.plotname.lower().startswith(query)]
        if len(prefixed) == 1:
            return prefixed[0]
        have = ", ".join(repr(p.plotname) for p in self.plots)
        if not prefixed:
            raise _error(self.path, f"no plot {which!r}; plots are {have}")
        raise _error(self.path, f"plot {which!r} is ambiguous among {have}")

    def __contains__(self, name: str) -> bool:
        return any(p.has(name) for p in self.plots)

    def __getitem__(self, name: str) -> np.ndarray:
        holders = [p for p in self.plots if p.has(name)]
        if len(holders) == 1:
            return holders[0][name]
        if not holders:
            listing = "; ".join(f"{p.plotname}: {', '.join(p.names)}" for p in self.plots)
            raise _error(self.path, f"no vector {name!r} in any plot ({listing})")
        plots = ", ".join(repr(p.plotname) for p in holders)
        raise _error(self.path, f"vector {name!r} is in several plots ({plots}); pick one with plot()")


def read_raw(path) -> RawFile:
    """An ngspice raw file, ASCII or binary, real or complex, one or several plots."""
    path = os.fspath(path)
    try:
        with open(path, "rb") as handle:
            data = handle.read()
    except OSError as exc:
        raise _error(path, f"cannot read raw file: {exc.strerror or exc}") from None
    if not data.strip():
        raise _error(path, "empty raw file")

    plots: list[Plot] = []
    position = 0
    while True:
        while position < len(data) and data[position : position + 1] in (b"\n", b"\r", b" ", b"\t"):
            position += 1
        if position >= len(data):
            break
        plot, position = _read_plot(path, data, position, len(plots))
        plots.append(plot)
    return RawFile(path=path, plots=plots)


def _read_line(data: bytes, position: int) -> tuple[str | None, int]:
    if position >= len(data):
        return None, position
    end = data.find(b"\n", position)
    following = end + 1
    if end < 0:
        end = following = len(data)
    return data[position:end].decode("latin-1").rstrip("\r"), following


def _whole_number(path, where, key, text) -> int:
    try:
        value = int(text)
    except ValueError:
        raise _error(path, f"{where}: '{key}' is not a whole number: {text!r}") from None
    if value < 1:
        raise _error(path, f"{where}: '{key}' is {value}: the plot has no data")
    return value


def _read_plot(path, data: bytes, position: int, index: int) -> tuple[Plot, int]:
    where = f"plot {index + 1}"
    header: dict[str, str] = {}
    names: list[str] = []
    types: list[str] = []
    nvars = npoints = None
    mode = None

    # Header
    line, position = _read_line(data, position)
    if line is None or not line.lower().startswith("title:"):
        raise _error(path, f"{where}: not a raw file header (first line {(line or '')[:60]!r})")
    header["title"] = line.partition(":")[2].strip()
    while mode is None:
        line, position = _read_line(data, position)
        if line is None:
            raise _error(path, f"{where}: truncated header (no 'Values:' or 'Binary:' line)")
        if not line.strip():
            continue
        if ":" not in line:
            raise _error(path, f"{where}: garbled header line {line[:60]!r}")
        key, _, value = line.partition(":")
        key = key.strip().lower()
        value = value.strip()
        if key in ("values", "binary"):
            mode = key
        elif key == "variables":
            if nvars is None:
                raise _error(path, f"{where}: 'Variables:' comes before 'No. Variables:'")
            for number in range(nvars):
                entry, position = _read_line(data, position)
                if entry is None:
                    raise _error(path, f"{where}: truncated variable list ({number} of {nvars})")
                parts = entry.split()
                if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != number:
                    raise _error(path, f"{where}: garbled variable line {entry[:60]!r} (expected variable {number})")
                names.append(parts[1])
                types.append(parts[2])
        else:
            header[key] = value
            if key == "no. variables":
                nvars = _whole_number(path, where, "No. Variables", value)
            elif key == "no. points":
                npoints = _whole_number(path, where, "No. Points", value)

    plotname = header.get("plotname", "")
    if plotname:
        where = f"plot {index + 1} ({plotname!r})"
    flags = header.get("flags", "real")
    if nvars is None:
        raise _error(path, f"{where}: header has no 'No. Variables'")
    if npoints is None:
        raise _error(path, f"{where}: header has no 'No. Points'")
    if len(names) != nvars:
        raise _error(path, f"{where}: header has no 'Variables:' list")
    is_complex = "complex" in flags.lower()

    # Values
    if mode == "binary":
        values, position = _read_binary(path, data, position, where, names, npoints, is_complex)
    else:
        values, position = _read_ascii(path, data, position, where, names, npoints, is_complex)
    _check_end_of_plot(path, data, position, where, npoints)

    vectors: dict[str, np.ndarray] = {}
    for column, name in enumerate(names):
        vector = np.array(values[:, column])
        # A complex plot stores its frequency scale as complex with zero imaginary part.
        if is_complex and column == 0 and not np.any(vector.imag):
            vector = vector.real.copy()
        vectors.setdefault(name.lower(), vector)
    plot = Plot(
        path=path,
        plotname=plotname,
        flags=flags,
        title=header["title"],
        names=names,
        types=types,
        npoints=npoints,
        vectors=vectors,
    )
    return plot, position


def _not_finite(path, where, names, values, npoints):
    bad = np.argwhere(~np.isfinite(values))
    if bad.size:
        point, column = bad[0]
        raise _error(
            path,
            f"{where}: vector {names[column]!r} point {point} of {npoints} "
            f"is not a finite number ({values[point, column]})",
        )


def _read_binary(path, data, position, where, names, npoints, is_complex):
    nvars = len(names)
    width = 16 if is_complex else 8
    size = npoints * nvars * width
    chunk = data[position : position + size]
    if len(chunk) < size:
        raise _error(
            path,
            f"{where}: truncated binary data: header says {npoints} points, "
            f"the file holds {len(chunk) // (nvars * width)} ({len(chunk)} of {size} bytes)",
        )
    numbers = np.frombuffer(chunk, dtype="<f8")
    if is_complex:
        pairs = numbers.reshape(npoints, nvars, 2)
        _not_finite(path, where, names, pairs[:, :, 0], npoints)
        _not_finite(path, where, names, pairs[:, :, 1], npoints)
        values = pairs[:, :, 0] + 1j * pairs[:, :, 1]
    else:
        values = numbers.reshape(npoints, nvars).copy()
        _not_finite(path, where, names, values, npoints)
    return values, position + size


def _number(path, where, text: str, names, point, column, npoints) -> float:
    try:
        value = float(text)
    except ValueError:
        raise _error(
            path,
            f"{where}: vector {names[column]!r} point {point} of {npoints}: {text!r} is not a number",
        ) from None
    if not math.isfinite(value):
        raise _error(
            path,
            f"{where}: vector {names[column]!r} point {point} of {npoints} is not a finite number ({text})",
        )
    return value


def _read_ascii(path, data, position, where, names, npoints, is_complex):
    nvars = len(names)
    values = np.empty((npoints, nvars), dtype=complex if is_complex else float)
    point = 0
    column = nvars
    while point < npoints:
        line, position = _read_line(data, position)
        if line is None:
            raise _error(
                path,
                f"{where}: truncated ASCII data: header says {npoints} points, "
                f"the file ends in point {point}",
            )
        tokens = line.split()
        if not tokens:
            continue
        if tokens[0].lower().startswith("title:"):
            raise _error(path, f"{where}: header says {npoints} points, the data has {point} before the next plot")
        for token in tokens:
            if point >= npoints:
                raise _error(path, f"{where}: more values than {npoints} points of {nvars} vectors")
            if column == nvars:
                if not token.isdigit() or int(token) != point:
                    raise _error(path, f"{where}: garbled data: expected point index {point}, found {token!r}")
                column = 0
                continue
            if is_complex:
                real, comma, imaginary = token.partition(",")
                if not comma:
                    raise _error(
                        path,
                        f"{where}: vector {names[column]!r} point {point} of {npoints}: "
                        f"{token!r} is not a complex 're,im' pair",
                    )
                values[point, column] = complex(
                    _number(path, where, real, names, point, column, npoints),
                    _number(path, where, imaginary, names, point, column, npoints),
                )
            else:
                values[point, column] = _number(path, where, token, names, point, column, npoints)
            column += 1
            if column == nvars:
                point += 1
    return values, position


def _check_end_of_plot(path, data, position, where, npoints):
    rest = data[position:].lstrip(b"\r\n \t")
    if rest and rest[:6].lower() != b"title:":
        raise _error(
            path,
            f"{where}: data after the {npoints} points the header gives "
            f"(wrong point count or garbled file)",
        )


# ============================================================================
# wrdata tables
# ============================================================================


@dataclass
class Table:
    """A wrdata table: one scale and its named vectors."""

    path: str
    scale_name: str
    scale: np.ndarray
    names: list[str]
    vectors: dict[str, np.ndarray] = field(repr=False)

    def __contains__(self, name: str) -> bool:
        return name.lower() in self.vectors or name.lower() == self.scale_name.lower()

    def __getitem__(self, name: str) -> np.ndarray:
        key = name.lower()
        if key == self.scale_name.lower():
            return self.scale
        if key not in self.vectors:
            listing = ", ".join([self.scale_name] + self.names)
            raise _error(self.path, f"no vector {name!r} in wrdata table; it has {listing}")
        return self.vectors[key]


def _is_number(token: str) -> bool:
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path, names: Sequence[str] | None = None, complex: bool = False) -> Table:
    """An ngspice wrdata table.

    With `set wr_vecnames` the header line gives the layout (one scale, or a
    scale before each vector; a complex vector names two columns). Without it,
    `names` is required and `complex` says whether each vector has re and im
    columns.
    """
    path = os.fspath(path)
    try:
        with open(path, "r", encoding="latin-1") as handle:
            lines = handle.read().splitlines()
    except OSError as exc:
        raise _error(path, f"cannot read wrdata table: {exc.strerror or exc}") from None
    rows = [(number + 1, line.split()) for number, line in enumerate(lines) if line.strip()]
    if not rows:
        raise _error(path, "empty wrdata table")

    header = None
    if not all(_is_number(token) for token in rows[0][1]):
        header = rows[0][1]
        rows = rows[1:]
    if not rows:
        raise _error(path, "wrdata table has a header but no data rows")

    # Numbers
    ncols = len(rows[0][1])
    values = np.empty((len(rows), ncols))
    for row, (lineno, tokens) in enumerate(rows):
        if len(tokens) != ncols:
            raise _error(path, f"line {lineno}: {len(tokens)} columns where the table has {ncols}")
        for column, token in enumerate(tokens):
            try:
                value = float(token)
            except ValueError:
                raise _error(path, f"line {lineno}, column {column + 1}: {token!r} is not a number") from None
            if not math.isfinite(value):
                raise _error(path, f"line {lineno}, column {column + 1}: not a finite number ({token})")
            values[row, column] = value

    # Layout
    layout: list[tuple[str, list[int]]] = []
    scale_columns: list[int] = []
    if header is not None:
        if len(header) != ncols:
            raise _error(path, f"header names {len(header)} columns, the data has {ncols}")
        scale_name = header[0]
        column = 0
        while column < ncols:
            token = header[column]
            if token.lower() == scale_name.lower():
                scale_columns.append(column)
                column += 1
            elif column + 1 < ncols and header[column + 1] == token:
                layout.append((token, [column, column + 1]))
                column += 2
            else:
                layout.append((token, [column]))
                column += 1
        if not layout:
            raise _error(path, f"header {' '.join(header)!r} names no vector besides the scale")
    else:
        if not names:
            raise _error(path, "wrdata table has no header line (set wr_vecnames): pass the vector names")
        scale_name = "scale"
        width = 2 if complex else 1
        count = len(names)
        if ncols == 1 + count * width:
            scale_columns = [0]
            for number, name in enumerate(names):
                layout.append((name, list(range(1 + number * width, 1 + (number + 1) * width))))
        elif ncols == count * (1 + width):
            for number, name in enumerate(names):
                base = number * (1 + width)
                scale_columns.append(base)
                layout.append((name, list(range(base + 1, base + 1 + width))))
        else:
            kind = "complex" if complex else "real"
            raise _error(
                path,
                f"{ncols} columns do not fit {count} {kind} vector(s) "
                f"({1 + count * width} with one scale, or {count * (1 + width)} with a scale each)",
            )

    scale = values[:, scale_columns[0]].copy()
    for column in scale_columns[1:]:
        if not np.allclose(values[:, column], scale, rtol=1e-6, atol=0):
            raise _error(path, f"scale columns 1 and {column + 1} differ: not one table")
    vectors: dict[str, np.ndarray] = {}
    for name, columns in layout:
        if name.lower() in vectors:
            raise _error(path, f"vector {name!r} appears twice")
        if len(columns) == 2:
            vectors[name.lower()] = values[:, columns[0]] + 1j * values[:, columns[1]]
        else:
            vectors[name.lower()] = values[:, columns[0]].copy()
    table = Table(path=path, scale_name=scale_name, scale=scale, names=[n for n, _ in layout], vectors=vectors)
    if header is not None and names:
        for name in names:
            table[name]
    return table


# ============================================================================
# Log figures
# ============================================================================

_FIGURE_LINE = re.compile(r"^\s*([^\s=]+)\s*=\s*(\S+)")


def read_log_values(path, names: Iterable[str]) -> dict[str, float]:
    """`name = number` figures from an ngspice log, keyed as asked.

    Names match without regard to case; when a name is printed twice the last
    line counts.
    """
    path = os.fspath(path)
    names = list(names)
    try:
        with open(path, "r", encoding="latin-1") as handle:
            text = handle.read()
    except OSError as exc:
        raise _error(path, f"cannot read log: {exc.strerror or exc}") from None
    found: dict[str, tuple[int, str]] = {}
    for lineno, line in enumerate(text.splitlines(), 1):
        hit = _FIGURE_LINE.match(line)
        if hit:
            found[hit.group(1).lower()] = (lineno, hit.group(2))
    missing = [name for name in names if name.lower() not in found]
    if missing:
        also = f" (nor {', '.join(missing[1:])})" if len(missing) > 1 else ""
        raise _error(path, f"log has no '{missing[0]} = ...' line{also}")
    figures: dict[str, float] = {}
    for name in names:
        lineno, token = found[name.lower()]
        try:
            value = float(token)
        except ValueError:
            raise _error(path, f"line {lineno}: {name} = {token!r} is not a number") from None
        if not math.isfinite(value):
            raise _error(path, f"line {lineno}: {name} = {token} is not a finite number")
        figures[name] = value
    return figures
