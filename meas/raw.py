from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


class RawPlot:
    """One plot of a raw file. Variables are looked up by name, ignoring case."""

    def __init__(self, path, title, plotname, flags, names, types, data):
        self.path = path
        self.title = title
        self.plotname = plotname
        self.flags = flags
        self.names = names
        self.types = types
        self._data = data
        self._index = {}
        for index, name in enumerate(names):
            self._index.setdefault(name.lower(), index)

    def __len__(self):
        return self._data.shape[0]

    def __contains__(self, name):
        return name.lower() in self._index

    def __getitem__(self, name):
        index = self._index.get(name.lower())
        if index is None:
            raise RawError(
                f"{self.path}: no variable {name!r} in plot {self.plotname!r} "
                f"(it has {', '.join(self.names)})"
            )
        return self._data[:, index].copy()

    def row(self, point):
        """Every variable's value at one point, in the order of names (names may repeat)."""
        return self._data[point].copy()


def read_raw(path, plot=None):
    """Read the first plot of an ngspice raw file, or the plot whose Plotname is plot."""
    path = Path(path)
    try:
        content = path.read_bytes()
    except FileNotFoundError:
        raise RawError(f"{path}: no such file") from None
    except OSError as error:
        raise RawError(f"{path}: cannot read ({error.strerror})") from None

    reader = _Reader(path, content)
    found = []
    while True:
        header = reader.header()
        if header is None:
            break
        data = reader.values(header)
        if plot is None or header["plotname"].lower() == plot.lower():
            return RawPlot(
                path, header["title"], header["plotname"], header["flags"],
                header["names"], header["types"], data,
            )
        found.append(header["plotname"])

    if not found:
        raise RawError(f"{path}: no plot in file (empty or not a raw file)")
    raise RawError(f"{path}: no plot named {plot!r} (found {', '.join(map(repr, found))})")


def write_raw(path, plotname, columns, title="", binary=False):
    """Write one plot in ngspice's raw format; columns maps names to equal-length arrays."""
    names = list(columns)
    arrays = [np.asarray(columns[name]) for name in names]
    complex_data = any(np.iscomplexobj(array) for array in arrays)
    dtype = complex if complex_data else float
    data = np.column_stack([array.astype(dtype) for array in arrays])

    lines = [
        f"Title: {title}",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if complex_data else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {data.shape[0]}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        lines.append(f"\t{index}\t{name}\t{_variable_type(name)}")

    if binary:
        lines.append("Binary:")
        block = data.view(np.float64) if complex_data else data
        body = np.ascontiguousarray(block, dtype="<f8").tobytes()
    else:
        lines.append("Values:")
        rows = []
        for point, row in enumerate(data):
            for index, value in enumerate(row):
                if complex_data:
                    text = f"{value.real:.15e},{value.imag:.15e}"
                else:
                    text = f"{value:.15e}"
                rows.append(f" {point}\t{text}" if index == 0 else f"\t{text}")
            rows.append("")
        body = ("\n".join(rows) + "\n").encode("ascii")

    Path(path).write_bytes(("\n".join(lines) + "\n").encode("ascii") + body)


def _is_header_line(text):
    key, colon, _ = text.partition(":")
    return bool(colon) and key.strip().lower() in ("title", "date", "plotname", "command")


def _variable_type(name):
    lower = name.lower()
    if lower in ("time", "frequency"):
        return lower
    if lower.startswith("i(") or lower.endswith("#branch"):
        return "current"
    return "voltage"


class _Reader:
    def __init__(self, path, content):
        self.path = path
        self.content = content
        self.position = 0

    def fail(self, message):
        raise RawError(f"{self.path}: {message}")

    def line(self):
        if self.position >= len(self.content):
            return None
        end = self.content.find(b"\n", self.position)
        if end < 0:
            end = len(self.content)
        text = self.content[self.position:end].decode("latin-1").rstrip("\r")
        self.position = end + 1
        return text

    def header(self):
        fields = {}
        variables = None
        while True:
            text = self.line()
            if text is None:
                if fields or variables is not None:
                    self.fail("header ends before its Values or Binary line")
                return None
            if not text.strip():
                continue
            key, colon, value = text.partition(":")
            if not colon:
                self.fail(f"unexpected line {text.strip()!r} in header")
            key = key.strip().lower()
            value = value.strip()

            if key == "variables":
                variables = [value] if value else []
                while True:
                    text = self.line()
                    if text is None:
                        self.fail("header ends inside the Variables list")
                    marker = text.strip().lower()
                    if marker.startswith(("values:", "binary:")):
                        break
                    if text.strip():
                        variables.append(text)
                key = marker.partition(":")[0]

            if key in ("values", "binary"):
                return self.finish(fields, variables, key == "binary")
            fields[key] = value

    def finish(self, fields, variables, binary):
        plotname = fields.get("plotname", "")
        if "no. variables" not in fields:
            self.fail(f"plot {plotname!r} has no 'No. Variables' line")
        if "no. points" not in fields:
            self.fail(f"plot {plotname!r} has no 'No. Points' line")
        count = self.count(fields, "no. variables", "No. Variables")
        points = self.count(fields, "no. points", "No. Points")
        if count < 1:
            self.fail(f"plot {plotname!r} has No. Variables {count}")
        if variables is None:
            self.fail(f"plot {plotname!r} has no Variables list")

        names, types = [], []
        for index, text in enumerate(variables):
            tokens = text.split()
            if len(tokens) < 2 or tokens[0] != str(index):
                self.fail(f"plot {plotname!r}: bad variable line {text.strip()!r}")
            names.append(tokens[1])
            types.append(tokens[2] if len(tokens) > 2 else "")
        if len(names) != count:
            self.fail(
                f"plot {plotname!r} lists {len(names)} variables but No. Variables is {count}"
            )

        flags = fields.get("flags", "real").lower().split()
        if "complex" in flags:
            kind = "complex"
        elif "real" in flags or not flags:
            kind = "real"
        else:
            self.fail(f"plot {plotname!r} has unknown Flags {fields['flags']!r}")

        return {
            "title": fields.get("title", ""),
            "plotname": plotname,
            "flags": kind,
            "names": names,
            "types": types,
            "points": points,
            "binary": binary,
        }

    def count(self, fields, key, label):
        text = fields[key]
        try:
            value = int(text)
        except ValueError:
            self.fail(f"{label} is not a number: {text!r}")
        if value < 0:
            self.fail(f"{label} is negative: {value}")
        return value

    def values(self, header):
        if header["binary"]:
            data = self.binary_values(header)
        else:
            data = self.ascii_values(header)

        # a wrong No. Points would otherwise pass unseen whenever more follows
        rest = self.content[self.position:self.position + 200].lstrip(b" \t\r\n")
        if rest and not _is_header_line(rest.decode("latin-1")):
            self.fail(
                f"plot {header['plotname']!r}: data goes on past the "
                f"{header['points']} points that No. Points gives"
            )
        return data

    def binary_values(self, header):
        count, points = len(header["names"]), header["points"]
        width = 2 if header["flags"] == "complex" else 1
        size = points * count * width * 8
        block = self.content[self.position:self.position + size]
        if len(block) < size:
            whole = len(block) // (count * width * 8)
            self.fail(
                f"binary block of plot {header['plotname']!r} is cut: "
                f"{len(block)} of {size} bytes ({whole} of {points} points)"
            )
        self.position += size

        # ngspice writes host byte order, and every host here is little-endian
        numbers = np.frombuffer(block, dtype="<f8").astype(float)
        if width == 2:
            numbers = numbers[0::2] + 1j * numbers[1::2]
        return numbers.reshape(points, count)

    def ascii_values(self, header):
        names, points = header["names"], header["points"]
        complex_data = header["flags"] == "complex"
        data = np.zeros((points, len(names)), dtype=complex if complex_data else float)

        for point in range(points):
            for index, name in enumerate(names):
                text = self.line()
                while text is not None and not text.strip():
                    text = self.line()
                if text is None or (index == 0 and _is_header_line(text)):
                    self.fail(
                        f"plot {header['plotname']!r} is truncated: "
                        f"{point} of {points} points"
                    )
                tokens = text.split()
                if index == 0:
                    if len(tokens) != 2 or tokens[0] != str(point):
                        self.fail(
                            f"plot {header['plotname']!r}: expected point {point}, "
                            f"found {text.strip()!r}"
                        )
                    token = tokens[1]
                elif len(tokens) == 1:
                    token = tokens[0]
                else:
                    self.fail(
                        f"plot {header['plotname']!r}, point {point}: expected a value "
                        f"of {name}, found {text.strip()!r}"
                    )
                data[point, index] = self.number(token, complex_data, point, name)
        return data

    def number(self, token, complex_data, point, name):
        try:
            if complex_data:
                real, imag = token.split(",")
                return complex(float(real), float(imag))
            return float(token)
        except ValueError:
            self.fail(f"point {point}, variable {name}: bad value {token!r}")
