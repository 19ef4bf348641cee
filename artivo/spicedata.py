import math
import subprocess
from pathlib import Path

import numpy as np

from artivo import MeasurementError


def numbers(path, rows, width, expected):
    """The rows (line number, fields) as a float array of the given width; every field finite."""
    data = np.empty((len(rows), width))
    for row, (number, fields) in enumerate(rows):
        if len(fields) != width:
            raise MeasurementError(f"{path}, line {number}: {len(fields)} columns, {expected} {width}")
        for column, field in enumerate(fields):
            try:
                value = float(field)
            except ValueError:
                raise MeasurementError(f"{path}, line {number}: '{field}' is not a number") from None
            if not math.isfinite(value):
                raise MeasurementError(f"{path}, line {number}: '{field}' is not a finite number")
            data[row, column] = value
    return data


def read_wrdata(path, names):
    """Read the vectors that ngspice's wrdata wrote, in the order given by names.

    wrdata writes one row per point and, for every vector, its own copy of the
    scale followed by the value: two columns for a real vector (time, value)
    and three for a complex one (frequency, real, imaginary). Both wr_vecnames
    and wr_singlescale must be left unset, and all vectors of one file must be
    of the same kind.

    Returns (scale, vectors), where vectors maps each name to a float array,
    or to a complex array when the file holds three columns per vector.
    """
    names = list(names)
    if not names or len(set(names)) != len(names):
        raise MeasurementError(f"{path}: vector names must be given once each, got {names}")

    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read the file ({error.strerror})") from error

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if fields:
            rows.append((number, fields))
    if not rows:
        raise MeasurementError(f"{path}: the file holds no data")

    # COLUMN LAYOUT
    width = len(rows[0][1])
    if width == 2 * len(names):
        columns = 2
    elif width == 3 * len(names):
        columns = 3
    else:
        count = len(names)
        raise MeasurementError(f"{path}: {width} columns, but {count} real vectors take {2 * count} "
                               f"and {count} complex vectors {3 * count}")

    data = numbers(path, rows, width, "expected")

    # SCALE AND VECTORS
    scale = data[:, 0]
    vectors = {}
    for index, name in enumerate(names):
        block = data[:, index * columns:(index + 1) * columns]
        if not np.array_equal(block[:, 0], scale):
            raise MeasurementError(f"{path}: the scale of vector '{name}' differs from the first vector's")
        vectors[name] = block[:, 1] if columns == 2 else block[:, 1] + 1j * block[:, 2]
    return scale, vectors


def nodeset_from_wrdata(path):
    """A .nodeset card for every node voltage of an operating point that ngspice wrote
    with 'set wr_vecnames' and 'wrdata FILE all'.

    An operating point has no scale, so wrdata pairs every vector with the first
    one: the header and the values come in pairs, of which the second is the
    vector. Branch currents and the simulator's own internal nodes (names with
    '#') are left out.
    """
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read the file ({error.strerror})") from error
    if len(lines) != 2 or len(lines[0]) != len(lines[1]) or len(lines[0]) % 2:
        raise MeasurementError(f"{path}: expected one header and one row of paired columns")

    kept = [(name, field) for name, field in zip(lines[0][1::2], lines[1][1::2])
            if "#" not in name and not name.startswith(("i(", "@"))]
    if not kept:
        raise MeasurementError(f"{path}: holds no node voltage")
    names, fields = zip(*kept)
    values = numbers(path, [(2, fields)], len(fields), "expected")[0]
    return ".nodeset " + "\n+ ".join(f"v({name})={value:.9g}" for name, value in zip(names, values))


def read_named_wrdata(path, names):
    """Read real vectors by name from a file that ngspice's wrdata wrote with
    'set wr_vecnames' (and wr_singlescale unset).

    The header names every column, and each vector follows its own copy of the
    scale. Returns (scale, vectors) as read_wrdata does.
    """
    try:
        lines = [(number, line.split()) for number, line in enumerate(Path(path).read_text().splitlines(), start=1)
                 if line.strip()]
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read the file ({error.strerror})") from error
    if len(lines) < 2:
        raise MeasurementError(f"{path}: expected a header of vector names and at least one row")

    # HEADER
    header = [name.lower() for name in lines[0][1]]
    if len(header) % 2:
        raise MeasurementError(f"{path}: the header holds {len(header)} names, not pairs of scale and vector")
    held = header[1::2]
    columns = {}
    for name in names:
        if name.lower() not in held:
            raise MeasurementError(f"{path}: no vector '{name}' (the file holds {', '.join(held)})")
        columns[name] = 2 * held.index(name.lower()) + 1

    data = numbers(path, lines[1:], len(header), "the header names")

    scale = data[:, 0]
    vectors = {}
    for name, column in columns.items():
        if not np.array_equal(data[:, column - 1], scale):
            raise MeasurementError(f"{path}: the scale of vector '{name}' differs from the first vector's")
        vectors[name] = data[:, column]
    return scale, vectors


def run_deck(folder, name, text):
    """Write NAME.sp into folder, run ngspice in batch mode there and keep NAME.log.

    Any line of the log that starts with 'error' or 'fatal', or a non-zero exit,
    fails the run. Returns the log.
    """
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    failed = [line.strip() for line in log.splitlines() if line.lstrip().lower().startswith(("error", "fatal"))]
    if done.returncode or failed:
        raise MeasurementError(f"ngspice failed in {name}: {failed[:2] or done.returncode}")
    return log
