# -----------------------------------------------------------------------------
# raw.py  ngspice raw file reader
# -----------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

_HEADER_LINE = re.compile(r"^([A-Za-z][A-Za-z. ]*):(.*)$")
_VOLTAGE     = re.compile(r"^v\((.*)\)$")
_REQUIRED    = ("plotname", "flags", "no. variables", "no. points")


class RawFileError(Exception):
    pass


# =============================================================================
# Plot
# =============================================================================

@dataclass
class Plot:
    title:   str
    name:    str
    flags:   str
    vectors: dict = field(default_factory=dict)
    scale:   np.ndarray = None
    path:    str = ""

    @property
    def is_complex(self):
        return "complex" in self.flags.lower().split()

    def vector(self, name):
        key = name.strip().lower()
        match = _VOLTAGE.match(key)
        candidates = [key, match.group(1)] if match else [key, f"v({key})"]
        for candidate in candidates:
            if candidate in self.vectors:
                return self.vectors[candidate]
        present = ", ".join(self.vectors) or "none"
        raise RawFileError(
            f"{self.path}: plot '{self.name}' has no vector '{name}' "
            f"(vectors: {present})")


# =============================================================================
# Reader
# =============================================================================

class _Reader:
    def __init__(self, path, data):
        self.path = path
        self.data = data
        self.pos  = 0

    def fail(self, message, at=None):
        at = self.pos if at is None else at
        line = self.data.count(b"\n", 0, at) + 1
        raise RawFileError(f"{self.path}: line {line}: {message}")

    def more(self):
        while self.pos < len(self.data) and self.data[self.pos] in b" \t\r\n":
            self.pos += 1
        return self.pos < len(self.data)

    def line(self):
        end = self.data.find(b"\n", self.pos)
        end = len(self.data) if end < 0 else end
        text = self.data[self.pos:end].decode("latin-1").rstrip("\r")
        self.pos = end + 1
        return text

    # header
    def header(self):
        fields = {}
        names = []
        while True:
            if self.pos >= len(self.data):
                self.fail("header ends without 'Binary:' or 'Values:'")
            start = self.pos
            text = self.line().strip()
            if not text:
                continue
            match = _HEADER_LINE.match(text)
            if not match:
                self.fail(f"bad header line {text[:60]!r}", start)
            key = match.group(1).strip().lower()
            value = match.group(2).strip()
            if key in ("binary", "values"):
                return fields, names, key
            if key == "variables":
                names = self.variables(fields, value)
            else:
                fields[key] = value

    def variables(self, fields, first):
        count = self.count(fields, "no. variables", start=None)
        lines = [first] if first else []
        while len(lines) < count:
            if self.pos >= len(self.data):
                self.fail(f"header ends after {len(lines)} of {count} variables")
            text = self.line().strip()
            if text:
                lines.append(text)
        names = []
        for index, text in enumerate(lines):
            parts = text.split()
            if len(parts) < 2 or parts[0] != str(index):
                self.fail(f"bad variable line {text[:60]!r}, expected index {index}")
            names.append(parts[1].lower())
        if len(set(names)) != len(names):
            self.fail(f"duplicate vector names in {names}")
        return names

    def count(self, fields, key, start):
        if key not in fields:
            self.fail(f"header has no '{key}' line before the data", start)
        try:
            value = int(fields[key])
        except ValueError:
            self.fail(f"'{key}' is not an integer: {fields[key]!r}", start)
        if value < 1:
            self.fail(f"'{key}' is {value}", start)
        return value

    # plot
    def plot(self):
        start = self.pos
        fields, names, kind = self.header()
        for key in _REQUIRED:
            if key not in fields:
                self.fail(f"header has no '{key}' line", start)
        variable_count = self.count(fields, "no. variables", start)
        point_count    = self.count(fields, "no. points", start)
        if len(names) != variable_count:
            self.fail(f"header lists {len(names)} of {variable_count} variables", start)

        flags = fields["flags"].lower().split()
        if "complex" not in flags and "real" not in flags:
            self.fail(f"unknown flags {fields['flags']!r}", start)
        complex_data = "complex" in flags

        if kind == "binary":
            values = self.binary(point_count, variable_count, complex_data)
        else:
            values = self.ascii(point_count, variable_count, complex_data)

        vectors = {name: values[:, column].copy() for column, name in enumerate(names)}
        return Plot(title=fields.get("title", ""),
                    name=fields["plotname"],
                    flags=fields["flags"],
                    vectors=vectors,
                    scale=np.ascontiguousarray(values[:, 0].real, dtype=float),
                    path=str(self.path))

    def binary(self, point_count, variable_count, complex_data):
        width = 16 if complex_data else 8
        need = point_count * variable_count * width
        have = len(self.data) - self.pos
        if have < need:
            self.fail(f"binary data truncated: {have} bytes for {point_count} points "
                      f"of {variable_count} vectors ({need} bytes)")
        numbers = np.frombuffer(self.data, dtype="<f8", count=need // 8, offset=self.pos)
        self.pos += need
        if complex_data:
            pairs = numbers.reshape(point_count, variable_count, 2)
            return pairs[:, :, 0] + 1j * pairs[:, :, 1]
        return numbers.reshape(point_count, variable_count).copy()

    # ascii: one value a line, the first line of each point led by its index
    def ascii(self, point_count, variable_count, complex_data):
        values = np.empty((point_count, variable_count),
                          dtype=complex if complex_data else float)
        point = 0
        column = 0
        while point < point_count:
            if self.pos >= len(self.data):
                self.fail(f"ascii data ends after {point} of {point_count} points")
            start = self.pos
            text = self.line().strip()
            if not text:
                continue
            tokens = text.split()
            if column == 0:
                if _HEADER_LINE.match(text) or len(tokens) != 2:
                    self.fail(f"ascii data ends after {point} of {point_count} points "
                              f"at {text[:60]!r}", start)
                if tokens[0] != str(point):
                    self.fail(f"point index {tokens[0]!r}, expected {point}", start)
                tokens = tokens[1:]
            elif len(tokens) != 1:
                self.fail(f"expected one value, found {text[:60]!r}", start)
            values[point, column] = self.number(tokens[0], complex_data, start)
            column += 1
            if column == variable_count:
                column = 0
                point += 1
        return values

    def number(self, token, complex_data, start):
        try:
            if not complex_data:
                return float(token)
            real, imaginary = token.split(",")
            return complex(float(real), float(imaginary))
        except ValueError:
            self.fail(f"non-numeric value {token[:40]!r}", start)


# =============================================================================
# Entry points
# =============================================================================

def read_raw(path):
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise RawFileError(f"{path}: no such raw file") from None
    except OSError as error:
        raise RawFileError(f"{path}: cannot read raw file: {error}") from None
    if not data.strip():
        raise RawFileError(f"{path}: empty raw file")

    reader = _Reader(path, data)
    plots = []
    while reader.more():
        plots.append(reader.plot())
    if not plots:
        raise RawFileError(f"{path}: no plots")
    return plots


# Match kind as whole words, so "AC" does not find "DC transfer characteristic".
def last_plot(path, kind):
    plots = read_raw(path)
    pattern = re.compile(r"\b" + re.escape(kind.strip()) + r"\b", re.IGNORECASE)
    for plot in reversed(plots):
        if pattern.search(plot.name):
            return plot
    names = ", ".join(repr(plot.name) for plot in plots)
    raise RawFileError(f"{path}: no '{kind}' plot (plots: {names})")
