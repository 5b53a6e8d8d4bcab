# ----------------------------------------------------------------------------
# raw.py  Strict reader for ngspice ASCII raw files
# ----------------------------------------------------------------------------
"""Read the ASCII raw files that the benches write with `write`."""

from pathlib import Path


class RawError(ValueError):
    """A raw file that is missing, cut short or garbled."""


class Plot:
    """One analysis: its name, its vectors by lower-case name, real or complex."""

    def __init__(self, name, names, columns):
        self.name = name
        self.names = names
        self.vectors = {key.lower(): column for key, column in zip(names, columns)}

    def _key(self, key):
        """The stored name of a vector. ngspice writes a vector made by let
        with its type around the name, v(name) or i(name), so a bare name
        also finds exactly one of those."""
        key = key.lower()
        if key in self.vectors:
            return key
        typed = [name for name in (f"v({key})", f"i({key})") if name in self.vectors]
        if len(typed) == 1:
            return typed[0]
        if typed:
            raise RawError(f"plot {self.name!r} has both v({key}) and i({key})")
        raise RawError(f"plot {self.name!r} has no vector {key!r}")

    def __getitem__(self, key):
        return self.vectors[self._key(key)]

    def __contains__(self, key):
        try:
            self._key(key)
        except RawError:
            return False
        return True

    def __len__(self):
        return len(next(iter(self.vectors.values()))) if self.vectors else 0


def _number(text, complex_values, where):
    try:
        if complex_values:
            real, imaginary = text.split(",")
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise RawError(f"{where}: {text!r} is not a number") from None


def read(path):
    """Every plot in the file, in order. Raises RawError on anything unexpected."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    lines = path.read_text(errors="replace").splitlines()
    plots, index = [], 0
    while index < len(lines):
        if not lines[index].strip():
            index += 1
            continue
        header = {}
        while index < len(lines) and not lines[index].startswith("Variables:"):
            key, _, value = lines[index].partition(":")
            header[key.strip().lower()] = value.strip()
            index += 1
        if index >= len(lines):
            raise RawError(f"{path}: header without a Variables section")
        try:
            count = int(header["no. variables"])
            points = int(header["no. points"])
        except (KeyError, ValueError):
            raise RawError(f"{path}: header lacks the variable or point count") from None
        complex_values = "complex" in header.get("flags", "")
        names = []
        for line in lines[index + 1:index + 1 + count]:
            words = line.split()
            if len(words) < 2:
                raise RawError(f"{path}: garbled variable line {line!r}")
            names.append(words[1])
        index += 1 + count
        if len(names) != count or index >= len(lines) or not lines[index].startswith("Values:"):
            raise RawError(f"{path}: cut short in the variable list")
        index += 1
        values = []
        while index < len(lines) and len(values) < points * count:
            words = lines[index].split()
            index += 1
            if not words:
                continue
            if len(values) % count == 0:
                if len(words) != 2 or not words[0].isdigit():
                    raise RawError(f"{path}: garbled point line {lines[index - 1]!r}")
                words = words[1:]
            if len(words) != 1:
                raise RawError(f"{path}: garbled value line {lines[index - 1]!r}")
            values.append(_number(words[0], complex_values, path))
        if len(values) != points * count:
            raise RawError(f"{path}: {len(values)} values where {points * count} were announced")
        columns = [values[column::count] for column in range(count)]
        plots.append(Plot(header.get("plotname", "?"), names, columns))
    if not plots:
        raise RawError(f"{path}: no plot in the file")
    return plots


def only(path):
    """The single plot of a file that must hold exactly one."""
    plots = read(path)
    if len(plots) != 1:
        raise RawError(f"{path}: {len(plots)} plots where one was expected")
    return plots[0]
