"""The lane's measurements, each as its definition in *rx16 architecture*, section "Benches" (the
lane bench and the inner-eye definition), or in *rx16 plan: design review* (DR-1, the error
slicer's alternating thresholds; DR-10, h0 and h1 at the slicer inputs).

Every function raises ValueError on missing, empty, mis-shaped or non-finite input rather than
return a number that could pass for a result.
"""
import numpy as np

from rx16.wave import _number, _vector


def _bits(x, name):
    """x as a 1-D int array of 0s and 1s, or ValueError."""
    a = _vector(x, name)
    if not np.all((a == 0) | (a == 1)):
        raise ValueError(f"{name}: bits must be 0 or 1")
    return a.astype(int)


def _whole(x, name, minimum):
    """x as an int >= minimum, or ValueError (a bool or a fraction is refused)."""
    if isinstance(x, bool) or not isinstance(x, (int, np.integer)) or x < minimum:
        raise ValueError(f"{name} must be a whole number >= {minimum}, not {x!r}")
    return int(x)


def compare_prbs(sent, received, max_latency, *, min_bits):
    """Latency search alone: return (errors, bits_compared, latency).

    For each latency L in 0..max_latency, received[i] is compared with sent[i - L] wherever both
    exist; the L with the fewest errors wins (the smallest L on a tie, which compares the most
    bits). Latencies comparing fewer than `min_bits` bits are not candidates (a latency comparing
    a handful of bits would otherwise win on few errors), and none left raises. Polarity and bit
    order are taken as sent: an inverted or reordered stream shows as errors, never as a match.
    """
    sent = _bits(sent, "sent")
    received = _bits(received, "received")
    max_latency = _whole(max_latency, "max_latency", 0)
    min_bits = _whole(min_bits, "min_bits", 1)
    best = None
    for latency in range(max_latency + 1):
        count = min(received.size - latency, sent.size)
        if count < min_bits:
            continue
        errors = int(np.count_nonzero(received[latency:latency + count] != sent[:count]))
        if best is None or errors < best[0]:
            best = (errors, count, latency)
    if best is None:
        raise ValueError(f"no latency in 0..{max_latency} compares {min_bits} bits")
    return best


def words_to_bits(words):
    """Serial stream from demuxed words: an (n, 8) array, row k = one word as q0..q7, q0 earliest."""
    try:
        w = np.asarray(words, dtype=float)
    except (TypeError, ValueError) as err:
        raise ValueError(f"words: not numbers ({err})") from None
    if w.ndim != 2 or w.shape[1] != 8 or w.shape[0] == 0:
        raise ValueError(f"words: expected shape (n, 8) with n > 0, got {w.shape}")
    return _bits(w.reshape(-1), "words")


def inner_eye(samples, bits, prev_bits):
    """Inner eye at the data slicer inputs (architecture, inner-eye definition).

    samples[k] is the differential T/H output at bit k's data-slicer clock edge, bits[k] the bit
    sent and prev_bits[k] the bit before it. For each previous-bit value: the lowest sample of a 1
    less the highest sample of a 0; the result is the smaller of the two, negative for a closed
    eye. A class with no samples raises.
    """
    samples = _vector(samples, "samples")
    bits = _bits(bits, "bits")
    prev_bits = _bits(prev_bits, "prev_bits")
    if not samples.size == bits.size == prev_bits.size:
        raise ValueError("samples, bits and prev_bits differ in length")
    eyes = []
    for prev in (0, 1):
        ones = samples[(bits == 1) & (prev_bits == prev)]
        zeros = samples[(bits == 0) & (prev_bits == prev)]
        if ones.size == 0 or zeros.size == 0:
            raise ValueError(f"no {'1' if ones.size == 0 else '0'} after a {prev}: inner eye undefined")
        eyes.append(ones.min() - zeros.max())
    return float(min(eyes))


def fit_cursors(samples, bits, pre=1, post=3):
    """Least-squares cursors (DR-10): samples[k] = offset + sum over j of h_j * b[k - j], b = 2*bits - 1.

    j runs from -pre to post; samples[k] is the value at bit k's sampling instant. Only k with all
    of b[k - post] .. b[k + pre] present are fitted. Returns {"h_m1": ..., "h0": ..., "h1": ...,
    "offset": ...} (h_m2 and so on for pre > 1).
    """
    samples = _vector(samples, "samples")
    b = 2.0 * _bits(bits, "bits") - 1.0
    if samples.size != b.size:
        raise ValueError("samples and bits differ in length")
    pre, post = _whole(pre, "pre", 0), _whole(post, "post", 0)
    n = b.size
    ks = np.arange(post, n - pre)
    taps = list(range(-pre, post + 1))
    if ks.size < 2 * (len(taps) + 1):
        raise ValueError(f"{n} bits are too few to fit {len(taps)} cursors and an offset")
    a = np.column_stack([b[ks - j] for j in taps] + [np.ones(ks.size)])
    coef, _, rank, _ = np.linalg.lstsq(a, samples[ks], rcond=None)
    if rank < a.shape[1]:
        raise ValueError("the bits do not tell the cursors apart (pattern too short or constant)")
    result = {("h_m%d" % -j if j < 0 else "h%d" % j): float(c) for j, c in zip(taps, coef)}
    result["offset"] = float(coef[-1])
    return result


def energy_per_bit(t, i_supply, v_supply, t_start, t_stop, bitrate, *, current_is):
    """Energy the supply delivers over [t_start, t_stop], divided by the bits in that window (J/b).

    current_is says how i_supply is signed:
      "into_plus"   - ngspice's own source current, flowing into the source's + terminal, so a
                      supply that sources current reads negative; power delivered = -v * i;
      "out_of_plus" - positive while the supply sources current; power delivered = v * i.
    v_supply is a number or a waveform on t. The power is integrated by the trapezoid rule with the
    window's ends interpolated. A negative result raises: the sign convention is wrong.
    """
    t = _vector(t, "t")
    i = _vector(i_supply, "i_supply")
    if np.ndim(v_supply) == 0:
        v = np.full(t.shape, _number(v_supply, "v_supply"))
    else:
        v = _vector(v_supply, "v_supply")
    if not t.size == i.size == v.size or t.size < 2:
        raise ValueError("t, i_supply and v_supply must be equal in length, at least two points")
    if np.any(np.diff(t) < 0):
        raise ValueError("t must not decrease")
    if current_is == "into_plus":
        power = -v * i
    elif current_is == "out_of_plus":
        power = v * i
    else:
        raise ValueError(f"current_is must be 'into_plus' or 'out_of_plus', not {current_is!r}")
    t_start, t_stop = _number(t_start, "t_start"), _number(t_stop, "t_stop")
    bitrate = _number(bitrate, "bitrate")
    if bitrate <= 0:
        raise ValueError("bitrate must be > 0")
    if not t[0] <= t_start < t_stop <= t[-1]:
        raise ValueError(f"window [{t_start:.6g}, {t_stop:.6g}] is empty or outside [{t[0]:.6g}, {t[-1]:.6g}]")
    inside = (t > t_start) & (t < t_stop)
    tw = np.concatenate(([t_start], t[inside], [t_stop]))
    pw = np.concatenate(([np.interp(t_start, t, power)], power[inside], [np.interp(t_stop, t, power)]))
    energy = float(np.sum(0.5 * (pw[1:] + pw[:-1]) * np.diff(tw)))
    if energy < 0:
        raise ValueError(f"the supply absorbs energy ({energy:.3g} J): is current_is right?")
    return energy / ((t_stop - t_start) * bitrate)


def s11_from_zin(zin, z0=100.0):
    """Reflection coefficient of a load zin against reference z0 (100 ohm differential)."""
    try:
        zin = np.asarray(zin, dtype=complex)
    except (TypeError, ValueError):
        raise ValueError("zin: not numbers") from None
    if zin.size == 0 or not np.all(np.isfinite(zin)):
        raise ValueError("zin: empty or not finite")
    if _number(z0, "z0") <= 0:
        raise ValueError("z0 must be a positive resistance")
    return (zin - z0) / (zin + z0)


def worst_return_loss(freqs, s11, f_lo, f_hi):
    """The smallest return loss -20*log10|S11| (dB) over f_lo <= f <= f_hi.

    s11 is complex (the reflection coefficient) or real (S11 in dB, so <= 0 for a passive load;
    a positive value, such as a return loss or a linear magnitude, raises). The sweep must cover
    the band.
    """
    freqs = _vector(freqs, "freqs")
    try:
        s11 = np.asarray(s11)
    except (TypeError, ValueError):
        raise ValueError("s11: not numbers") from None
    if s11.dtype.kind not in "fciu":
        raise ValueError("s11: not numbers")
    if s11.shape != freqs.shape:
        raise ValueError(f"s11 shape {s11.shape} differs from freqs {freqs.shape}")
    if np.iscomplexobj(s11):
        if not np.all(np.isfinite(s11)):
            raise ValueError("s11: holds NaN or infinity")
        s11_db = 20 * np.log10(np.maximum(np.abs(s11), 1e-30))  # a perfect match reads 600 dB
    else:
        s11_db = _vector(s11, "s11")
    if np.any(s11_db > 1e-9):
        raise ValueError("|S11| above 1 (0 dB): not a passive load's S11, or a return loss passed as S11")
    f_lo, f_hi = _number(f_lo, "f_lo"), _number(f_hi, "f_hi")
    if not freqs.min() <= f_lo < f_hi <= freqs.max():
        raise ValueError(f"the sweep [{freqs.min():.4g}, {freqs.max():.4g}] Hz does not cover [{f_lo:.4g}, {f_hi:.4g}]")
    band = (freqs >= f_lo) & (freqs <= f_hi)
    return float(np.min(-s11_db[band]))


def _error_inputs(error_bits, samples, thresholds, guard):
    """The error path's inputs checked: bits, samples, one threshold or one a bit, a guard >= 0."""
    error_bits = _bits(error_bits, "error_bits")
    samples = _vector(samples, "samples")
    if np.ndim(thresholds) == 0:
        thresholds = np.full(samples.shape, _number(thresholds, "thresholds"))
    thresholds = _vector(thresholds, "thresholds")
    if not error_bits.size == samples.size == thresholds.size:
        raise ValueError("error_bits, samples and thresholds differ in length")
    guard = _number(guard, "guard")
    if guard < 0:
        raise ValueError("guard must be >= 0")
    return error_bits, samples, thresholds, guard


def error_slicer_check(error_bits, samples, thresholds, guard):
    """Check the error path (DR-1): does each error bit equal (sample > threshold)? Returns (mismatches, compared).

    error_bits are the demuxed error-slicer outputs, samples the T/H values at the same clock edges,
    thresholds the error slicer's threshold at each (a number, or one per bit as the slicer
    alternates between dLev + h1 and dLev - h1). Samples within `guard` of their threshold are not
    compared. Nothing left to compare raises.
    """
    error_bits, samples, thresholds, guard = _error_inputs(error_bits, samples, thresholds, guard)
    clear = np.abs(samples - thresholds) > guard
    compared = int(np.count_nonzero(clear))
    if compared == 0:
        raise ValueError("every sample lies within the guard band: nothing compared")
    expected = (samples > thresholds).astype(int)
    mismatches = int(np.count_nonzero(error_bits[clear] != expected[clear]))
    return mismatches, compared


def error_slicer_margin(error_bits, samples, thresholds, guard):
    """How far the error path is from failing its check (V): the guard less the largest distance from
    its threshold of any sample whose error bit is wrong, guard band included; the guard itself when
    no bit is wrong. Negative: a wrong bit lies outside the guard (a mismatch of the check)."""
    error_bits, samples, thresholds, guard = _error_inputs(error_bits, samples, thresholds, guard)
    wrong = error_bits != (samples > thresholds).astype(int)
    if not wrong.any():
        return guard
    return guard - float(np.max(np.abs(samples[wrong] - thresholds[wrong])))


def clock_after_jump(t, ck0, clk1g, ckr, level, period, *, ratio=8, runt=0.4):
    """ck0's edges and the dividers' phase from ckr's first rise on (RZ-5): the interpolator's register
    takes the pins there, so a lane whose pins are tied to the trained code jumps from code 0 to it
    at that edge, a step the product never makes. Returns (ck0_edge_errors, divider_phase_errors,
    first ckr rise):
    - ck0_edge_errors: intervals between successive ck0 rises, and between successive falls, that
      are not one period within `runt` of it (a missing edge makes one of about two periods, an
      extra one two short ones), and high or low pulses shorter than `runt` of the period;
    - divider_phase_errors: half-periods of clk1g (between successive clk1g edges from ckr's first
      rise on, each moved back by the dividers' delay from the ck0 rise that made it and half a
      period more, so that no window ends on a ck0 rise) that do not hold ratio / 2 ck0 rises, as a
      divide-by-`ratio` counting every ck0 rise must.
    ValueError if a wave is missing, the waves differ in length, ckr never rises, or fewer than
    two clk1g half-periods follow it."""
    from rx16.wave import crossings
    t = _vector(t, "t")
    waves = {name: _vector(v, name) for name, v in (("ck0", ck0), ("clk1g", clk1g), ("ckr", ckr))}
    if any(v.size != t.size for v in waves.values()):
        raise ValueError("clock_after_jump: times and waves differ in length")
    level, period = _number(level, "level"), _number(period, "period")
    if period <= 0:
        raise ValueError("clock_after_jump: the period must be positive")
    r = crossings(t, waves["ckr"], level, "rise")
    if r.size == 0:
        raise ValueError("clock_after_jump: ckr never rises")
    first = float(r[0])
    rises, falls = (crossings(t, waves["ck0"], level, e) for e in ("rise", "fall"))
    rises, falls = rises[rises >= first], falls[falls >= first]
    if rises.size < 2 or falls.size < 2:
        raise ValueError("clock_after_jump: ck0 has fewer than two edges after ckr's first rise")
    edge_errors = 0
    for edges in (rises, falls):
        steps = np.diff(edges) / period
        edge_errors += int(np.sum(np.abs(steps - 1) > runt))
    for a, b in ((rises, falls), (falls, rises)):      # high pulses, then low pulses
        widths = np.array([b[b > x][0] - x for x in a if np.any(b > x)])
        edge_errors += int(np.sum(widths < runt * period))
    div = np.sort(np.concatenate([crossings(t, waves["clk1g"], level, e) for e in ("rise", "fall")]))
    div = div[div >= first]
    if div.size < 3:
        raise ValueError("clock_after_jump: fewer than two clk1g half-periods after ckr's first rise")
    all_rises = crossings(t, waves["ck0"], level, "rise")
    # each clk1g edge follows the ck0 rise that made it by the dividers' delay, which may be near a
    # whole period: the windows are moved back by that delay modulo one period (its circular mean
    # over the edges, within half a period of 0) and half a period more, so their ends lie between
    # ck0 rises, not on them. A ck0 pulse missing or extra next to a clk1g edge can then be taken
    # into the neighbouring window; ck0_edge_errors counts it on its own
    lag = np.array([x - all_rises[all_rises < x][-1] for x in div if np.any(all_rises < x)])
    if lag.size == 0:
        raise ValueError("clock_after_jump: no ck0 rise before clk1g's edges")
    delay = float(np.angle(np.mean(np.exp(2j * np.pi * lag / period))) * period / (2 * np.pi))   # in [-P/2, P/2)
    ends = div - delay - period / 2
    counts = np.array([np.sum((all_rises > a) & (all_rises <= b)) for a, b in zip(ends[:-1], ends[1:])])
    divider_errors = int(np.sum(counts != ratio // 2))
    return edge_errors, divider_errors, first
