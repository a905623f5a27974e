"""Training runs of the model with the logic (model/tb_train.sv), and what the benches take from
them: the codes the logic found, where the loop locked, its dither and the bits it received.

The interpolator code is a phase modulo 128 outside the interpolator (LR-8): its mean and
dither are circular, never arithmetic.
"""
from pathlib import Path

import numpy as np

from rx16 import model_run
from rx16.prbs import prbs7

UI = 62.5e-12
PERIOD = 2 * UI
CODES = 128                      # interpolator codes a period
LAST = 64                        # cycles whose mean code the lane takes (DR-9)
SLICERS = ["dhe", "dle", "ee", "dho", "dlo", "eo"]
TRACE = ["t", "state", "pc", "code_u", *SLICERS, "dlev", "h1", "mode"]
LOCKED = 3                       # the sequencer's locked state


class TrainingRefused(model_run.ModelRunError):
    """A training run that flagged or never locked: it gives no figure and no codes (DR-5)."""


def run(binary, folder, tstop=22e-6, after=1e-6, shift=0.0, pk=None, noise=0.0, ppm=0.0, sj_ui=0.0,
        sj_hz=0.0, lossy=False, every=8):
    """One training run from reset in `folder`: the printed figures ({name: value}) and the trace.
    It ends `after` past the lock, 1 us past a flag, or at `tstop`."""
    args = [f"+tstop={tstop:.6e}", f"+after={after:.6e}", f"+shift={shift:.6e}", f"+noise={noise:.6e}",
            f"+ppm={ppm:.6e}", f"+sj_ui={sj_ui:.6e}", f"+sj_hz={sj_hz:.6e}", f"+every={int(every)}"]
    args += [f"+pk={int(pk)}"] if pk is not None else []
    args += ["+lossy"] if lossy else []
    values, fails = model_run.parse_run(model_run.run(binary, folder, args))
    if fails:
        raise model_run.ModelRunError("training run: " + "; ".join(fails))
    return values, read_trace(Path(folder) / "trace.txt")


def judge(values):
    """The time to locked (us), from reset, of a run that locked with no flag and was still locked
    at its end; TrainingRefused otherwise (DR-5: a flagged or unlocked run gives no figure)."""
    locked_us, flag, locked, state = model_run.need(values, "locked_us", "flag", "locked", "state")
    if flag:
        raise TrainingRefused(f"training flagged (too lossy {values.get('flag_lossy', '?'):g}, trim "
                              f"{values.get('flag_trim', '?'):g}) at {values.get('flag_us', float('nan')):.2f} us")
    if locked_us <= 0 or not locked or state != LOCKED:
        raise TrainingRefused(f"training never locked, or lost its lock (state {state:g} at the end)")
    return locked_us


def read_trace(path):
    """The trace's columns as arrays {name: values} (TRACE), in time order; ModelRunError when
    the file is missing, a row is garbled, the end mark is missing or no row is there."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise model_run.ModelRunError(f"no trace: {error}") from None
    rows, ended = [], False
    for line in lines:
        if line.startswith("# end"):
            ended = True
            continue
        if line.startswith("#"):
            continue
        parts = line.split()
        try:
            if len(parts) != len(TRACE) or ended:
                raise ValueError
            rows.append([float(parts[0])] + [int(x) for x in parts[1:]])
        except ValueError:
            raise model_run.ModelRunError(f"{path}: garbled trace row {line!r}") from None
    if not ended or not rows:
        raise model_run.ModelRunError(f"{path}: the trace is empty or did not end")
    data = np.array(rows, dtype=float)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise model_run.ModelRunError(f"{path}: the trace's times do not rise")
    return {name: data[:, i] for i, name in enumerate(TRACE)}


def circular_mean(codes, n=CODES):
    """The mean of codes taken as phases on a circle of n codes, in [0, n): codes 127 and 0 lie one
    code apart, so 48 at 127 and 16 at 0 give 127.25, where the plain mean gives 95.25 (LR-8)."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size == 0 or not np.all(np.isfinite(codes)):
        raise ValueError("circular mean: no codes, or a code that is not finite")
    z = np.mean(np.exp(2j * np.pi * codes / n))
    if abs(z) < 1e-9:
        raise ValueError("circular mean: the codes spread evenly round the circle: no mean")
    return float(np.angle(z) / (2 * np.pi) * n % n)


def circular_offset(a, b, n=CODES):
    """a - b on the circle of n codes, in [-n/2, n/2)."""
    return (np.asarray(a, dtype=float) - b + n / 2) % n - n / 2


def dither(codes, n=CODES):
    """The largest departure of the codes from their circular mean, in codes (the +-dither)."""
    return float(np.max(np.abs(circular_offset(codes, circular_mean(codes, n), n))))


def lane_codes(trace, last=LAST):
    """The codes the logic found, from the last `last` cycles of a trace, all after the lock:
    pc the circular mean (rounded, with the mean and dither beside it), each data slicer's code
    its mean, each error slicer's at dLev + h1 (mode 0's code; in mode 1 the pins are at
    dLev - h1, so 2 h1 is added back), rounded; dLev and h1 (codes) their means."""
    state = trace["state"]
    if state.size < last or np.any(state[-last:] != LOCKED):
        raise TrainingRefused(f"the trace's last {last} cycles are not all locked")
    tail = {k: v[-last:] for k, v in trace.items()}
    mean = circular_mean(tail["pc"])
    out = {"pc": int(round(mean)) % CODES, "pc_mean": mean, "pc_dither": dither(tail["pc"]),
           "dlev": float(np.mean(tail["dlev"])), "h1": float(np.mean(tail["h1"]))}
    for name in ("dhe", "dle", "dho", "dlo"):
        out[name] = int(round(float(np.mean(tail[name]))))
    for name in ("ee", "eo"):
        plus = tail[name] + np.where(tail["mode"] == 1, 2 * tail["h1"], 0)
        out[name] = int(round(float(np.mean(plus))))
    for name in SLICERS:
        if not 0 <= out[name] <= 511:
            raise ValueError(f"code {name} = {out[name]} is outside the DAC")
    return out


def dac_threshold(dac, code):
    """The slicer's threshold at a code (V): the model's DAC table ({codes, v}: the ladder's
    operating point through two bisected thresholds, rx16/charz.py) interpolated, as the slicer
    model takes it."""
    return float(np.interp(code, dac["codes"], dac["v"]))


def sample_instant(pi, tx_t0, code, shift=0.0):
    """When the even T/H samples at an interpolator code, after a bit's launch, modulo one UI, as
    the front end deck's clocks would put it (the instants of its pulse table): ck0's fall at the
    code (the code table, one period over 128 codes) plus the T/Hs' shift on the lane's clocks.
    pi: the model's parameters' "pi" (t_ref, codes, phases, shift_e)."""
    turns, c = divmod(float(code), CODES)
    phase = float(np.interp(c, pi["codes"], pi["phases"])) + turns * PERIOD
    return (pi["t_ref"] + phase + pi["shift_e"] - tx_t0 - shift) % UI


def offset_ui(instant, target):
    """instant - target modulo one UI, in UI within [-0.5, 0.5): negative is earlier."""
    return float((instant - target) / UI + 0.5) % 1.0 - 0.5


def pulse_peak(taus, h0):
    """The instant of the largest main cursor, h0 against the sampling instant (a cubic spline
    through the table's points, searched on a 0.05 ps grid)."""
    from scipy.interpolate import CubicSpline
    taus, h0 = np.asarray(taus, dtype=float), np.asarray(h0, dtype=float)
    if taus.ndim != 1 or taus.size != h0.size or taus.size < 4 or np.any(np.diff(taus) <= 0):
        raise ValueError("pulse peak: the instants must rise strictly, with one h0 each, four at least")
    if not np.all(np.isfinite(h0)):
        raise ValueError("pulse peak: h0 not finite")
    grid = np.arange(taus[0], taus[-1], 0.05e-12)
    fine = CubicSpline(taus, h0)(grid)
    return float(grid[int(np.argmax(fine))])


def periodic_errors(received, period=None):
    """Bit errors of a received stream against the repeating PRBS7 sent (period 127 from its
    seed), at the one alignment that leaves the fewest: (errors, bits compared, alignment). A bit
    slipped part-way shows as errors on about half the bits after it, never as a new alignment."""
    received = np.asarray(received)
    period = np.asarray(prbs7(127) if period is None else period)
    if received.ndim != 1 or received.size < 2 * period.size or set(np.unique(received)) - {0, 1}:
        raise ValueError("periodic errors: at least two periods of 0/1 bits are needed")
    k = np.arange(received.size)
    counts = [int(np.count_nonzero(received != period[(k + m) % period.size])) for m in range(period.size)]
    m = int(np.argmin(counts))
    return counts[m], int(received.size), m
