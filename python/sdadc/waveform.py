import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _column(header, name, path):
    # Decks write either the bare vector name or v(name)
    for candidate in (name, f"v({name})"):
        hits = [index for index, title in enumerate(header) if title == candidate]
        if len(hits) > 1:
            raise WaveformError(f"{path}: column {candidate} appears {len(hits)} times")
        if hits:
            return hits[0]
    raise WaveformError(f"{path}: no column {name} (columns: {' '.join(header)})")


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    The first column comes back as "time" whatever its title.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise WaveformError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: unreadable ({error})") from None

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines:
        raise WaveformError(f"{path}: empty file")

    header = lines[0][1]
    if _is_number(header[0]):
        raise WaveformError(f"{path}: no header line of vector names")
    indices = [_column(header, name, path) for name in names]
    if len(lines) < 2:
        raise WaveformError(f"{path}: no data rows")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise WaveformError(
                f"{path}, line {number}: {len(fields)} fields, {len(header)} expected")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}, line {number}: not a number") from None
        if not all(math.isfinite(value) for value in row):
            raise WaveformError(f"{path}, line {number}: not a finite number")
        rows.append(row)

    data = np.array(rows)
    time = data[:, 0]
    backwards = np.flatnonzero(np.diff(time) < 0)
    if backwards.size:
        raise WaveformError(f"{path}, line {lines[backwards[0] + 2][0]}: time goes backwards")

    columns = {"time": time}
    for name, index in zip(names, indices):
        columns[name] = data[:, index]
    return columns
