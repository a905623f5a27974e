#!/usr/bin/env python3
"""Code -> ck0 fall time of the chain bench_iq -> pi -> clkgen, at one corner, in one transient.

    python3 benches/dev/pi_table.py CORNER [--step 8] [--out table.csv]   # CORNER: tt, ss, ff or a crossing

The bench steps the code through pc sources (full-swing, 20 ps edges behind 200 ohm) and
registers it with its own 4 GHz ckr (the PI's register clock; clkgen runs with its dividers
out of reset and its ckr output loaded but unused). A code is registered at
t_k = 1 ns + k * 250 ps; the ck0 falling edge in [t_k + 130 ps, t_k + 255 ps) is its edge.
Delay = (t_fall - 50 ps) mod 125 ps, 50 ps being I's first rising zero crossing (bench_iq).
Prints `code delay_ps phase_deg` lines, then inl_deg, dnl_deg, the supply currents and the
number of codes. All 128 codes take about 15 CPU minutes at tt; --step 8 about 3.
"""
import argparse
import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
PERIOD = 125e-12
T_REF = 50e-12
T0 = 1e-9
SLOT = 250e-12
SETTLE = 130e-12


def crossings(t, v, level, rising):
    """Times where v crosses level (linear interpolation), rising or falling edges only."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise ValueError("crossings: t and v must be equal 1-D arrays of two or more points")
    if not np.all(np.isfinite(v)) or not np.all(np.diff(t) > 0):
        raise ValueError("crossings: non-finite values or time not increasing")
    above = v >= level
    if rising:
        idx = np.where(~above[:-1] & above[1:])[0]
    else:
        idx = np.where(above[:-1] & ~above[1:])[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def edge_per_slot(falls, count, t0=T0, slot=SLOT, settle=SETTLE, period=PERIOD):
    """The one edge in [t0 + k*slot + settle, ... + period) for each slot k; NaN where a slot
    holds none or two (a missing or extra edge: counted by the caller as a glitch)."""
    falls = np.asarray(falls, float)
    if count < 1 or falls.ndim != 1:
        raise ValueError("edge_per_slot: need a 1-D array of edges and at least one slot")
    out = []
    for k in range(count):
        lo = t0 + k * slot + settle
        hit = falls[(falls >= lo) & (falls < lo + period)]
        out.append(hit[0] if len(hit) == 1 else np.nan)
    return np.array(out)


def delay_mod(times, t_ref=T_REF, period=PERIOD):
    """Edge time relative to the reference crossing, modulo the period, in [0, period)."""
    return np.mod(np.asarray(times, float) - t_ref, period)


def inl_dnl(codes, delays, period=PERIOD, ncodes=128):
    """INL and DNL in degrees against the ideal slope of 360/ncodes a code, best offset, mod 360.

    codes ascending; NaN delays (glitch slots) are left out; phases are unwrapped along the codes; the offset is the midrange of the
    residual, so INL is half its peak-to-peak. DNL is over consecutive listed codes.
    """
    codes = np.asarray(codes, float)
    delays = np.asarray(delays, float)
    if len(codes) < 2 or codes.shape != delays.shape or not np.all(np.diff(codes) > 0):
        raise ValueError("inl_dnl: need two or more ascending codes with one delay each")
    if np.all(np.isnan(delays)):
        raise ValueError("inl_dnl: no delay measured")
    ok = np.isfinite(delays)
    codes, delays = codes[ok], delays[ok]
    phase = np.unwrap(delays / period * 2 * math.pi) * 180 / math.pi
    step = 360.0 / ncodes
    resid = phase - codes * step
    inl = (resid.max() - resid.min()) / 2
    dnl = np.abs(np.diff(resid) / np.diff(codes)).max()
    return float(inl), float(dnl), phase


def bits(code):
    return [(code >> i) & 1 for i in range(7)]


def slots(step, last=127):
    """(code, measured) per 250 ps slot. With step > 1 the code passes through c - 1 before each
    multiple of 32 (unmeasured), so a pair's sign never flips while it carries cells (DR-3)."""
    out = []
    for c in range(0, last + 1, step):
        if step > 1 and c % 32 == 0 and c > 0:
            out.append((c - 1, False))
        out.append((c, True))
    return out


# Supplies, the lane's bias block and the bench clock, shared with clk_check.py.
SOURCES = ["Vpi vddpi 0 {vdd}", "Vck vddck 0 {vdd}", "Vss vss 0 0",
           "* the lane's bias block: the bench sinks 20 uA into iref",
           "Ib vddpi iref 20u", "Xbias iref vbn vddpi vss bias",
           "Xiq ckip ckin ckqp ckqn bench_iq"]


def deck(codes):
    iq = (ROOT / "benches" / "lib" / "iq_source.sp").read_text()
    n = len(codes)
    stop = T0 + n * SLOT + 20e-12
    lines = ["pi_table: bench_iq -> pi -> clkgen, codes stepped on a 4 GHz bench ckr",
             ".include header.spice", ".include cells.spice", iq,
             *SOURCES,
             f"Vckr sckr 0 PULSE(0 {{vdd}} {T0 - 10e-12:.4g} 20p 20p 105p 250p)",
             "Rckr sckr ckr 200"]
    for i in range(7):
        pts = [f"0 {{vdd*{bits(codes[0])[i]}}}"]
        for k in range(1, n):
            t = T0 + k * SLOT - SLOT / 2
            pts.append(f"{t:.5g} {{vdd*{bits(codes[k - 1])[i]}}} {t + 20e-12:.5g} {{vdd*{bits(codes[k])[i]}}}")
        lines.append(f"Vp{i} sp{i} 0 PWL({' '.join(pts)})")
        lines.append(f"Rp{i} sp{i} pc{i} 200")
    lines += ["Xpi ckip ckin ckqp ckqn pc6 pc5 pc4 pc3 pc2 pc1 pc0 ckr rstn outp outn vbn vddpi vss pi",
              "Cwp outp vss {2f*wscale*cspread}", "Cwn outn vss {2f*wscale*cspread}",
              "Vrst rstn 0 PWL(0 0 200p 0 220p {vdd})",
              "Xck outp outn rstn ck0 ck180 ck4 ck2 clk1g ckro vddck vss clkgen",
              "* ck0, ck180: 6 fF of wire and 24 fF of T/H, slicer, dfe_sel and demux pins",
              "C0w ck0 vss {6f*wscale*cspread}", "C0p ck0 vss 24f",
              "C1w ck180 vss {6f*wscale*cspread}", "C1p ck180 vss 24f",
              "C4 ck4 vss {8f*wscale*cspread}", "C2 ck2 vss {8f*wscale*cspread}",
              "C1g clk1g vss {6f*wscale*cspread}", "Cro ckro vss 2f",
              ".control", "op", f"tran 1p {stop:.5g}",
              "wrdata pi_table.txt v(ck0) i(Vpi) i(Vck) v(outp) v(outn)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("corner")
    parser.add_argument("--step", type=int, default=1, help="every STEP-th code (1: all 128)")
    parser.add_argument("--out", help="write code,delay_ps to this CSV")
    parser.add_argument("--last", type=int, default=127, help="stop at this code (a partial table)")
    args = parser.parse_args(argv)
    if not 1 <= args.step <= 64:
        raise SystemExit("pi_table: --step must be 1..64")
    sys.path.insert(0, str(ROOT / "tools"))
    import sim  # noqa: E402
    if not 0 < args.last <= 127:
        raise SystemExit("pi_table: --last must be 1..127")
    plan = slots(args.step, args.last)
    codes = [c for c, _ in plan]
    folder = ROOT / "build" / "sim" / f"pi_table-{args.corner}"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "pi_table.sp"
    path.write_text(deck(codes))
    sim.run(path, args.corner, cells=[ROOT / "cells" / "bias.sp", ROOT / "cells" / "pi.sp", ROOT / "cells" / "clkgen.sp"], folder=folder)
    data = np.loadtxt(folder / "pi_table.txt")
    t, ck0, ipi, ick, outp, outn = data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7], data[:, 9]
    import spice_header  # noqa: E402
    vdd = spice_header.resolve(args.corner)[2]  # the corner's or crossing's supply
    level = (ck0.max() + ck0.min()) / 2
    falls = edge_per_slot(crossings(t, ck0, level, rising=False), len(codes))
    keep = [m for _, m in plan]
    codes = [c for c, m in plan if m]
    delays = delay_mod(falls)[keep]
    inl, dnl, phase = inl_dnl(codes, delays)
    ok = np.isfinite(delays)
    for c, d, p in zip(np.array(codes)[ok], delays[ok], phase):
        print(f"{c:3d} {d * 1e12:8.2f} {p:8.2f}")
    print(f"glitch_slots = {int((~np.isfinite(falls)).sum())}")
    settled = t > T0
    diff = (outp - outn)[settled]
    print(f"inl_deg = {inl:.2f}")
    print(f"dnl_deg = {dnl:.2f}")
    print(f"pi_supply_ma = {-ipi[settled].mean() * 1e3:.3f}")
    print(f"clkgen_supply_ma = {-ick[settled].mean() * 1e3:.3f}")
    print(f"pi_out_diff_peak_mv = {diff.max() * 1e3:.1f}")
    print(f"pi_out_cm_mv = {((outp + outn) / 2)[settled].mean() * 1e3:.1f}")
    if vdd:
        print(f"pi_power_mw = {-ipi[settled].mean() * vdd * 1e3:.3f}")
        print(f"clkgen_power_mw = {-ick[settled].mean() * vdd * 1e3:.3f}")
    print(f"codes = {len(codes)}")
    if args.out:
        Path(args.out).write_text("code,delay_ps\n" + "".join(f"{c},{d * 1e12:.3f}\n" for c, d in zip(codes, delays) if np.isfinite(d)))


if __name__ == "__main__":
    main()
