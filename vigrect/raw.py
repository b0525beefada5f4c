"""Readers for ngspice raw files and wrdata tables."""

import re

import numpy as np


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

    def voltage(self, node):
        """Node voltage, with ground as zeros."""
        if node.lower() in GROUND:
            return np.zeros(len(self))
        return self[node]


# raw files

def _header(blob, start, source):
    fields = {}
    names = []
    position = start
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise RawError(f"{source}: header ends before the data")
        line = blob[position:end].decode("ascii", errors="replace").rstrip("\r")
        position = end + 1
        if line.strip() in ("Binary:", "Values:"):
            return fields, names, line.strip(), position
        if line.startswith("\t") or line.startswith(" "):
            if "variables" not in fields:
                raise RawError(f"{source}: stray line in header: {line.strip()}")
            parts = line.split()
            if len(parts) < 3 or parts[0] != str(len(names)):
                raise RawError(f"{source}: bad variable line: {line.strip()}")
            names.append(parts[1])
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawError(f"{source}: bad header line: {line.strip()}")
        fields[key.strip().lower()] = value.strip()


def _count(fields, key, source):
    try:
        count = int(fields[key])
    except (KeyError, ValueError):
        raise RawError(f"{source}: header has no valid '{key}'") from None
    if count <= 0:
        raise RawError(f"{source}: '{key}' is {count}")
    return count


def _ascii_values(blob, position, variables, points, source):
    data = np.empty((points, variables))
    row = 0
    index = 0
    while row < points:
        if position >= len(blob):
            raise RawError(f"{source}: {row} of {points} points")
        end = blob.find(b"\n", position)
        end = len(blob) if end < 0 else end
        line = blob[position:end].decode("ascii", errors="replace")
        position = end + 1
        words = line.split()
        if not words:
            continue
        if index == 0:
            if len(words) != 2 or words[0] != str(row):
                raise RawError(f"{source}: bad value line for point {row}: {line.strip()}")
            words = words[1:]
        elif len(words) != 1:
            raise RawError(f"{source}: bad value line for point {row}: {line.strip()}")
        try:
            data[row, index] = float(words[0])
        except ValueError:
            raise RawError(f"{source}: bad value at point {row}: {words[0]}") from None
        index += 1
        if index == variables:
            index = 0
            row += 1
    return data, min(position, len(blob))


def _plot(blob, start, source):
    fields, names, kind, position = _header(blob, start, source)
    if "complex" in fields.get("flags", "real").lower():
        raise RawError(f"{source}: complex data is not read")
    variables = _count(fields, "no. variables", source)
    points = _count(fields, "no. points", source)
    if len(names) != variables:
        raise RawError(f"{source}: {len(names)} variables listed of {variables}")
    if kind == "Binary:":
        size = variables * points * 8
        if len(blob) - position < size:
            raise RawError(f"{source}: binary data is cut short")
        data = np.frombuffer(blob, dtype="<f8", count=variables * points, offset=position)
        data = data.reshape(points, variables)
        end = position + size
    else:
        data, end = _ascii_values(blob, position, variables, points, source)
    columns = [data[:, k].copy() for k in range(variables)]
    return Waves(names, columns, source, fields.get("plotname", "")), end


def read_raw_plots(path):
    """Every plot of an ngspice raw file, binary or ASCII, real data only."""
    source = str(path)
    with open(path, "rb") as stream:
        blob = stream.read()
    plots = []
    position = 0
    while position < len(blob):
        if not blob[position:].strip():
            break
        if not blob.startswith(b"Title:", position):
            raise RawError(f"{source}: expected 'Title:' at byte {position}")
        waves, position = _plot(blob, position, source)
        plots.append(waves)
    if not plots:
        raise RawError(f"{source}: empty file")
    return plots


def read_raw(path):
    """First plot of an ngspice raw file."""
    return read_raw_plots(path)[0]


# wrdata tables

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
