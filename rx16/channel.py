"""The channel: a differential FR-4 stripline as an RLGC ladder, and the math that fits it.

Each side is a 50 ohm line (odd mode); the two sides are not coupled, so |SDD21| of the pair is
|S21| of one side in a 50 ohm system. The target is the matched-line loss of a lossy line,

    loss_dB(f) = sqrt(a0^2 + as^2 * f/f0) + ad * f/f0,       f0 = 8 GHz, loss_dB(f0) = 16 dB,

the first term the conductor (DC resistance, then skin effect rising as sqrt(f)), the second the
dielectric (tan(delta), rising as f). The ladder that stands for it has N sections. Each series arm is
L, Rdc and a chain of parallel R-L pairs (skin effect: each pair is a resistor above its corner and an
inductor below it); each shunt arm is C with series R-C branches beside it (dielectric loss: each
branch a conductance above its corner). Both chains share log-spaced corners, so one basis fits
R(f) ~ sqrt(f) and G(f) ~ f; the fit then frees Rdc and each branch. The ladder keeps only a short part of the line's delay; the rest is a
lossless T line behind it, and 100 nF per side couples the far end to the pads.
"""
import numpy as np
from scipy.optimize import least_squares, nnls

F0 = 8e9                 # the specification's frequency for the loss figure
LOSS_F0_DB = 16.0        # |SDD21| at F0, dB
Z0 = 50.0                # ohm, each side (odd mode)
A0_DB = 0.4              # DC loss of the conductor, dB (about 5 ohm a side)
AS_DB = 5.6              # skin-effect part at F0, dB; the dielectric takes the rest (10.4 dB)
FIT_BAND = (10e6, 16e9)  # band of the fit and of its stated error
TD_TLINE = 1.0e-9        # s, lossless T line that carries the rest of the delay
C_AC = 100e-9            # F, AC coupling per side at the receive end
SECTIONS = 24            # ladder sections: 5 ps each keeps the LC cut-off (64 GHz) far above 16 GHz
TD_LADDER = 120e-12      # s, delay kept in the ladder: 24 x 5 ps; return loss stays above 18 dB
CORNERS = np.geomspace(30e6, 60e9, 6)  # Hz, corners of the skin and dielectric branches


def target_loss_db(f):
    """Target loss in dB (positive) at frequencies f (Hz)."""
    f = np.asarray(f, dtype=float)
    if np.any(f < 0) or not np.all(np.isfinite(f)):
        raise ValueError("target_loss_db: frequencies must be finite and not negative")
    ad = LOSS_F0_DB - np.hypot(A0_DB, AS_DB)
    return np.sqrt(A0_DB**2 + AS_DB**2 * f / F0) + ad * f / F0


def _basis(f, corners=CORNERS):
    """Real part of one parallel R-L (or series R-C) branch of unit high-frequency value."""
    x = (np.asarray(f, dtype=float)[:, None] / corners[None, :]) ** 2
    return x / (1.0 + x)


def foster_weights(shape, corners=CORNERS, band=(1e6, 100e9)):
    """Non-negative weights w_k so that sum_k w_k * basis_k(f) follows shape(f) (scaled to 1 at F0).

    Fitted in relative error on a log grid over `band`; the returned weights reproduce shape(F0) = 1.
    """
    f = np.geomspace(*band, 400)
    target = shape(f) / shape(np.array([F0]))[0]
    a = _basis(f, corners) / target[:, None]
    w, _ = nnls(a, np.ones_like(f))
    return w / (_basis(np.array([F0]), corners)[0] @ w)


class Ladder:
    """One side of the channel: element values of the RLGC ladder.

    rdc: total DC resistance (ohm); rk: total high-frequency resistance of each skin pair (ohm),
    one a corner; gm: total high-frequency conductance of each dielectric branch (S), one a corner.
    Per section: L = Z0*td/N, C = td/(Z0*N), R = rdc/N, skin pairs R_k/N with L_k = R_k/(2 pi f_k N),
    dielectric branches 1/(g_m/N) in series with C_m = g_m/(2 pi f_m N).
    """

    def __init__(self, rdc, rk, gm, sections=SECTIONS, td=TD_LADDER, corners=CORNERS):
        rk, gm, corners = (np.atleast_1d(np.asarray(x, dtype=float)) for x in (rk, gm, corners))
        if sections < 1 or td <= 0 or rdc < 0 or np.any(rk < 0) or np.any(gm < 0):
            raise ValueError("Ladder: sections >= 1, td > 0 and non-negative losses")
        if rk.shape != corners.shape or gm.shape != corners.shape:
            raise ValueError("Ladder: one skin and one dielectric value a corner")
        self.rdc, self.rk_total, self.gm_total = float(rdc), rk, gm
        self.sections, self.td, self.corners = int(sections), float(td), corners
        n = self.sections
        self.l = Z0 * self.td / n
        self.c = self.td / (Z0 * n)
        self.r = self.rdc / n
        w = 2 * np.pi * corners
        keep = rk > 1e-6
        self.rk, self.lk = rk[keep] / n, (rk / w)[keep] / n
        keep = gm > 1e-9
        self.gm, self.cm = gm[keep] / n, (gm / w)[keep] / n

    def z_series(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        z = self.r + s * self.l
        for rk, lk in zip(self.rk, self.lk):
            z = z + rk * s * lk / (rk + s * lk)
        return z

    def y_shunt(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        y = s * self.c
        for gm, cm in zip(self.gm, self.cm):
            y = y + s * cm / (1.0 + s * cm / gm)
        return y

    def abcd(self, f, tline=True, coupling=True):
        """ABCD of the side as the netlist builds it: Z/2, (Y, Z) x (N-1), Y, Z/2, T line, C_AC."""
        f = np.atleast_1d(np.asarray(f, dtype=float))
        z, y = self.z_series(f), self.y_shunt(f)
        one, zero = np.ones_like(z), np.zeros_like(z)
        half = np.array([[one, z / 2], [zero, one]])
        ser = np.array([[one, z], [zero, one]])
        sh = np.array([[one, zero], [y, one]])
        m = _mul(half, sh)
        for _ in range(self.sections - 1):
            m = _mul(m, _mul(ser, sh))
        m = _mul(m, half)
        if tline:
            bl = 2 * np.pi * f * TD_TLINE
            t = np.array([[np.cos(bl) + 0j, 1j * Z0 * np.sin(bl)], [1j * np.sin(bl) / Z0, np.cos(bl) + 0j]])
            m = _mul(m, t)
        if coupling:
            with np.errstate(divide="ignore"):
                zc = np.where(f > 0, 1.0 / (2j * np.pi * np.where(f > 0, f, 1.0) * C_AC), 0.0)
            m = _mul(m, np.array([[one, zc], [zero, one]]))
        return m

    def s21(self, f, tline=True, coupling=True):
        """S21 in a 50 ohm system (= SDD21 of the pair in 100 ohm)."""
        (a, b), (c, d) = self.abcd(f, tline, coupling)
        return 2.0 / (a + b / Z0 + c * Z0 + d)

    def s11(self, f):
        """S11 at the near end in a 50 ohm system, the far end loaded with 50 ohm."""
        (a, b), (c, d) = self.abcd(f)
        return (a + b / Z0 - c * Z0 - d) / (a + b / Z0 + c * Z0 + d)

    def loss_db(self, f):
        return -20 * np.log10(np.abs(self.s21(f, tline=False, coupling=False)))


def _mul(x, y):
    return np.einsum("ijk,jlk->ilk", x, y)


def fit(sections=SECTIONS, td=TD_LADDER, corners=CORNERS, points=200):
    """Fit the ladder's losses to the target loss over FIT_BAND (dB error), exact at F0 by weight.

    Starts from the matched-line split (loss = 8.686 * (R / 2Z0 + G Z0 / 2), R ~ sqrt(f), G ~ f
    spread over the corners by non-negative least squares), then frees Rdc and every branch: the
    ladder keeps a short delay, so wL is not far above R at low frequency and the split moves.
    """
    f = np.geomspace(*FIT_BAND, points)
    want = target_loss_db(f)
    corners = np.asarray(corners, dtype=float)
    ad = LOSS_F0_DB - np.hypot(A0_DB, AS_DB)
    rdc0 = (10 ** (A0_DB / 20) - 1) * 2 * Z0
    rk0 = AS_DB / 8.686 * 2 * Z0 * foster_weights(np.sqrt, corners)
    gm0 = ad / 8.686 * 2 / Z0 * foster_weights(lambda x: x, corners)
    p0 = np.concatenate([[rdc0], rk0, gm0])
    k = len(corners)
    scale = np.concatenate([[rdc0], np.full(k, max(rk0.max(), 1.0)), np.full(k, max(gm0.max(), 1e-3))])

    def make(p):
        x = np.maximum(p, 0) * scale
        return Ladder(x[0], x[1:1 + k], x[1 + k:], sections=sections, td=td, corners=corners)

    def err(p):
        lad = make(p)
        e = lad.loss_db(f) - want
        e0 = lad.loss_db(np.array([F0]))[0] - LOSS_F0_DB
        return np.concatenate([e, [20 * e0]])

    res = least_squares(err, p0 / scale, bounds=(0, np.inf), xtol=1e-10, ftol=1e-10, max_nfev=400)
    return make(res.x)


def fit_error_db(lad, points=400):
    """Largest |ladder loss - target loss| over FIT_BAND, dB, and the frequency where it occurs."""
    f = np.geomspace(*FIT_BAND, points)
    e = np.abs(lad.loss_db(f) - target_loss_db(f))
    k = int(np.argmax(e))
    return float(e[k]), float(f[k])


FIT_TAG = "* fit:"


def netlist(lad, header=()):
    """`.subckt channel inp inn outp outn`: two ladder sides, each a T line and 100 nF behind.

    A comment line starting with FIT_TAG records the fitted values, which read_fit() takes back.
    """
    g = lambda x: f"{x:.6g}"  # noqa: E731
    out = [f"* {line}" for line in header]
    vec = lambda xs: ",".join(f"{x:.9g}" for x in xs)  # noqa: E731
    out.append(f"{FIT_TAG} sections={lad.sections} td={lad.td:.9g} rdc={lad.rdc:.9g}"
               f" corners={vec(lad.corners)} rk={vec(lad.rk_total)} gm={vec(lad.gm_total)}")
    out += [
        "* one side: 50 ohm RLGC ladder (skin R-L pairs in series, dielectric R-C branches in shunt),",
        f"* {lad.sections} sections of {lad.td / lad.sections * 1e12:.3g} ps, then a lossless T line of"
        f" {TD_TLINE * 1e9:g} ns and {C_AC * 1e9:g} nF of AC coupling",
        ".subckt channel_side in out",
    ]
    n = lad.sections

    def series(tag, a, b, frac):
        lines = [f"Ls{tag} {a} s{tag}a {g(lad.l * frac)}", f"Rs{tag} s{tag}a s{tag}0 {g(lad.r * frac)}"]
        prev = f"s{tag}0"
        for k, (rk, lk) in enumerate(zip(lad.rk, lad.lk)):
            nxt = b if k == len(lad.rk) - 1 else f"s{tag}{k + 1}"
            lines.append(f"Rk{tag}_{k} {prev} {nxt} {g(rk * frac)}")
            lines.append(f"Lk{tag}_{k} {prev} {nxt} {g(lk * frac)}")
            prev = nxt
        if not len(lad.rk):
            lines[-1] = lines[-1].replace(f"s{tag}0", b)
        return lines

    def shunt(tag, a):
        lines = [f"Cp{tag} {a} 0 {g(lad.c)}"]
        for m, (gm, cm) in enumerate(zip(lad.gm, lad.cm)):
            lines.append(f"Rd{tag}_{m} {a} d{tag}_{m} {g(1.0 / gm)}")
            lines.append(f"Cd{tag}_{m} d{tag}_{m} 0 {g(cm)}")
        return lines

    out += series("h0", "in", "n1", 0.5)
    for i in range(1, n + 1):
        out += shunt(str(i), f"n{i}")
        if i < n:
            out += series(str(i), f"n{i}", f"n{i + 1}", 1.0)
    out += series(f"h{n}", f"n{n}", "t1", 0.5)
    out += [
        f"T1 t1 0 t2 0 z0={Z0:g} td={g(TD_TLINE)} rel=10",
        f"Cac t2 out {g(C_AC)}",
        ".ends channel_side",
        "",
        ".subckt channel inp inn outp outn",
        "Xp inp outp channel_side",
        "Xn inn outn channel_side",
        ".ends channel",
    ]
    return "\n".join(out) + "\n"


def read_fit(text):
    """The Ladder recorded in a netlist written by netlist(); raises when the record is missing."""
    lines = [line for line in text.splitlines() if line.startswith(FIT_TAG)]
    if len(lines) != 1:
        raise ValueError("read_fit: the netlist holds no single fit record")
    fields = dict(item.split("=", 1) for item in lines[0][len(FIT_TAG):].split())
    try:
        arr = lambda key: np.array([float(x) for x in fields[key].split(",")])  # noqa: E731
        return Ladder(float(fields["rdc"]), arr("rk"), arr("gm"), sections=int(fields["sections"]),
                      td=float(fields["td"]), corners=arr("corners"))
    except (KeyError, ValueError) as exc:
        raise ValueError(f"read_fit: garbled fit record ({exc})") from exc


def pulse_response(lad, width=62.5e-12, edge=1e-12, amp=1.0, dt=0.5e-12, span=8e-9):
    """Far-end voltage of one side for a trapezoid pulse of open-circuit `amp` from a 50 ohm source
    into 50 ohm, by inverse FFT of S21 (v_out = S21 * v_source / 2).

    The pulse rises (0-100 %) over `edge` from t = 0 and falls over `edge` from t = width; 50 %
    points are edge/2 and width + edge/2. The coupling capacitors' time constant (10 us) is far
    longer than the span, so the DC bin takes the ladder's DC transfer instead of the capacitors' 0.
    Returns (t, v).
    """
    if width <= 0 or edge <= 0 or dt <= 0 or span <= width:
        raise ValueError("pulse_response: width, edge, dt > 0 and span > width")
    n = int(round(span / dt))
    t = np.arange(n) * dt
    f = np.fft.rfftfreq(n, dt)
    h = lad.s21(f)
    h[0] = lad.s21(np.array([0.0]), coupling=False)[0]
    # spectrum of the trapezoid: a box of `width` convolved with a box of `edge` (divided by edge)
    s = 2j * np.pi * f
    with np.errstate(invalid="ignore", divide="ignore"):
        ramp = np.where(f > 0, (1 - np.exp(-s * edge)) / np.where(f > 0, s * edge, 1), 1.0)
        box = np.where(f > 0, (1 - np.exp(-s * width)) / np.where(f > 0, s, 1), width)
    x = amp * box * ramp / dt  # samples: continuous spectrum / dt
    v = np.fft.irfft(h * x / 2.0, n)
    return t, v


def cursors(t, v, ui=62.5e-12, post=3):
    """Peak (h0), its time, and the post-cursors h1..h_post at peak + k*ui (linear interpolation)."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 3 or np.any(np.diff(t) <= 0):
        raise ValueError("cursors: t and v must be equal 1-D arrays with rising t")
    k = int(np.argmax(np.abs(v)))
    tp = t[k]
    hs = [float(np.interp(tp + j * ui, t, v)) for j in range(post + 1)]
    if tp + post * ui > t[-1]:
        raise ValueError("cursors: the record ends before the last post-cursor")
    return tp, hs
