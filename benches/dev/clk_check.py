#!/usr/bin/env python3
"""Clock path while running: bench_iq -> pi -> clkgen with clkgen's own ckr, at one corner.

    python3 benches/dev/clk_check.py CORNER      # tt, ss, ff or a crossing (tools/spice_header.py)

rstn is released at 0.5 ns; the code is 31 and the bench moves it to 32 at 2.6 ns (pair A's sign
flips there, at zero weight), registered on the next ckr rise. Prints ck0/ck180 duty (the cycle
farthest from 50%) and ck180's fall after ck0's (the edge farthest from 62.5 ps) from LOAD_SETTLE
after the register's first code load (and not before SETTLE) to the step, the load's own recovery
beside them, as the timing bench takes them (rx16/timing.py), the delay from each divider's clock edge to its output, the ck0 fall delay before and after the step,
the shortest ck0 high and low time (a runt shows there), and the supply currents. About
3 CPU minutes at tt.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
import pi_table as pt  # noqa: E402
from rx16 import timing  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
STEP_AT = 2.6e-9
STOP = 4.6e-9
SETTLE = 1.4e-9     # 0.9 ns after the reset's release, as in the timing bench: clkgen's self-bias settled
LOAD_SETTLE = 0.6e-9  # the first code load's phase jump recovered (five cycles at ss -20 C, design run)


def code_sources(before, after, at):
    out = []
    for i in range(7):
        b, a = (before >> i) & 1, (after >> i) & 1
        out.append(f"Vp{i} sp{i} 0 PWL(0 {{vdd*{b}}} {at:.4g} {{vdd*{b}}} {at + 20e-12:.4g} {{vdd*{a}}})")
        out.append(f"Rp{i} sp{i} pc{i} 200")
    return out


def deck():
    iq = (ROOT / "benches" / "lib" / "iq_source.sp").read_text()
    lines = ["clk_check: bench_iq -> pi -> clkgen, reset release, one code step",
             ".include header.spice", ".include cells.spice", iq,
             *pt.SOURCES]
    lines += code_sources(31, 32, STEP_AT)
    lines += ["Xpi ckip ckin ckqp ckqn pc6 pc5 pc4 pc3 pc2 pc1 pc0 ckr rstn outp outn vbn vddpi vss pi",
              "Cwp outp vss {2f*wscale*cspread}", "Cwn outn vss {2f*wscale*cspread}",
              "Vrst rstn 0 PWL(0 0 500p 0 520p {vdd})",
              "Xck outp outn rstn ck0 ck180 ck4 ck2 clk1g ckr vddck vss clkgen",
              "C0w ck0 vss {6f*wscale*cspread}", "C0p ck0 vss 24f",
              "C1w ck180 vss {6f*wscale*cspread}", "C1p ck180 vss 24f",
              "C4 ck4 vss {8f*wscale*cspread}", "C2 ck2 vss {8f*wscale*cspread}",
              "C1g clk1g vss {6f*wscale*cspread}",
              ".control", "op", "print v(ck4) v(ck2) v(clk1g) v(ckr)",
              f"tran 1p {STOP:.4g}",
              "wrdata clk_check.txt v(ck0) v(ck180) v(ck4) v(ck2) v(clk1g) v(ckr) i(Vpi) i(Vck) v(outp) v(outn)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("corner")
    args = parser.parse_args(argv)
    sys.path.insert(0, str(ROOT / "tools"))
    import sim  # noqa: E402
    folder = ROOT / "build" / "sim" / f"clk_check-{args.corner}"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "clk_check.sp"
    path.write_text(deck())
    log = sim.run(path, args.corner, cells=[ROOT / "cells" / "bias.sp", ROOT / "cells" / "pi.sp", ROOT / "cells" / "clkgen.sp"], folder=folder)
    for line in log.splitlines():
        if line.startswith(("v(ck4)", "v(ck2)", "v(clk1g)", "v(ckr)")):
            print("op in reset:", line.strip())
    d = np.loadtxt(folder / "clk_check.txt")
    t = d[:, 0]
    names = ["ck0", "ck180", "ck4", "ck2", "clk1g", "ckr", "ipi", "ick", "outp", "outn"]
    v = {n: d[:, 2 * i + 1] for i, n in enumerate(names)}
    import spice_header  # noqa: E402
    vdd = float(spice_header.resolve(args.corner)[2])  # the corner's or crossing's supply
    half = vdd / 2
    edges = {n: (pt.crossings(t, v[n], half, True), pt.crossings(t, v[n], half, False))
             for n in names[:6]}
    # The register takes its first code (0 -> 31, a phase jump of 87 degrees) at the first ckr rise
    # after the release; the cycles around a phase jump are no duty reading, so the steady window
    # starts SETTLE after that load and ends at the step. The load's recovery is printed beside it.
    load = edges["ckr"][0]
    load = load[load > 0.5e-9]
    if load.size == 0:
        raise SystemExit("clk_check: no ckr rise after the reset's release")
    start = max(SETTLE, load[0] + LOAD_SETTLE)
    steady = t < STEP_AT
    for n in ("ck0", "ck180"):
        duty = timing.duty_pct(t[steady], v[n][steady], half, start)
        print(f"{n}_duty_pct = {timing.farthest(duty, 50.0, n):.2f}")
        near = timing.duty_pct(t[t < start], v[n][t < start], half, load[0])
        print(f"{n}_duty_after_load_pct = {timing.farthest(near, 50.0, n):.2f} (first code load at {load[0] * 1e12:.1f} ps)")
    spacing = timing.fall_spacing(t[steady], v["ck0"][steady], v["ck180"][steady], half, start)
    print(f"ck180_fall_after_ck0_ps = {timing.farthest(spacing, 62.5e-12, 'spacing') * 1e12:.2f}")
    r0, f0 = edges["ck0"]
    print(f"first ck4 rise after reset release: {edges['ck4'][0][0] * 1e12:.1f} ps")
    for clk, out in (("ck0", "ck4"), ("ck4", "ck2"), ("ck2", "clk1g"), ("clk1g", "ckr")):
        ro = edges[out][0]
        rc = edges[clk][0]
        dl = [x - rc[rc < x][-1] for x in ro if (rc < x).any()]
        print(f"{clk}_rise_to_{out}_rise_ps = {np.mean(dl) * 1e12:.1f} (n={len(dl)})")
    # the step: ck0 falls before and after
    reg = edges["ckr"][0]
    reg = reg[reg > STEP_AT][0]
    before = pt.delay_mod(f0[(f0 > reg - 500e-12) & (f0 < reg)])
    after = pt.delay_mod(f0[(f0 > reg + 200e-12) & (f0 < reg + 700e-12)])
    print(f"code step registered at ckr rise {reg * 1e12:.1f} ps")
    print(f"ck0_fall_before_ps = {before.mean() * 1e12:.2f} (spread {np.ptp(before) * 1e12:.2f})")
    print(f"ck0_fall_after_ps = {after.mean() * 1e12:.2f} (spread {np.ptp(after) * 1e12:.2f})")
    print(f"step_ps = {(after.mean() - before.mean()) * 1e12:.2f}")
    ok = (r0 > 1.0e-9)
    r, f = r0[ok], f0[f0 > r0[ok][0]]
    n = min(len(r), len(f))
    highs = f[:n] - r[:n]
    lows = r[1:n] - f[:n - 1]
    print(f"ck0 high min/max ps = {highs.min() * 1e12:.1f} / {highs.max() * 1e12:.1f}; low min/max = {lows.min() * 1e12:.1f} / {lows.max() * 1e12:.1f}")
    m = t > 1.0e-9
    print(f"pi_supply_ma = {-v['ipi'][m].mean() * 1e3:.3f} ({-v['ipi'][m].mean() * vdd * 1e3:.3f} mW)")
    print(f"clkgen_supply_ma = {-v['ick'][m].mean() * 1e3:.3f} ({-v['ick'][m].mean() * vdd * 1e3:.3f} mW)")
    diff = (v["outp"] - v["outn"])[m]
    print(f"pi_out: outp {v['outp'][m].min():.3f}..{v['outp'][m].max():.3f} V, diff peak {diff.max() * 1e3:.0f} mV, cm {((v['outp'] + v['outn']) / 2)[m].mean():.3f} V")


if __name__ == "__main__":
    main()
