import os
import re
from dataclasses import dataclass, field

import numpy as np


class RawFileError(Exception):
    pass


@dataclass
class Plot:
    title: str
    plotname: str
    flags: str
    names: list[str]
    types: list[str]
    data: np.ndarray  # points x variables, float64 or complex128
    source: str = ""
    header: dict[str, str] = field(default_factory=dict)

    @property
    def is_complex(self) -> bool:
        return np.iscomplexobj(self.data)

    @property
    def scale(self) -> np.ndarray:
        return self.data[:, 0]

    def __len__(self) -> int:
        return self.data.shape[0]

    def find(self, name: str) -> np.ndarray:
        """Vector by name, case-insensitive, with or without v() or i()."""
        wanted = _bare(name)
        hits = [index for index, stored in enumerate(self.names) if _bare(stored) == wanted]
        if not hits:
            raise RawFileError(
                f"{self.source}: no vector {name!r} in plot {self.plotname!r} "
                f"(has {', '.join(self.names)})"
            )
        if len(hits) > 1:
            spelled = ", ".join(self.names[index] for index in hits)
            raise RawFileError(f"{self.source}: vector {name!r} is ambiguous ({spelled})")
        return self.data[:, hits[0]]

    def has(self, name: str) -> bool:
        wanted = _bare(name)
        return any(_bare(stored) == wanted for stored in self.names)


def _bare(name: str) -> str:
    lowered = name.strip().lower()
    match = re.fullmatch(r"[vi]\((.*)\)", lowered)
    if match:
        lowered = match.group(1).strip()
    return lowered


def read(path: str | os.PathLike) -> list[Plot]:
    """Every plot of an ngspice raw file, binary or ascii."""
    label = os.fspath(path)
    try:
        with open(path, "rb") as stream:
            content = stream.read()
    except OSError as error:
        raise RawFileError(f"{label}: cannot read ({error.strerror})") from None

    if not content:
        raise RawFileError(f"{label}: empty file")

    plots = []
    position = 0
    while position < len(content):
        if content[position:].strip() == b"":
            break
        plot, position = _read_plot(content, position, label)
        plots.append(plot)
    return plots


def read_tran(path: str | os.PathLike) -> Plot:
    """The single transient plot of a raw file."""
    plots = [plot for plot in read(path) if plot.types[0].lower() == "time"]
    if len(plots) != 1:
        raise RawFileError(f"{os.fspath(path)}: expected one transient plot, found {len(plots)}")
    return plots[0]


# HEADER

def _read_line(content: bytes, position: int, label: str) -> tuple[str, int]:
    end = content.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{label}: truncated header")
    try:
        line = content[position:end].decode("ascii")
    except UnicodeDecodeError:
        raise RawFileError(f"{label}: garbled header at byte {position}") from None
    return line.rstrip("\r"), end + 1


def _read_plot(content: bytes, position: int, label: str) -> tuple[Plot, int]:
    header: dict[str, str] = {}
    names: list[str] = []
    types: list[str] = []

    # Blank lines separate the plots of an ascii file.
    while True:
        line, position = _read_line(content, position, label)
        if line.strip():
            break
    if not line.startswith("Title:"):
        raise RawFileError(f"{label}: not an ngspice raw file (starts with {line[:40]!r})")

    while True:
        key, separator, value = line.partition(":")
        key = key.strip()
        if key in ("Binary", "Values"):
            break
        if key == "Variables":
            count = _header_int(header, "No. Variables", label)
            for index in range(count):
                line, position = _read_line(content, position, label)
                fields = line.split()
                if len(fields) < 3 or fields[0] != str(index):
                    raise RawFileError(f"{label}: garbled variable line {line!r}")
                names.append(fields[1])
                types.append(fields[2])
        elif not separator:
            raise RawFileError(f"{label}: garbled header line {line!r}")
        else:
            header[key] = value.strip()
        line, position = _read_line(content, position, label)

    variables = _header_int(header, "No. Variables", label)
    points = _header_int(header, "No. Points", label)
    if len(names) != variables or variables < 1:
        raise RawFileError(f"{label}: header lists {len(names)} of {variables} variables")
    flags = header.get("Flags", "real").lower()
    if "complex" in flags:
        is_complex = True
    elif "real" in flags:
        is_complex = False
    else:
        raise RawFileError(f"{label}: unknown flags {flags!r}")

    if key == "Binary":
        data, position = _binary_values(content, position, points, variables, is_complex, label)
    else:
        data, position = _ascii_values(content, position, points, variables, is_complex, label)

    plot = Plot(
        title=header.get("Title", ""),
        plotname=header.get("Plotname", ""),
        flags=flags,
        names=names,
        types=types,
        data=data,
        source=label,
        header=header,
    )
    _check_values(plot)
    return plot, position


def _header_int(header: dict[str, str], key: str, label: str) -> int:
    if key not in header:
        raise RawFileError(f"{label}: header has no {key!r} line")
    try:
        return int(header[key])
    except ValueError:
        raise RawFileError(f"{label}: garbled {key!r} line ({header[key]!r})") from None


# VALUES

def _binary_values(content, position, points, variables, is_complex, label):
    width = 16 if is_complex else 8
    size = points * variables * width
    available = len(content) - position
    if available < size:
        whole = available // (variables * width)
        raise RawFileError(f"{label}: truncated, {whole} of {points} points")
    values = np.frombuffer(content, dtype="<f8", count=size // 8, offset=position)
    if is_complex:
        data = values.reshape(points, variables, 2)
        data = data[:, :, 0] + 1j * data[:, :, 1]
    else:
        data = values.reshape(points, variables).copy()
    position += size

    # Anything after the data must be another plot.
    rest = content[position:]
    if rest.strip() and not rest.lstrip().startswith(b"Title:"):
        raise RawFileError(f"{label}: {len(rest)} unexpected bytes after {points} points")
    return data, position


def _ascii_values(content, position, points, variables, is_complex, label):
    dtype = complex if is_complex else float
    data = np.empty((points, variables), dtype=dtype)
    for point in range(points):
        for variable in range(variables):
            if position >= len(content):
                raise RawFileError(f"{label}: truncated, {point} of {points} points")
            line, position = _ascii_line(content, position)
            if position > len(content):
                # A last line without its newline may have lost digits.
                raise RawFileError(f"{label}: truncated, {point} of {points} points")
            fields = line.split()
            if variable == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise RawFileError(f"{label}: garbled point {point} ({line.strip()!r})")
                text = fields[1]
            else:
                if len(fields) != 1:
                    raise RawFileError(f"{label}: garbled point {point} ({line.strip()!r})")
                text = fields[0]
            try:
                data[point, variable] = _ascii_number(text, is_complex)
            except ValueError:
                raise RawFileError(f"{label}: garbled value {text!r} at point {point}") from None
        while position < len(content):
            line, after = _ascii_line(content, position)
            if line.strip():
                break
            position = after
    return data, position


def _ascii_line(content: bytes, position: int) -> tuple[str, int]:
    end = content.find(b"\n", position)
    if end < 0:
        end = len(content)
    return content[position:end].decode("ascii", errors="replace"), end + 1


def _ascii_number(text: str, is_complex: bool):
    if not is_complex:
        return float(text)
    real, imaginary = text.split(",")
    return complex(float(real), float(imaginary))


# SANITY

def _check_values(plot: Plot) -> None:
    if len(plot) == 0:
        raise RawFileError(f"{plot.source}: plot {plot.plotname!r} has no points")
    if not np.all(np.isfinite(plot.data)):
        raise RawFileError(f"{plot.source}: plot {plot.plotname!r} holds non-finite values")

    # A garbled binary block shows up as a scale that runs backwards.
    scale = plot.scale.real
    if plot.types[0].lower() in ("time", "frequency") and np.any(np.diff(scale) < 0):
        raise RawFileError(f"{plot.source}: {plot.types[0]} scale is not monotonic")
