"""The bench transmitter: PRBS7 with 2-tap de-emphasis as a SPICE subcircuit.

    .subckt bench_tx outp outn

Two PWL sources (one a side, about a common mode of 0.35 V), 50 ohm a side, 150 fF a side at the
pins. Launch amplitude 800 mVppd into a matched 100 ohm load, that is 1.6 V peak to peak
differential open circuit (design review DR-14). De-emphasis fixed at 3.5 dB: a bit that differs
from the one before (a transition bit, and bit 0) has full swing, a repeated bit
10^(-3.5/20) of it. Edges are 15 ps, 0-100 % linear ramps, centred on the bit boundary, so the
50 % point of bit k's edge is bit_time(k). The source holds its mid level (0 V differential)
through its first half UI and until bit 0's edge starts (DR-11), so the coupling capacitors
charge to the mid level at the operating point.

The bench is not IP: plain values, no rspread/cspread.
"""
import numbers

from rx16.prbs import prbs7

UI = 62.5e-12             # s, 16 Gb/s
EDGE = 15e-12             # s, 0-100 % linear ramp
SWING_OC = 1.6            # V peak to peak, differential, open circuit (800 mVppd into 100 ohm)
DEEMPH_DB = 3.5           # dB, repeated bits
VCM = 0.35                # V, common mode of the open-circuit source (AC-coupled downstream)
RS = 50.0                 # ohm a side
CPIN = 150e-15            # F a side at the pins
T0 = UI / 2 + EDGE / 2    # s, default 50 % point of bit 0's edge: mid level through the first half UI
REPEAT = 10 ** (-DEEMPH_DB / 20)


def _check(bits, ui, t0, edge):
    bits = list(bits)
    if not bits:
        raise ValueError("tx: the bit list is empty")
    for b in bits:
        if isinstance(b, bool) or not isinstance(b, numbers.Integral) or b not in (0, 1):
            raise ValueError(f"tx: bits must be the ints 0 or 1, not {b!r}")
    for name, value in (("ui", ui), ("t0", t0), ("edge", edge)):
        if not isinstance(value, numbers.Real) or isinstance(value, bool) or value != value:
            raise ValueError(f"tx: {name} must be a number, not {value!r}")
    if not 10e-12 <= ui <= 10e-9:
        raise ValueError(f"tx: ui = {ui!r} s is not a unit interval (10 ps to 10 ns, in seconds)")
    if not 0 < edge < ui:
        raise ValueError(f"tx: the edge ({edge!r} s) must be positive and shorter than the UI")
    if t0 < edge / 2:
        raise ValueError(f"tx: t0 = {t0!r} s leaves no time at the mid level before bit 0's edge")
    return bits


def levels(bits):
    """Open-circuit differential level of each bit, in units of the full (transition) amplitude."""
    bits = _check(bits, UI, T0, EDGE)
    out = []
    for k, b in enumerate(bits):
        sign = 1.0 if b else -1.0
        out.append(sign if k == 0 or b != bits[k - 1] else sign * REPEAT)
    return out


def bit_time(k, ui=UI, t0=T0):
    """When bit k leaves the transmitter: the 50 % point of its edge at the source (s)."""
    return t0 + k * ui


def bit_times(count, ui=UI, t0=T0):
    """bit_time(k) for k = 0 .. count-1."""
    return [bit_time(k, ui, t0) for k in range(count)]


def launch_levels(bits):
    """Differential voltage of each bit into a matched 100 ohm load (V): +-0.4 V on transitions."""
    return [SWING_OC / 4 * x for x in levels(bits)]


def _pwl(points):
    text, line = [], "+"
    for t, v in points:
        item = f" {t * 1e12:.4f}p {v:.6f}"
        if len(line) + len(item) > 100:
            text.append(line)
            line = "+"
        line += item
    text.append(line + ")")
    return text


def tx_subckt(bits, ui=UI, t0=T0, name="bench_tx", edge=EDGE, vcm=VCM, ramp=None):
    """SPICE text of `.subckt NAME outp outn` sending `bits` (0/1 ints), bit k centred on the
    50 % point bit_time(k, ui, t0) of its edge, about a common mode `vcm`. With `ramp` (s), both
    sides start at 0 V and rise to the common mode by then (a bench powering up with the slice,
    so the coupling capacitors start uncharged); the ramp must end before bit 0's edge starts."""
    bits = _check(bits, ui, t0, edge)
    if not name or not name.replace("_", "").isalnum():
        raise ValueError(f"tx: {name!r} is not a subcircuit name")
    if not isinstance(vcm, numbers.Real) or isinstance(vcm, bool) or not 0 <= vcm <= 1.0:
        raise ValueError(f"tx: vcm = {vcm!r} V is not a common mode (0 to 1 V)")
    if ramp is not None and not (isinstance(ramp, numbers.Real) and 0 < ramp < t0 - edge / 2):
        raise ValueError(f"tx: ramp = {ramp!r} s must be positive and end before bit 0's edge starts")
    lev = levels(bits)
    amp = SWING_OC / 4  # a side, open circuit: +-0.4 V about VCM gives 1.6 Vppd differential
    pts = [(0.0, 0.0)]
    prev = 0.0
    for k, x in enumerate(lev):
        t = bit_time(k, ui, t0)
        if x != prev or k == 0:
            pts += [(t - edge / 2, prev), (t + edge / 2, x)]
        prev = x
    pts.append((bit_time(len(bits), ui, t0) + ui, prev))
    sp = [(t, vcm + amp * x) for t, x in pts]
    sn = [(t, vcm - amp * x) for t, x in pts]
    if ramp is not None:                       # 0 V at t = 0, the mid level from `ramp` on
        sp = [(0.0, 0.0), (ramp, vcm)] + sp[1:]
        sn = [(0.0, 0.0), (ramp, vcm)] + sn[1:]
    out = [
        f"* bench transmitter: {len(bits)} bits, UI {ui * 1e12:g} ps, bit 0 at {t0 * 1e12:g} ps (50 % of its edge),",
        f"* {edge * 1e12:g} ps 0-100 % edges, de-emphasis {DEEMPH_DB:g} dB, 1.6 Vppd open circuit, 50 ohm + 150 fF a side,",
        f"* common mode {vcm:g} V" + (f", from 0 V over the first {ramp * 1e12:g} ps" if ramp is not None else ""),
        f".subckt {name} outp outn",
        "Vtxp sp 0 PWL(",
    ] + _pwl(sp) + [
        "Vtxn sn 0 PWL(",
    ] + _pwl(sn) + [
        f"Rtxp sp outp {RS:g}     ; source impedance, 50 ohm a side",
        f"Rtxn sn outn {RS:g}",
        f"Ctxp outp 0 {CPIN * 1e15:g}f   ; transmitter pad and ESD, 150 fF a side",
        f"Ctxn outn 0 {CPIN * 1e15:g}f",
        f".ends {name}",
    ]
    return "\n".join(out) + "\n"


def prbs_subckt(count=127, ui=UI, t0=T0, name="bench_tx"):
    """tx_subckt of the first `count` PRBS7 bits from the fixed seed."""
    return tx_subckt(prbs7(count), ui=ui, t0=t0, name=name)
