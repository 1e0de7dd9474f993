"""Reader for ngspice raw files holding transient results."""

import numpy as np

HEADER_LINE_LIMIT = 40
REQUIRED_KEYS = ("Plotname", "Flags", "No. Variables", "No. Points")


class RawFileError(ValueError):
    """A raw file is missing, garbled, cut short or holds data we do not read."""


def read(path):
    """Return the vectors of the last plot in an ngspice raw file, keyed by name.

    Binary and ASCII files are read. Names are lower-cased as ngspice writes
    them (``time``, ``v(xpll.fb)``, ``i(vdd)``). A file with several plots (one
    ``write`` appended to another) gives its last plot, and the earlier ones
    are only checked for size. The last plot must hold real transient data,
    with time as its first vector and strictly increasing. Anything else
    raises RawFileError.
    """
    try:
        with open(path, "rb") as stream:
            content = stream.read()
    except OSError as error:
        raise RawFileError(f"{path}: cannot be read ({error.strerror})") from error

    plots = []
    position = 0
    while position < len(content):
        if plots and not content.startswith(b"Title:", position):
            raise RawFileError(
                f"{path}: {len(content) - position} bytes after plot {len(plots)} are not a new plot")
        header, position = _header(content, position, path)
        position = _skip_data(content, position, header, path)
        plots.append(header)
        position = _skip_blank(content, position)
    if not plots:
        raise RawFileError(f"{path}: the file is empty")

    return _vectors(content, plots[-1], path)


def _header(content, position, path):
    """Parse one plot's header starting at position, return it and the data offset."""
    fields = {}
    names = []
    line, position = _line(content, position, path)
    if not line.startswith("Title:"):
        raise RawFileError(f"{path}: expected a 'Title:' line, found {line[:40]!r}")

    # keyed lines
    for _ in range(HEADER_LINE_LIMIT):
        line, position = _line(content, position, path)
        if line.strip() == "Variables:":
            break
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{path}: garbled header line {line[:40]!r}")
        fields[key.strip()] = value.strip()
    else:
        raise RawFileError(f"{path}: no 'Variables:' line in the header")

    missing = [key for key in REQUIRED_KEYS if key not in fields]
    if missing:
        raise RawFileError(f"{path}: header lacks {', '.join(missing)}")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except ValueError:
        raise RawFileError(f"{path}: garbled variable or point count") from None
    if count < 1 or points < 0:
        raise RawFileError(f"{path}: {count} variables and {points} points make no plot")

    # variable list
    for index in range(count):
        line, position = _line(content, position, path)
        words = line.split()
        if len(words) < 3 or words[0] != str(index):
            raise RawFileError(f"{path}: garbled variable line {line[:40]!r}")
        names.append(words[1].lower())
    if len(set(names)) != len(names):
        raise RawFileError(f"{path}: a variable name appears twice")

    line, position = _line(content, position, path)
    section = line.strip()
    if section not in ("Values:", "Binary:"):
        raise RawFileError(f"{path}: expected 'Values:' or 'Binary:', found {line[:40]!r}")

    flags = fields["Flags"].lower().split()
    return {
        "names": names,
        "points": points,
        "complex": "complex" in flags,
        "binary": section == "Binary:",
        "start": position,
    }, position


def _line(content, position, path):
    end = content.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{path}: the header is cut short")
    try:
        text = content[position:end].decode("ascii")
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: binary bytes inside the header") from None
    return text.rstrip("\r"), end + 1


def _skip_blank(content, position):
    while position < len(content) and content[position:position + 1] in (b"\n", b"\r", b" ", b"\t"):
        position += 1
    return position


def _skip_data(content, position, header, path):
    """Return the offset just past a plot's data, checking that all of it is there."""
    values = header["points"] * len(header["names"])
    if header["binary"]:
        end = position + values * (16 if header["complex"] else 8)
        if end > len(content):
            raise RawFileError(
                f"{path}: binary data holds {len(content) - position} bytes, "
                f"the header promises {end - position}")
        header["end"] = end
        return end

    # An ASCII plot runs to the next title or to the end of the file.
    end = content.find(b"\nTitle:", position)
    end = len(content) if end < 0 else end + 1
    tokens = content[position:end].split()
    expected = header["points"] * (len(header["names"]) + 1)
    if len(tokens) < expected:
        raise RawFileError(f"{path}: ASCII data holds {len(tokens)} fields, the header promises {expected}")
    if len(tokens) > expected:
        raise RawFileError(
            f"{path}: ASCII data holds {len(tokens) - expected} fields more than the header promises")
    header["tokens"] = tokens
    header["end"] = end
    return end


def _vectors(content, header, path):
    names = header["names"]
    points = header["points"]
    if header["complex"]:
        raise RawFileError(f"{path}: the last plot holds complex data, which is not supported")
    if names[0] != "time":
        raise RawFileError(f"{path}: the last plot is not a transient (first vector {names[0]!r})")
    if points < 1:
        raise RawFileError(f"{path}: the last plot holds no points")

    if header["binary"]:
        table = np.frombuffer(content, dtype="<f8", count=points * len(names), offset=header["start"])
        table = table.reshape(points, len(names))
    else:
        try:
            table = np.array(header["tokens"], dtype=float).reshape(points, len(names) + 1)
        except ValueError:
            raise RawFileError(f"{path}: a field of the ASCII data is not a number") from None
        if not np.array_equal(table[:, 0], np.arange(points)):
            raise RawFileError(f"{path}: the ASCII point numbers are out of sequence")
        table = table[:, 1:]

    time = table[:, 0]
    if not np.all(np.isfinite(time)):
        raise RawFileError(f"{path}: time holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        step = int(np.flatnonzero(np.diff(time) <= 0)[0])
        raise RawFileError(f"{path}: time does not increase after point {step} ({time[step]:.6g} s)")

    return {name: table[:, index].copy() for index, name in enumerate(names)}
