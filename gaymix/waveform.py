from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def _header(path, lines):
    if not lines:
        raise WaveformError(f"{path}: file is empty")
    header = lines[0].split()
    try:
        float(header[0])
    except ValueError:
        return [name.lower() for name in header]
    raise WaveformError(f"{path}: no header line of vector names (write it with 'set wr_vecnames')")


def _columns(path, header, complex_columns):
    """Map each vector name to its column or (real, imaginary) column pair."""
    columns = {}
    if complex_columns:
        rest = header[1:]
        if len(rest) % 2 or any(rest[i] != rest[i + 1] for i in range(0, len(rest), 2)):
            raise WaveformError(f"{path}: complex columns must come as repeated name pairs, header is {header}")
        for i in range(0, len(rest), 2):
            if rest[i] in columns or rest[i] == header[0]:
                raise WaveformError(f"{path}: vector '{rest[i]}' appears twice")
            columns[rest[i]] = (i + 1, i + 2)
        return columns

    for i, name in enumerate(header[1:], start=1):
        if name in columns or name == header[0]:
            raise WaveformError(
                f"{path}: column '{name}' appears twice; complex .ac data needs complex_columns=True "
                "and the file must be written with 'set wr_singlescale'"
            )
        columns[name] = i
    return columns


def _numbers(path, rows, width):
    for number, fields in rows:
        if len(fields) != width:
            raise WaveformError(f"{path}: line {number} has {len(fields)} fields, the header names {width}")
    try:
        table = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        table = None

    # Locate the bad field only on failure, to keep large files fast
    if table is None:
        for number, fields in rows:
            for field in fields:
                try:
                    float(field)
                except ValueError:
                    raise WaveformError(f"{path}: line {number} has a non-numeric field '{field}'") from None
        raise WaveformError(f"{path}: unreadable numbers")

    bad = np.argwhere(~np.isfinite(table))
    if len(bad):
        row = rows[bad[0][0]][0]
        raise WaveformError(f"{path}: line {row} holds a non-finite value")
    return table


def read_table(path, names, complex_columns=False):
    """Read named vectors from an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    The scale column comes back under its own header name ('time' or 'frequency') as well as
    the names asked for, each under the caller's spelling.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise WaveformError(f"{path}: cannot read ({error.strerror or error})") from None

    lines = [(number, line) for number, line in enumerate(text.splitlines(), start=1) if line.strip()]
    header = _header(path, [line for _, line in lines])
    columns = _columns(path, header, complex_columns)
    rows = [(number, line.split()) for number, line in lines[1:]]
    if len(rows) < 2:
        raise WaveformError(f"{path}: {len(rows)} data rows, need at least 2")
    table = _numbers(path, rows, len(header))

    scale = table[:, 0]
    step = np.diff(scale)
    if np.any(step <= 0):
        row = rows[int(np.argmax(step <= 0)) + 1][0]
        raise WaveformError(f"{path}: {header[0]} does not increase at line {row}")

    # Pick columns
    result = {header[0]: scale}
    for name in names:
        key = name.lower()
        if key == header[0]:
            result[name] = scale
            continue
        if key not in columns:
            raise WaveformError(f"{path}: no column '{name}', header has {header}")
        index = columns[key]
        if complex_columns:
            result[name] = table[:, index[0]] + 1j * table[:, index[1]]
        else:
            result[name] = table[:, index]
    return result
