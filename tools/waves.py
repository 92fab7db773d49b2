"""Waveforms from ngspice's wrdata files."""
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    pass


def checked(t, v, error=WaveError):
    """Float copies of t and v, after the checks every measurement needs."""
    t = np.array(t, dtype=float)
    v = np.array(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or len(t) != len(v):
        raise error(f"time and value must be 1-D and of one length, got {t.shape} and {v.shape}")
    if len(t) < 2:
        raise error(f"a waveform needs at least 2 points, got {len(t)}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise error("waveform holds NaN or inf")
    if np.any(np.diff(t) <= 0):
        step = int(np.flatnonzero(np.diff(t) <= 0)[0])
        raise error(f"time does not increase at point {step + 1} ({t[step]:.6g} then {t[step + 1]:.6g})")
    return t, v


def load(path, names):
    """Reads a wrdata file of the vectors NAMES and returns (t, {name: values}).

    wrdata writes a time column before every vector, so N vectors give 2N columns. Every
    time column must match the first."""
    if isinstance(names, str):
        names = [names]
    names = list(names)
    if not names or len(set(names)) != len(names):
        raise WaveError(f"need distinct vector names, got {names}")

    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise WaveError(f"cannot read {path}: {error}") from None

    rows = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if len(rows) < 2:
        raise WaveError(f"{path} has {len(rows)} data lines, need at least 2")

    # parse
    columns = 2 * len(names)
    data = np.empty((len(rows), columns))
    for row, (number, line) in enumerate(rows):
        fields = line.split()
        if len(fields) != columns:
            raise WaveError(f"{path}:{number}: {len(fields)} columns, expected {columns} "
                            f"for {len(names)} vectors")
        try:
            data[row] = [float(field) for field in fields]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not np.all(np.isfinite(data[row])):
            raise WaveError(f"{path}:{number}: NaN or inf in {line.strip()!r}")

    # time columns
    time = data[:, 0]
    for index in range(1, len(names)):
        if np.any(data[:, 2 * index] != time):
            raise WaveError(f"{path}: time column of {names[index]} differs from the first")
    checked(time, data[:, 1], lambda message: WaveError(f"{path}: {message}"))

    return time.copy(), {name: data[:, 2 * index + 1].copy() for index, name in enumerate(names)}
