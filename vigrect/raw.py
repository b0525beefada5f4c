"""Readers for ngspice raw files and wrdata tables."""

import re

import numpy as np
from spicelib import RawRead


class RawError(ValueError):
    pass


SCALES = ("time", "frequency", "v-sweep", "i-sweep", "temp-sweep")
GROUND = ("0", "gnd")


def canonical(name):
    """Vector name as written by ngspice 45: v(node), i(source), i(@device[param])."""
    key = re.sub(r"\s+", "", name).lower()
    if key in SCALES:
        return key
    if key.endswith("#branch"):
        return f"i({key[:-len('#branch')]})"
    if key.startswith("@"):
        return f"i({key})"
    if re.fullmatch(r"[vi]\(.+\)", key):
        return key
    return f"v({key})"


class Waves:
    """Named vectors of one analysis, looked up by any usual spelling."""

    def __init__(self, names, columns, source="", plotname=""):
        if len(names) != len(columns):
            raise RawError(f"{source}: {len(names)} names for {len(columns)} columns")
        self.source = source
        self.plotname = plotname
        self.names = [name.lower() for name in names]
        self._columns = [np.asarray(column, dtype=float) for column in columns]
        self._index = {}
        for position, name in enumerate(names):
            self._index.setdefault(canonical(name), position)

    def __contains__(self, name):
        return canonical(name) in self._index

    def __len__(self):
        return len(self._columns[0]) if self._columns else 0

    def __getitem__(self, name):
        position = self._index.get(canonical(name))
        if position is None:
            raise RawError(f"{self.source}: no vector {name}")
        column = self._columns[position]
        if not np.all(np.isfinite(column)):
            raise RawError(f"{self.source}: vector {name} holds NaN or infinity")
        return column

    def until(self, stop):
        """The same vectors up to time stop, with a little room for its rounding."""
        kept = self["time"] <= stop * (1 + 1e-6)
        return Waves(self.names, [column[kept] for column in self._columns], self.source, self.plotname)

    def voltage(self, node):
        """Node voltage, with ground as zeros."""
        if node.lower() in GROUND:
            return np.zeros(len(self))
        return self[node]


# raw files

def _check_layout(blob, source):
    """Refuse a header whose variable list disagrees with its counts, or a binary file of the
    wrong length. spicelib reads such files without complaint and shifts the columns."""
    binary = blob.find(b"\nBinary:\n")
    values = blob.find(b"\nValues:\n")
    ends = [end for end in (binary, values) if end >= 0]
    if not blob.startswith(b"Title:") or not ends:
        raise RawError(f"{source}: no raw file header")
    header = blob[:min(ends)].decode("ascii", "replace").splitlines()
    fields = {}
    listed = []
    in_variables = False
    for line in header:
        if in_variables:
            words = line.split()
            if len(words) < 3 or words[0] != str(len(listed)):
                raise RawError(f"{source}: garbled variable line '{line.strip()}'")
            listed.append(words[1])
        elif line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip().lower()] = value.strip()
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise RawError(f"{source}: header without its variable and point counts") from None
    if count != len(listed):
        raise RawError(f"{source}: {count} variables announced, {len(listed)} listed")
    if "complex" in fields.get("flags", ""):
        raise RawError(f"{source}: complex data")
    if binary == min(ends) and blob.count(b"Title:") == 1:
        size = binary + len(b"\nBinary:\n") + 8 * count * points
        if len(blob) < size:
            raise RawError(f"{source}: cut short ({len(blob)} of {size} bytes)")
        if len(blob) > size:
            raise RawError(f"{source}: {len(blob) - size} bytes after the data")


def read_raw(path, plot=0):
    """One plot of an ngspice raw file, binary or ASCII, read with spicelib (real data only)."""
    source = str(path)
    with open(path, "rb") as stream:
        _check_layout(stream.read(), source)
    try:
        raw = RawRead(source, traces_to_read="*", dialect="ngspice", verbose=False)
        if plot >= raw.get_nr_plots():
            raise RawError(f"{source}: no plot {plot}")
        reader = raw.plots[plot]
        names = reader.get_trace_names()
        columns = [np.asarray(reader.get_trace(name).get_wave(), dtype=float) for name in names]
        title = raw.get_plot_names()[plot]
    except RawError:
        raise
    except Exception as error:
        raise RawError(f"{source}: {' '.join(str(error).split())}") from None
    if not names or not len(columns[0]):
        raise RawError(f"{source}: empty file")
    return Waves(names, columns, source, title)


# wrdata tables: spicelib reads raw files only, and the offset and bias benches write
# these tables with wrdata

def read_wrdata(path):
    """Table written by wrdata with wr_singlescale and wr_vecnames."""
    source = str(path)
    with open(path) as stream:
        lines = stream.read().splitlines()
    rows = []
    names = None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if names is None:
            names = words
            continue
        if len(words) != len(names):
            raise RawError(f"{source}:{number}: {len(words)} fields, {len(names)} expected")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise RawError(f"{source}:{number}: not a number in '{line.strip()}'") from None
    if names is None:
        raise RawError(f"{source}: empty file")
    if not rows:
        raise RawError(f"{source}: no data rows")
    data = np.array(rows)
    return Waves(names, [data[:, k] for k in range(len(names))], source)
