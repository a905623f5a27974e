"""Waveforms from ngspice: read `wrdata` files, find level crossings, sample at given times.

ngspice's `wrdata FILE v1 v2 ...` writes one row a time point in one of two layouts:

- pairs (the default): `scale v1 scale v2 ...`, the scale repeated before every vector;
- single scale (`set wr_singlescale`): `scale v1 v2 ...`.

With `set wr_vecnames` the first line names the columns (`time v(a) time v(b)` or
`time v(a) v(b)`); without it the caller names the vectors. A complex vector (AC analysis) is
written as two columns under one name, which this reader refuses: write `real(v(x))` and
`imag(v(x))` as two vectors instead. A single-scale file with a column equal to the scale is
refused too: it is a pairs file read with the wrong number of names. Anything that is not one of the two layouts raises
ValueError, as do empty files, ragged rows, text in the numbers and non-finite values.
"""
import numpy as np


def _vector(x, name):
    """x as a 1-D float array that is non-empty and finite, or ValueError."""
    try:
        a = np.asarray(x, dtype=float)
    except (TypeError, ValueError) as err:
        raise ValueError(f"{name}: not numbers ({err})") from None
    if a.ndim != 1:
        raise ValueError(f"{name}: expected a 1-D array, got shape {a.shape}")
    if a.size == 0:
        raise ValueError(f"{name}: empty")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name}: holds NaN or infinity")
    return a


def _number(x, name):
    """x as a finite float, or ValueError."""
    try:
        value = float(x)
    except (TypeError, ValueError):
        raise ValueError(f"{name}: not a number ({x!r})") from None
    if not np.isfinite(value):
        raise ValueError(f"{name}: not finite")
    return value


def _waveform(t, v):
    """t, v checked as one waveform: same length, at least two points, t non-decreasing and spanning time."""
    t = _vector(t, "t")
    v = _vector(v, "v")
    if t.size != v.size:
        raise ValueError(f"t and v differ in length ({t.size} and {v.size})")
    if t.size < 2:
        raise ValueError("a waveform needs at least two points")
    if np.any(np.diff(t) < 0):
        raise ValueError("t must not decrease")
    if t[-1] <= t[0]:
        raise ValueError("t spans no time")
    return t, v


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path, names=None):
    """Read an ngspice `wrdata` file; return (scale, {name: values}).

    `names` lists the vectors in file order; it is required when the file has no header line and,
    when given with a header, must match the header's vector names.
    """
    try:
        with open(path, encoding="ascii") as handle:
            lines = [line.split() for line in handle if line.strip()]
    except (OSError, TypeError) as err:
        raise ValueError(f"{path}: cannot read ({err})") from err
    if not lines:
        raise ValueError(f"{path}: empty file")
    header = None
    if not all(_is_number(token) for token in lines[0]):
        header, lines = lines[0], lines[1:]
    if not lines:
        raise ValueError(f"{path}: no data rows")
    width = len(lines[0])
    rows = []
    for number, tokens in enumerate(lines, start=2 if header else 1):
        if len(tokens) != width:
            raise ValueError(f"{path}: row {number} has {len(tokens)} columns, the first row {width}")
        try:
            rows.append([float(token) for token in tokens])
        except ValueError:
            raise ValueError(f"{path}: row {number} holds text where numbers belong") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: holds NaN or infinity")
    if width < 2:
        raise ValueError(f"{path}: needs a scale column and at least one vector")

    if header is not None:
        if len(header) != width:
            raise ValueError(f"{path}: header names {len(header)} columns, rows hold {width}")
        scale_name = header[0]
        if scale_name in header[1:] and width > 2:
            pairs = header[0::2] == [scale_name] * (width // 2) and width % 2 == 0
            if not pairs:
                raise ValueError(f"{path}: header is neither `scale v1 scale v2 ...` nor `scale v1 v2 ...`")
            found = header[1::2]
        else:
            pairs = False
            found = header[1:]
        if len(set(found)) != len(found):
            raise ValueError(f"{path}: a name appears twice in the header (a complex vector?)")
        if names is not None and list(names) != found:
            raise ValueError(f"{path}: header names {found}, caller expected {list(names)}")
        names = found
    else:
        if names is None:
            raise ValueError(f"{path}: no header line (set wr_vecnames), so the caller must name the vectors")
        names = list(names)
        if not names or len(set(names)) != len(names):
            raise ValueError("names: empty or repeated")
        if width == len(names) + 1:
            pairs = False
        elif width == 2 * len(names):
            pairs = True
        else:
            raise ValueError(f"{path}: {width} columns fit neither layout for {len(names)} vectors")

    if pairs:
        for k in range(2, width, 2):
            if not np.array_equal(data[:, k], data[:, 0]):
                raise ValueError(f"{path}: scale column {k + 1} differs from column 1")
        columns = data[:, 1::2]
    else:
        columns = data[:, 1:]
        for k in range(1, width):
            if width > 2 and np.array_equal(data[:, k], data[:, 0]):
                raise ValueError(f"{path}: column {k + 1} repeats the scale: pairs layout read as single?")
    scale = data[:, 0]
    if scale.size < 2 or np.any(np.diff(scale) < 0):
        raise ValueError(f"{path}: the scale column must hold at least two non-decreasing points")
    return scale, {name: columns[:, k].copy() for k, name in enumerate(names)}


def crossings(t, v, level, edge="rise"):
    """Times where v crosses `level` going up (edge="rise") or down (edge="fall").

    A rising crossing lies between samples i and i+1 with v[i] < level <= v[i+1] (falling:
    v[i] > level >= v[i+1]); its time is interpolated linearly between the two samples.
    """
    t, v = _waveform(t, v)
    level = _number(level, "level")
    a, b = v[:-1], v[1:]
    if edge == "rise":
        i = np.nonzero((a < level) & (level <= b))[0]
    elif edge == "fall":
        i = np.nonzero((a > level) & (level >= b))[0]
    else:
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def sample(t, v, times):
    """v at `times` by linear interpolation; a time outside the waveform raises."""
    t, v = _waveform(t, v)
    try:
        times = np.asarray(times, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("times: not numbers") from None
    if times.size == 0:
        raise ValueError("times: empty")
    if times.ndim > 1 or not np.all(np.isfinite(times)):
        raise ValueError("times: must be finite, a scalar or a 1-D array")
    if np.any(times < t[0]) or np.any(times > t[-1]):
        raise ValueError(f"times outside the waveform [{t[0]:.6g}, {t[-1]:.6g}]")
    return np.interp(times, t, v)
