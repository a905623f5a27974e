"""The real-number model's equations in Python, their fit to the block runs, and the parameter file.

The model (model/*.sv) steps time by DT = UI/32. Its blocks, and the equations fitted here:

- channel: the bench transmitter's levels a_k (0.8 V differential open circuit, de-emphasis
  3.5 dB on repeated bits) launched at t_k, through the channel's ladder into 50 ohm a side:
      v_pad(t) = sum_k a_k p(t - t_k),
  p the pulse of one UI at unit level, from the ladder's own ABCD (rx16/channel.py), by FFT.
- rx_term + ctle, a pole-zero form for each peaking code pk, with a delay:
      H(s) = K (1 + s/wz) / ((1 + s/wp)(1 + s/(Q w0) + (s/w0)^2)) exp(-s td),
  fitted so that the channel and H give the CTLE output pulse of the ctle_pulses run; in the
  model it is the sum of three first-order sections, H(s) = sum_i r_i / (s - p_i), one real pole
  and a conjugate pair.
- th pair: each T/H tracks its input with one pole while its clock is high and holds from its
  clock's fall plus an aperture t_ap; what the slicers see carries a share beta of the other
  T/H's last sample (charge sharing on the common CTLE output, DR-10):
      tau dv/dt = u - v (tracking),   y_k = g v(t_k + t_ap) + beta y_(k-1),
  tau, t_ap, g and beta fitted to the front end's pulse at the slicer inputs (LR-3).
- slicer: threshold(c) interpolated on the measured code-to-threshold table, reached by a first
  order settling with time constant tau_dac (LR-9) from the DAC step run.
- pi and clocks: ck0 falls at t_ref + m PERIOD + phi(code), phi interpolated on the measured
  table, the code unwrapped (one PERIOD added at each 127 -> 0 step: LR-8); ck180 half a period on.
  Each T/H holds s_e (s_o) after its clock's fall plus t_ap, with its gain times g_clk: s and
  g_clk the difference of its sampling instant and the ratio of its gain on the lane's clocks to
  those on the front end deck's, both from a slow ramp up and down.

Every function raises ValueError on missing, garbled or non-finite input.
"""
import numpy as np
from scipy.optimize import least_squares

from rx16 import channel, tx
from rx16.wave import _vector

UI = 62.5e-12
PERIOD = 2 * UI
DT = UI / 32                 # the model's time step
FINE = 4                     # the fits' grid: DT / FINE
AMP = tx.SWING_OC / 2        # V differential open circuit at unit level (0.8 V)
SPAN = 16e-9                 # FFT record; the channel's pulse tail (skin effect) lasts beyond 7 ns
P_FLOOR = 3e-4               # the channel table ends where |p| stays below this share of its peak:
                             # 0.1 % of the DC gain is left out (1.1 % at 1e-3)
PIPE_TICKS = 2               # registered stages between the channel's output and the T/H (model/)
LOSSY_SCALE = 2.0            # the too-lossy channel: the ladder's R and G doubled (33.3 dB at 8 GHz)
TX_T0 = 0.1e-9               # bit 0 leaves the transmitter here, as in the lane (benches/lane.py)


# ---------------------------------------------------------------- channel

def channel_transfer(lad, f):
    """v_pad / v_source of one side: 50 ohm source, 150 fF at the pins, the ladder with its T line
    and coupling capacitor, 50 ohm at the far end (rx_term's T-coil presents about that)."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    (a, b), (c, d) = lad.abcd(f)
    at_dc = f == 0
    if np.any(at_dc):
        (a0, b0), (c0, d0) = lad.abcd(np.array([0.0]), coupling=False)
        a, b, c, d = (np.where(at_dc, x0[0], x) for x, x0 in ((a, a0), (b, b0), (c, c0), (d, d0)))
    s = 2j * np.pi * f
    rs = rl = tx.RS
    # shunt C at the source side, then the channel: ABCD = [[1, 0], [sC, 1]] x M
    a2, b2, c2, d2 = a, b, s * tx.CPIN * a + c, s * tx.CPIN * b + d
    return rl / (a2 * rl + b2 + rs * (c2 * rl + d2))


def pulse_spectrum(f, width=UI, edge=tx.EDGE):
    """Spectrum of a unit trapezoid whose edges' 50 % points lie at 0 and `width` (linear ramps of `edge`)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    with np.errstate(invalid="ignore", divide="ignore"):
        ramp = np.where(f > 0, (1 - np.exp(-s * edge)) / np.where(f > 0, s * edge, 1), 1.0) * np.exp(s * edge / 2)
        box = np.where(f > 0, (1 - np.exp(-s * width)) / np.where(f > 0, s, 1), width)
    return box * ramp


def grid(dt):
    n = int(round(SPAN / dt))
    return n, np.arange(n) * dt, np.fft.rfftfreq(n, dt)


def channel_pulse(lad, dt=DT):
    """p(t) on t = 0, dt, ...: differential pad voltage for one bit of unit differential open-circuit level."""
    n, t, f = grid(dt)
    return t, np.fft.irfft(channel_transfer(lad, f) * pulse_spectrum(f), n) / dt


def lane_pulse_levels():
    """The lane's pulse (half the difference of a lone 1 in zeros and all zeros, de-emphasised):
    open-circuit differential levels of the bit and the one after it (V)."""
    r = tx.REPEAT
    return AMP * (1 + r) / 2, -AMP * (1 - r) / 2


# ---------------------------------------------------------------- rx_term + ctle

def ctle_h(f, c):
    """H(f) of the rx_term + CTLE form, c = dict(k, fz, fp, f0, q, td):
    k (1 + s/wz) / ((1 + s/wp)(1 + s/(q w0) + (s/w0)^2)) exp(-s td)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    w0 = 2 * np.pi * c["f0"]
    return (c["k"] * (1 + s / (2 * np.pi * c["fz"])) / (1 + s / (2 * np.pi * c["fp"]))
            / (1 + s / (c["q"] * w0) + (s / w0) ** 2) * np.exp(-s * c["td"]))


def ctle_poles(c):
    """The form's poles p_i and residues r_i (rad/s, complex; delay left out): H(s) = sum r_i / (s - p_i).
    The model steps one state a pole; the pair's states are conjugate, so their sum is real."""
    wz, wp, w0, q = 2 * np.pi * c["fz"], 2 * np.pi * c["fp"], 2 * np.pi * c["f0"], c["q"]
    num = np.array([c["k"] / wz, c["k"]])                              # k (1 + s/wz)
    den = np.polymul([1 / wp, 1], [1 / w0 ** 2, 1 / (q * w0), 1])      # (1 + s/wp)(1 + s/(q w0) + s^2/w0^2)
    poles = np.roots(den)
    if np.min(np.abs(np.subtract.outer(poles, poles)) + np.eye(3) * 1e30) < 1e-6 * np.max(np.abs(poles)):
        raise ValueError("ctle: poles must be distinct")
    if np.any(poles.real >= 0):
        raise ValueError("ctle: a pole is not in the left half plane")
    residues = np.polyval(num, poles) / np.polyval(np.polyder(den), poles)
    return poles, residues


def ctle_output(lad, c, dt):
    """The CTLE output for the lane's pulse input, on t = 0, dt, ... after the pulse bit's launch."""
    n, t, f = grid(dt)
    l0, l1 = lane_pulse_levels()
    s = 2j * np.pi * f
    x = pulse_spectrum(f) * (l0 + l1 * np.exp(-s * UI))
    return t, np.fft.irfft(channel_transfer(lad, f) * ctle_h(f, c) * x, n) / dt


def fit_ctle(lad, t_ng, p_ng):
    """k, fz, fp, f0, q and td so that the channel and H give the ngspice CTLE output pulse p_ng(t_ng).
    Fitted from 0.3 ns before the peak to 2 ns after it (each code's pulse is taken against its own
    zero copy: benches/lane.py, ctle_pulses)."""
    t_ng, p_ng = _vector(t_ng, "ctle pulse times"), _vector(p_ng, "ctle pulse")
    if t_ng.size != p_ng.size or t_ng.size < 100:
        raise ValueError("ctle pulse: times and values differ in length or are too few")
    peak = t_ng[np.argmax(p_ng)]
    keep = (t_ng > peak - 0.3e-9) & (t_ng < peak + 2e-9)
    tt, pp = t_ng[keep], p_ng[keep]
    dt = DT / FINE
    n, _, f = grid(dt)
    l0, l1 = lane_pulse_levels()
    s = 2j * np.pi * f
    hch = channel_transfer(lad, f)
    base = hch * pulse_spectrum(f) * (l0 + l1 * np.exp(-s * UI))
    tgrid = np.arange(n) * dt

    def unpack(x):
        return {"k": x[0], "fz": np.exp(x[1]), "fp": np.exp(x[2]), "f0": np.exp(x[3]), "q": x[4], "td": x[5] * 1e-12}

    def model(x):
        h = ctle_h(f, unpack(x))
        y = np.fft.irfft(base * h, n) / dt
        return np.interp(tt, tgrid, y)

    def err(x):
        return (model(x) - pp) * 1e3

    lo = [0.05, np.log(0.3e9), np.log(1e9), np.log(3e9), 0.3, -40]
    hi = [3.0, np.log(30e9), np.log(1e12), np.log(200e9), 3.0, 80]
    best = None
    for fz0 in (2e9, 4e9, 8e9):              # a few starts: the zero and the pair trade against each other
        for f00 in (15e9, 30e9):
            x0 = [0.9, np.log(fz0), np.log(30e9), np.log(f00), 0.7, 0.0]
            res = least_squares(err, x0, bounds=(lo, hi), x_scale="jac", max_nfev=2000)
            if best is None or res.cost < best.cost:
                best = res
    c = {key: float(v) for key, v in unpack(best.x).items()}
    c["rms_v"] = float(np.sqrt(np.mean((model(best.x) - pp) ** 2)))
    c["peak_v"] = float(pp.max())
    poles, residues = ctle_poles(c)
    c.update(pole_re=poles.real.tolist(), pole_im=poles.imag.tolist(), res_re=residues.real.tolist(),
             res_im=residues.imag.tolist())
    return c


# ---------------------------------------------------------------- th pair

def th_track(t, u, v0, t0, t1, tau, steps=32):
    """One T/H tracking u(t) with one pole from t0 to t1, from v0: exact for u linear on each step."""
    ts = np.linspace(t0, t1, steps + 1)
    us = np.interp(ts, t, u)
    h = (t1 - t0) / steps
    a = np.exp(-h / tau)
    v = v0
    for u0, u1 in zip(us[:-1], us[1:]):
        v = a * v + (1 - a) * u0 + (u1 - u0) * (1 - (1 - a) * tau / h)
    return v


def th_cursors(t, u, tau_s, th, taps=(-1, 8), lead=6):
    """Cursors h_j, j = taps[0]..taps[1], of the T/H pair's output for an input pulse u(t), the
    T/Hs' clocks falling at tau_s + j UI (alternating T/Hs); th = dict(tau, t_ap, g, beta)."""
    tau, t_ap, g, beta = th["tau"], th["t_ap"], th["g"], th["beta"]
    js = range(taps[0] - lead, taps[1] + 1)
    held = {0: 0.0, 1: 0.0}
    y_prev, out = 0.0, {}
    for j in js:
        side = j % 2
        s1 = tau_s + j * UI + t_ap
        held[side] = th_track(t, u, held[side], s1 - UI, s1, tau)
        y = g * held[side] + beta * y_prev
        y_prev = y
        if j >= taps[0]:
            out[j] = y
    return np.array([out[j] for j in range(taps[0], taps[1] + 1)])


def fit_th(t, u, taus, cursors, t_pick, taps=(-1, 8)):
    """tau, t_ap, g, beta of the T/H pair from the front end's cursor table (rows within one UI of
    the picked instant), the input u(t) being the fitted CTLE's output for the same pulse."""
    taus, cursors = _vector(taus, "front-end instants"), np.asarray(cursors, dtype=float)
    if cursors.ndim != 2 or cursors.shape != (taus.size, taps[1] - taps[0] + 1) or not np.all(np.isfinite(cursors)):
        raise ValueError("front-end cursors: one finite row of h(-1)..h8 an instant")
    keep = np.abs(taus - t_pick) <= UI
    if keep.sum() < 4:
        raise ValueError("front-end cursors: fewer than four instants within one UI of the pick")
    tk, ck = taus[keep], cursors[keep]

    def unpack(x):
        return {"tau": x[0] * 1e-12, "t_ap": x[1] * 1e-12, "g": x[2], "beta": x[3]}

    def err(x):
        th = unpack(x)
        return np.concatenate([th_cursors(t, u, ts, th, taps) - row for ts, row in zip(tk, ck)]) * 1e3

    res = least_squares(err, [8.0, 0.0, 1.0, 0.05], bounds=([0.5, -20, 0.6, -0.4], [60, 20, 1.4, 0.6]),
                        x_scale=[5, 5, 0.1, 0.05], max_nfev=400)
    th = unpack(res.x)
    th["rms_v"] = float(np.sqrt(np.mean((err(res.x) / 1e3) ** 2)))
    return th


# ---------------------------------------------------------------- slicer DAC and PI

def dac_tau(t, v):
    """First-order time constant of a step v(t) (t from the step, v less its value before):
    the fit of A (1 - exp(-t/tau)) over the record; the record must cover three time constants."""
    t, v = _vector(t, "dac t"), _vector(v, "dac v")
    if t.size != v.size or t.size < 20:
        raise ValueError("dac step: times and values differ in length or are too few")
    final = float(np.mean(v[t > t[-1] - 0.1 * (t[-1] - t[0])]))
    if abs(final) < 1e-3:
        raise ValueError("dac step: the reference did not move")
    res = least_squares(lambda x: x[0] * (1 - np.exp(-t / (x[1] * 1e-9))) - v, [final, 1.0],
                        bounds=([-np.inf, 0.01], [np.inf, 100]))
    amp, tau = float(res.x[0]), float(res.x[1] * 1e-9)
    if t[-1] < 3 * tau:
        raise ValueError(f"dac step: the record ({t[-1] * 1e9:.1f} ns) is shorter than three time constants ({tau * 1e9:.2f} ns)")
    return tau, amp


def pi_phases(table):
    """Codes (rising) and ck0-fall phases unwrapped to rise with the code, plus code 128 one
    period after code 0's: the table the model interpolates (LR-8). Code 0 alone gives the line
    of one period over the 128 codes."""
    if len(table) < 1:
        raise ValueError("pi table: no code")
    codes = sorted(int(c) for c in table)
    if codes[0] != 0 or codes[-1] > 127:
        raise ValueError("pi table: codes from 0 within 0..127")
    phases = [float(table[c] if c in table else table[str(c)]) for c in codes]
    if not all(np.isfinite(phases)):
        raise ValueError("pi table: non-finite phase")
    out = [phases[0] % PERIOD]
    for p in phases[1:]:
        out.append(out[-1] + (p - out[-1]) % PERIOD)
    out.append(out[0] + PERIOD)
    steps = np.diff(out)
    if np.any(steps <= 0):
        raise ValueError("pi table: phase does not rise with the code over one period")
    return codes + [128], out


def pi_phase(codes, phases, code):
    """ck0's fall after the reference for an unwrapped code (any integer): the table
    interpolated, one PERIOD for each 128 codes."""
    turns, c = divmod(code, 128)
    return float(np.interp(c, codes, phases)) + turns * PERIOD


# ---------------------------------------------------------------- all blocks

def fit_all(arrays, rec, lad=None):
    """Every block's parameters from the block runs (arrays and record of benches/model_params.py)."""
    from pathlib import Path
    try:
        if lad is None:
            lad = channel.read_fit((Path(__file__).resolve().parent.parent / "benches" / "channel.sp").read_text())
        pk_pick = int(rec["pk"])
        ctle = {pk: fit_ctle(lad, arrays[f"ctle_t{pk}"], arrays[f"ctle_p{pk}"]) for pk in range(4)}
        fe = rec["frontend_pick"]
        c = ctle[pk_pick]
        t, u = ctle_output(lad, c, DT / FINE)
        th = fit_th(t, u, arrays["fe_taus"], arrays["fe_cursors"], fe["t_sample"], tuple(rec["frontend_taps"]))
        mp = th_cursors(t, u, fe["t_sample"], th)
        tau_dac, dac_amp = dac_tau(arrays["dac_t"], arrays["dac_v"])
        codes, phases = pi_phases(rec["pi_table_s"])
        dac_codes, dac_v = [int(x) for x in rec["dac_codes"]], [float(x) for x in rec["dac_thresholds_v"]]
        t_ref = float(rec["pi_ref_s"])
        (lane_e, lane_o), (fe_e, fe_o) = rec["aperture_lane_s"], rec["aperture_fe_s"]
        shift_e, shift_o = float(lane_e - fe_e), float(lane_o - fe_o)
        g_clk = float(np.mean(rec["th_gain_lane"]) / np.mean(rec["th_gain_fe"]))
    except KeyError as error:
        raise ValueError(f"block results lack {error}") from None
    if len(dac_codes) < 2 or np.any(np.diff(dac_codes) <= 0) or not dac_v[-1] - dac_v[0] > 0:
        raise ValueError("dac table: codes must rise, and the threshold from the first to the last")
    if len(dac_codes) != len(dac_v) or not np.all(np.isfinite(dac_v)):
        raise ValueError("dac table: one finite threshold a code")
    tp, p = channel_pulse(lad)
    lossy = channel.Ladder(lad.rdc * LOSSY_SCALE, lad.rk_total * LOSSY_SCALE, lad.gm_total * LOSSY_SCALE,
                           sections=lad.sections, td=lad.td, corners=lad.corners)
    _, pl = channel_pulse(lossy)
    # the table starts PIPE_TICKS + the CTLE's delay early, ends where the pulse has died
    big = np.nonzero(np.abs(p) > P_FLOOR * np.abs(p).max())[0]
    lead = PIPE_TICKS * DT
    first, last = max(big[0] - 2, 0), big[-1] + 2
    params = {
        "corner": rec["corner"], "dt": DT, "ui": UI,
        "ch": {"t0": float(tp[first]), "p": p[first:last + 1].tolist(), "lead": lead,
               "p_lossy": pl[first:last + 1].tolist(), "lossy_scale": LOSSY_SCALE,
               "lossy_loss_db": float(lossy.loss_db(np.array([channel.F0]))[0]), "tx_t0": float(rec.get("tx_t0", TX_T0))},
        "ctle": {str(k): v for k, v in ctle.items()},
        "th": {**th, "g_clk": g_clk}, "dac": {"codes": dac_codes, "v": dac_v, "tau": tau_dac},
        "pi": {"codes": codes, "phases": phases, "t_ref": t_ref, "shift_e": shift_e, "shift_o": shift_o,
               "ck180_after_ck0": float(rec.get("ck180_after_ck0_s", float("nan")))},
        "check": {"model_pulse": {"h_m1": float(mp[0]), "h0": float(mp[1]), "h1": float(mp[2])},
                  "ctle_rms_v": {str(k): v["rms_v"] for k, v in ctle.items()}, "th_rms_v": th["rms_v"]},
        "summary": {"ctle_fit_rms_mv": ctle[pk_pick]["rms_v"] * 1e3, "th_tau_ps": th["tau"] * 1e12,
                    "th_aperture_ps": th["t_ap"] * 1e12, "th_gain": th["g"], "th_beta": th["beta"],
                    "th_fit_rms_mv": th["rms_v"] * 1e3, "th_shift_even_ps": shift_e * 1e12,
                    "th_shift_odd_ps": shift_o * 1e12, "th_gain_clocks": g_clk, "dac_tau_ns": tau_dac * 1e9,
                    "dac_lsb_mv": float(np.polyfit(dac_codes, dac_v, 1)[0] * 1e3),
                    "dac_offset_mv": float(np.interp(256, dac_codes, dac_v) * 1e3),
                    "dac_worst_step_lsb": worst_step(dac_codes, dac_v)},
    }
    return params


def worst_step(codes, v):
    """The largest departure from one LSB (the table's end-to-end slope) of a step between
    adjacent codes of the table, in LSB (a DNL, where the table has adjacent codes); 0 if none."""
    lsb = (v[-1] - v[0]) / (codes[-1] - codes[0])
    steps = [abs((v[i + 1] - v[i]) / lsb - 1) for i in range(len(codes) - 1) if codes[i + 1] - codes[i] == 1]
    return float(max(steps)) if steps else 0.0


def _arr(values, fmt="{:.9e}", per_line=8):
    items = [fmt.format(v) for v in values]
    rows = [", ".join(items[i:i + per_line]) for i in range(0, len(items), per_line)]
    return "'{" + ",\n    ".join(rows) + "}"


def svh(params):
    """The parameter file the model includes (rx16_params.svh, through model/rx16_params_pkg.sv): numbers only."""
    try:
        ch, th, dac, pi = params["ch"], params["th"], params["dac"], params["pi"]
        ctle = [params["ctle"][str(k)] for k in range(4)]
        lines = [
            f"// rx16 model parameters at {params['corner']}: generated by benches/model_params.py from",
            "// that corner's block runs; never edit, never commit.",
            f"localparam real DT = {params['dt']:.12e};",
            f"localparam int CH_N = {len(ch['p'])};",
            f"localparam real CH_T0 = {ch['t0'] - ch['lead'] + 0.0:.12e};   // table start, pipeline ticks taken out",
            f"localparam real CH_P [0:CH_N-1] = {_arr(ch['p'])};",
            f"localparam real CH_PL [0:CH_N-1] = {_arr(ch['p_lossy'])};   // loss x{ch['lossy_scale']:g}: {ch['lossy_loss_db']:.1f} dB at 8 GHz",
            f"localparam real TX_T0 = {ch['tx_t0']:.12e};",
            f"localparam real CTLE_TD [0:3] = {_arr([c['td'] for c in ctle])};",
            f"localparam real CTLE_PRE [0:3][0:2] = '{{{', '.join(_arr(c['pole_re']) for c in ctle)}}};",
            f"localparam real CTLE_PIM [0:3][0:2] = '{{{', '.join(_arr(c['pole_im']) for c in ctle)}}};",
            f"localparam real CTLE_RRE [0:3][0:2] = '{{{', '.join(_arr(c['res_re']) for c in ctle)}}};",
            f"localparam real CTLE_RIM [0:3][0:2] = '{{{', '.join(_arr(c['res_im']) for c in ctle)}}};",
            f"localparam real TH_TAU = {th['tau']:.9e};",
            f"localparam real TH_TAP = {th['t_ap']:.9e};",
            f"localparam real TH_G = {th['g']:.9e};",
            f"localparam real TH_BETA = {th['beta']:.9e};",
            f"localparam real TH_G_CLK = {th['g_clk']:.9e};   // its gain on the lane's clocks over the front end's",
            f"localparam int DAC_N = {len(dac['codes'])};",
            f"localparam int DAC_CODE [0:DAC_N-1] = {_arr(dac['codes'], '{:d}')};",
            f"localparam real DAC_V [0:DAC_N-1] = {_arr(dac['v'])};",
            f"localparam real DAC_TAU = {dac['tau']:.9e};",
            f"localparam int PI_N = {len(pi['codes'])};",
            f"localparam int PI_CODE [0:PI_N-1] = {_arr(pi['codes'], '{:d}')};",
            f"localparam real PI_PHASE [0:PI_N-1] = {_arr(pi['phases'])};",
            f"localparam real PI_TREF = {pi['t_ref']:.12e};",
            f"localparam real PI_SHIFT_E = {pi['shift_e']:.9e};   // the T/Hs' sampling on the lane's clocks less on the front end's",
            f"localparam real PI_SHIFT_O = {pi['shift_o']:.9e};",
        ]
    except (KeyError, TypeError, IndexError) as error:
        raise ValueError(f"parameters lack {error}") from None
    return "\n".join(lines) + "\n"
