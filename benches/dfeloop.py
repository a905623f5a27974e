#!/usr/bin/env python3
"""rx16 select-loop bench (dfeloop, DR-4): the measurement after benches/dfeloop.sp, and its deck.

    python3 benches/dfeloop.py            post step: reads $SIGNOFF_DIR/dfeloop.dat, prints figures
    python3 benches/dfeloop.py --deck     writes benches/dfeloop.sp from the pattern below

The deck closes both paths' six slicers and dfe_sel at 16 Gb/s on ck0/ck180 from a stand-in for
clkgen's drivers. Each path's slicer input sits 15 mV above or below the threshold that the
previous bit selects (+h1 after a 1, -h1 after a 0), so on every transition the +h1 and -h1
slicers disagree (dh = 0, dl = 1) and only the select gives the right bit; on a repeated bit they
agree. The sent bits are known, so every decision is checked.

Slack of the select loop. A loop bit n is one whose slicers disagree (bit n differs from bit n-1,
so the select decides it), whose select moved (bit n-1 differs from bit n-3: the other path's
latch changed) and whose own latch changes (bit n differs from bit n-2). On such a bit the taking
latch's input (its select AOI22's output, !bit) holds bit n before the select moves, whatever the
slicers hold by then, and can reach !bit n only after it: the selected decision arriving.

    t_sel   = when the other path's select latch's inner nodes moved to bit n-1: the first of its
              storage node x (= !q, which the AOI22 takes beside q) and q to cross vdd/2
    t_in    = the last crossing of vdd/2 by the taking latch's input after t_sel and before that
              latch closes (it must end at !bit n; none there fails)
    t_close = the taking latch's closing edge (the earlier of its two clocks' crossings, ck0's fall
              and ck180's rise for the even latch)
    d_pass  = that latch's pass delay, input or clock to q: the worst over the run of q's
              crossing less the later of its opening edge and its input's last crossing
    latest  = t_close - d_pass - (t_in - t_sel): the latest t_sel that still gives bit n in time
    slack   = latest - t_sel = t_close - d_pass - t_in

Where the slicers' outputs reach the AOI22 after the select, t_in - t_sel holds more than the
gate's own delay, so the figure is on the safe side. On this design's latches (each passes in the
half-period opposite its slicer's evaluation) two such bits cannot follow each other, so the loop
never adds up over a run; the figure is one bit's.
slack_ps is the worst (smallest) over the loop bits of both paths. slicer_clk_to_q_ps is the
latest data-slicer output crossing after its evaluation edge (15 mV of overdrive), for the
loop budget's first term. A bit whose latch holds the
wrong value after closing is a wrong decision; a slicer that decided other than its input asks
is a slicer error. Any wrong decision or slicer error, a missing crossing, or fewer than
MIN_LOOP_BITS loop bits prints no figure and exits non-zero. Times are in seconds inside.
"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

sys.path.insert(0, str(ROOT / "benches"))

import cpu_time  # noqa: E402
from rx16 import spice, timing, wave  # noqa: E402
from rx16.prbs import prbs7  # noqa: E402

UI = 62.5e-12
T_EVAL0 = 300e-12        # bit 0's evaluation edge (ck180 rising) at the bench's clock source
LEAD = 20e-12            # each level changes this long before its evaluation edge at the source
RAMP = 10e-12            # level ramps
OVERDRIVE = 0.015        # V, above or below the selected threshold
H1_CODES = {"e": 20, "o": 40}   # +-h1 of the two paths in DAC codes (1.5 mV a code at tt)
PREAMBLE = 4             # zeros first: both slicers agree, so the latches start known
MIN_LOOP_BITS = 8


def pattern():
    """The sent bits: a preamble of zeros, an alternating run, pairs (each second bit of a pair is
    a loop bit), PRBS7 and a tail."""
    return [0] * PREAMBLE + [1, 0] * 4 + [1, 1, 0, 0, 1, 1, 0, 0, 1] + prbs7(40) + [1, 1, 1, 0, 0, 1, 1]


def level(bit, prev, h1):
    """Slicer input (V) for `bit` after `prev`: OVERDRIVE about the threshold prev selects."""
    return (h1 if prev else -h1) + (OVERDRIVE if bit else -OVERDRIVE)


def intended(bits, path):
    """(dh, dl) each data slicer of `path` ('e' even bits, 'o' odd) must decide, bit by bit."""
    out = []
    for n, b in enumerate(bits):
        if (n % 2 == 0) != (path == "e"):
            continue
        prev = bits[n - 1] if n else 0
        v = level(b, prev, 1.0)           # h1 in units of itself: the sign is what matters
        out.append((n, int(v > 1.0), int(v > -1.0)))
    return out


# ------------------------------------------------------------------------------------- deck
def _pwl(path, bits):
    """PWL of one path's differential level, in terms of the deck's parameter lsb."""
    h1 = H1_CODES[path]
    first = 0 if path == "e" else 1
    pts, last = [], None
    for n in range(first, len(bits), 2):
        prev = bits[n - 1] if n else 0
        sign = "+" if bits[n] else "-"
        value = f"{{{'' if prev else '-'}{h1}*lsb{sign}{OVERDRIVE}}}"
        t = T_EVAL0 + n * UI - LEAD
        if last is None:
            pts.append(f"0 {value}")
        elif value != last:
            pts.append(f"{(t - RAMP) * 1e12:.1f}p {last} {t * 1e12:.1f}p {value}")
        last = value
    return f"PWL({' '.join(pts)})"


def driver_copy():
    """clkgen's clock driver (clkgen_drv in cells/clkgen.sp) renamed dfeloop_ckdrv: the deck
    gets only the cells it instantiates by name, and clkgen_drv is not one."""
    text = (ROOT / "cells" / "clkgen.sp").read_text()
    start = text.index(".subckt clkgen_drv ")
    end = text.index(".ends clkgen_drv", start) + len(".ends clkgen_drv")
    return text[start:end].replace("clkgen_drv", "dfeloop_ckdrv")


def deck_text(bits=None):
    bits = pattern() if bits is None else bits
    t_stop = T_EVAL0 + (len(bits) + 4.5) * UI
    codes = {f"dh{p}": 256 + H1_CODES[p] for p in "eo"}
    codes.update({f"dl{p}": 256 - H1_CODES[p] for p in "eo"})
    codes.update({"ee": 256, "eo": 256})

    def pins(code):
        return " ".join("vdd" if code >> b & 1 else "0" for b in range(8, -1, -1))

    period = 2 * UI * 1e12
    DRIVER = driver_copy()
    return f"""dfeloop: select loop of the unrolled first tap at 16 Gb/s, 15 mV at the slicers (DR-4)
* GENERATED by benches/dfeloop.py --deck (its docstring defines slack_ps); do not edit by hand.
* Even slicers evaluate while ck180 = 1, odd ones while ck0 = 1 (as in the lane); dfe_sel's even
* latch passes while ck0 = 1, the odd one while ck180 = 1. Bit n is evaluated {T_EVAL0 * 1e12:.0f} ps + n UI after
* time zero at the clock source (even n on the even path), plus the stand-in's delay.
.param lsb={{1.098*vdd/512}}
* the slicers' supply is up at time zero, so their threshold DACs start settled at the operating
* point (from a ramp their 2-3 ns time constant, LR-9, would outlast the run)
Vdd vdd 0 {{vdd}}
* dfe_sel's supply ramps from 0 V with the clocks low: its two latches pass while ck0 = ck180 = 0,
* so its select AOI22s close a loop with no operating point of its own (as the timing bench found)
Vsel vsel 0 PWL(0 0 100p {{vdd}})

* ---- clocks: a stand-in for clkgen's drivers: an inverter about as strong as its saturating
* stage (12:8 slvt fins) and a copy of clkgen_drv (device for device, checked by tests/test_dfeloop.py) ----
{DRIVER}
* ck0 is high {T_EVAL0 * 1e12 - period / 2:.1f}..{T_EVAL0 * 1e12:.1f} ps, ck180 from {T_EVAL0 * 1e12:.1f} ps, period {period:.0f} ps, at the source;
* both low before (the reset state); 12 ps source edges
Vs0 s0 0 PULSE({{vdd}} 0 {T_EVAL0 * 1e12 - period / 2 - 6:.1f}p 12p 12p {period / 2 - 12:.1f}p {period:.0f}p)
Vs180 s180 0 PULSE({{vdd}} 0 {T_EVAL0 * 1e12 - 6:.1f}p 12p 12p {period / 2 - 12:.1f}p {period:.0f}p)
Xg0 s0 a0 vdd 0 dfe_sel_inv nf=10
Xg180 s180 a180 vdd 0 dfe_sel_inv nf=10
Xd0 a0 ck0 vdd 0 dfeloop_ckdrv
Xd180 a180 ck180 vdd 0 dfeloop_ckdrv
Cwa0 a0 0 {{0.15f*wscale*cspread}}
Cwa180 a180 0 {{0.15f*wscale*cspread}}
* the lane's load on the two lines besides the slicers and dfe_sel: 30 um of wire, both T/Hs,
* two demux pins a line (one minimum inverter each) and, on ck0, the ck4 divider's flip-flop
* (its clock inverter and four minimum gates: about two minimum inverters)
Cw_ck0 ck0 0 {{6f*wscale*cspread}}
Cw_ck180 ck180 0 {{6f*wscale*cspread}}
Vcm vcm 0 0.45
Xthe vcm vcm the_p the_n ck0 ck180 vdd 0 th
Xtho vcm vcm tho_p tho_n ck180 ck0 vdd 0 th
Xpd0a ck0 pd0a vdd 0 dfe_sel_inv nf=1
Xpd0b ck0 pd0b vdd 0 dfe_sel_inv nf=1
Xpd1a ck180 pd1a vdd 0 dfe_sel_inv nf=1
Xpd1b ck180 pd1b vdd 0 dfe_sel_inv nf=1
Xpd0c ck0 pd0c vdd 0 dfe_sel_inv nf=1
Xpd0d ck0 pd0d vdd 0 dfe_sel_inv nf=1

* ---- slicer inputs: 0.45 V common mode, level changes {LEAD * 1e12:.0f} ps before each evaluation edge ----
Vlve lve 0 {_pwl("e", bits)}
Vlvo lvo 0 {_pwl("o", bits)}
Eep inep 0 vol='0.45+v(lve)/2'
Een inen 0 vol='0.45-v(lve)/2'
Eop inop 0 vol='0.45+v(lvo)/2'
Eon inon 0 vol='0.45-v(lvo)/2'

* ---- the six slicers: data at +-h1 ({H1_CODES['e']} codes even, {H1_CODES['o']} odd), error slicers at 0 as load ----
Xs_dhe inep inen ck180 dhe dhe_b {pins(codes['dhe'])} vdd vdd 0 slicer
Xs_dle inep inen ck180 dle dle_b {pins(codes['dle'])} vdd vdd 0 slicer
Xs_ee inep inen ck180 ee ee_b {pins(codes['ee'])} vdd vdd 0 slicer
Xs_dho inop inon ck0 dho dho_b {pins(codes['dho'])} vdd vdd 0 slicer
Xs_dlo inop inon ck0 dlo dlo_b {pins(codes['dlo'])} vdd vdd 0 slicer
Xs_eo inop inon ck0 eo eo_b {pins(codes['eo'])} vdd vdd 0 slicer
* slicer outputs to dfe_sel: 5 um of wire each, as in the lane
Cw_dhe dhe 0 {{1f*wscale*cspread}}
Cw_dle dle 0 {{1f*wscale*cspread}}
Cw_ee ee 0 {{1f*wscale*cspread}}
Cw_dho dho 0 {{1f*wscale*cspread}}
Cw_dlo dlo 0 {{1f*wscale*cspread}}
Cw_eo eo 0 {{1f*wscale*cspread}}

* ---- dfe_sel, force off; outputs into 1 fF of wire and a demux input each ----
Xsel dhe dle dho dlo ee eo 0 0 vsel ck0 ck180 de do ye yo vsel 0 dfe_sel
Cw_de de 0 {{2f*wscale*cspread}}
Cw_do do 0 {{2f*wscale*cspread}}
Cw_ye ye 0 {{2f*wscale*cspread}}
Cw_yo yo 0 {{2f*wscale*cspread}}

.tran 0.5p {t_stop * 1e12:.1f}p 0 1p
.save v(vdd) v(ck0) v(ck180) v(lve) v(lvo) v(dhe) v(dle) v(dho) v(dlo) v(xsel.qe) v(xsel.qo) v(xsel.mbe) v(xsel.mbo) v(xsel.xe) v(xsel.xo) v(de) v(do)
.control
set wr_singlescale
set wr_vecnames
run
wrdata dfeloop.dat v(vdd) v(ck0) v(ck180) v(lve) v(lvo) v(dhe) v(dle) v(dho) v(dlo) v(xsel.qe) v(xsel.qo) v(xsel.mbe) v(xsel.mbo) v(xsel.xe) v(xsel.xo)
rusage all
quit
.endc
.end
"""


# -------------------------------------------------------------------------------- measurement
class BenchError(RuntimeError):
    """A crossing is missing, a decision is wrong or the run is unusable: no figure."""


def clock_edges(t, ck0, ck180, half, t_from=None):
    """Every capture edge of the two latches in time order, and which kind it is.

    'a' edges: ck0 rises with ck180 falling (even latch opens, odd latch closes); 'b' edges:
    ck180 rises with ck0 falling (even closes, odd opens, even slicers evaluate). Each edge is
    the earlier crossing of its pair. ValueError if the two kinds do not alternate."""
    t_to = t[-1] - 0.5 * UI            # a rise at the very end may have no fall beside it yet
    a, _ = timing.edge_pairs(t, ck0, ck180, half, t_from, t_to)
    b, _ = timing.edge_pairs(t, ck180, ck0, half, t_from, t_to)
    edges = np.concatenate([a, b])
    kind = np.array(["a"] * a.size + ["b"] * b.size)
    order = np.argsort(edges)
    edges, kind = edges[order], kind[order]
    if np.any(kind[1:] == kind[:-1]):
        raise ValueError("ck0 and ck180 edges do not alternate")
    return edges, kind


def _last(times, lo, hi):
    c = times[(times > lo) & (times < hi)]
    return float(c[-1]) if c.size else None


def loop_slack(t, w, bits, t_first, vdd):
    """Figures of one run. w: waves ck0, ck180, qe, qo, mbe, mbo (the latches' inner outputs and
    inputs), xe, xo (their storage nodes), dhe, dle, dho, dlo; bits: the sent bits; t_first: bit 0's levels are in place from
    here (its evaluation is the first ck180 rise after it). Returns a dict; BenchError if no figure
    may be printed."""
    half = vdd / 2
    try:
        edges, kind = clock_edges(t, w["ck0"], w["ck180"], half, t_first)
    except ValueError as error:
        raise BenchError(str(error)) from None
    start = np.nonzero((kind == "b") & (edges > t_first))[0]
    if start.size == 0:
        raise BenchError("no ck180 rise after the first bit's levels")
    j0 = int(start[0])
    if j0 + len(bits) + 2 >= edges.size:
        raise BenchError(f"the run holds {edges.size - j0} clock edges after the first bit, "
                         f"{len(bits) + 3} needed")
    cross = {k: (wave.crossings(t, w[k], half, "rise"), wave.crossings(t, w[k], half, "fall"))
             for k in ("qe", "qo", "xe", "xo", "mbe", "mbo")}
    both = {k: np.sort(np.concatenate(v)) for k, v in cross.items()}

    # slicer decisions, read as each slicer's evaluation ends (its SR latch holds them)
    slicer_errors, clk_to_q = 0, []
    for path, (hk, lk) in (("e", ("dhe", "dle")), ("o", ("dho", "dlo"))):
        for n, dh, dl in intended(bits, path):
            if n < 1:
                continue
            tr = edges[j0 + n + 1] - 2e-12
            got = [int(wave.sample(t, w[k], [tr])[0] > half) for k in (hk, lk)]
            slicer_errors += got != [dh, dl]
            for k in (hk, lk):      # the slicer's clock-to-output at 15 mV, where its output moved
                c = wave.crossings(t, w[k], half, "rise" if got[k == lk] else "fall")
                c = c[(c > edges[j0 + n]) & (c < tr)]
                clk_to_q += list(c - edges[j0 + n])

    wrong, wrong_bits, d_pass, rows, late = 0, [], {"e": [], "o": []}, [], []
    for n in range(1, len(bits)):
        path, other = ("e", "o") if n % 2 == 0 else ("o", "e")
        q, q_other, mb = f"q{path}", f"q{other}", f"mb{path}"
        t_eval, t_open, t_close, t_next = edges[j0 + n:j0 + n + 4]
        held = wave.sample(t, w[q], [t_close + 0.8 * (t_next - t_close)])[0] > half
        if int(held) != bits[n]:
            wrong += 1
            wrong_bits.append(n)
        # the pass delay, where q changed for this bit
        if n >= 2 and bits[n] != bits[n - 2]:
            t_q = _last(cross[q][0 if bits[n] else 1], t_open - 0.25 * UI, t_next)
            if t_q is not None:
                t_in = _last(both[mb], t_eval - UI, t_q)
                d_pass[path].append(t_q - max(t_open, t_in if t_in is not None else -np.inf))
        # the loop bits
        if n >= 3 and bits[n] != bits[n - 1] and bits[n - 1] != bits[n - 3] and bits[n] != bits[n - 2]:
            t_q_other = _last(cross[q_other][0 if bits[n - 1] else 1], edges[j0 + n - 1], t_close)
            t_x_other = _last(cross[f"x{other}"][1 if bits[n - 1] else 0], edges[j0 + n - 1], t_close)
            if t_q_other is None or t_x_other is None:
                late.append(f"bit {n}: the other latch's q or x never crossed to bit {n - 1}")
                continue
            t_sel = min(t_q_other, t_x_other)
            t_in = _last(both[mb], t_sel, t_close)
            if t_in is None:
                late.append(f"bit {n}: the select AOI22's output did not cross between the select moving "
                            "and the latch closing")
                continue
            toward = cross[mb][1 if bits[n] else 0]     # the input is !bit: falls for a 1
            if not np.any(np.isclose(toward, t_in, rtol=0, atol=1e-15)):
                late.append(f"bit {n}: the select AOI22's output was not at !bit when the latch closed")
                continue
            rows.append((n, path, t_sel, t_in, t_close))
    if slicer_errors or wrong:
        raise BenchError(f"{wrong} wrong decisions ({', '.join(map(str, wrong_bits[:8]))}) and {slicer_errors} "
                         f"slicer errors in {len(bits) - 1} bits")
    if late:
        raise BenchError("; ".join(late))
    if not clk_to_q:
        raise BenchError("no data slicer's output moved")
    if len(rows) < MIN_LOOP_BITS:
        raise BenchError(f"{len(rows)} loop bits, at least {MIN_LOOP_BITS} needed")
    worst_pass = {}
    for path in "eo":
        if not d_pass[path]:
            raise BenchError(f"the {path} latch's q never changed: no pass delay")
        worst_pass[path] = max(d_pass[path])
    slacks = [(t_close - worst_pass[path] - t_in, n, t_in - t_sel) for n, path, t_sel, t_in, t_close in rows]
    worst = min(slacks)
    return {"slack_ps": worst[0] * 1e12, "worst_bit": worst[1], "select_to_input_ps": worst[2] * 1e12,
            "pass_delay_even_ps": worst_pass["e"] * 1e12, "pass_delay_odd_ps": worst_pass["o"] * 1e12,
            "slicer_clk_to_q_ps": max(clk_to_q) * 1e12, "loop_bits": len(rows), "wrong_decisions": 0, "bits_checked": len(bits) - 1}


def read_run(folder):
    t, raw = wave.read_wrdata(Path(folder) / "dfeloop.dat")
    w = {k[2:-1].replace("xsel.", ""): v for k, v in raw.items()}
    need = ("vdd", "ck0", "ck180", "dhe", "dle", "dho", "dlo", "qe", "qo", "xe", "xo", "mbe", "mbo")
    missing = [k for k in need if k not in w]
    if missing:
        raise ValueError(f"dfeloop.dat lacks {', '.join(missing)}")
    return t, w


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--deck", action="store_true", help="write benches/dfeloop.sp")
    parser.add_argument("folder", nargs="?", help="the run's folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if args.deck:
        (ROOT / "benches" / "dfeloop.sp").write_text(deck_text())
        return 0
    folder = args.folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("dfeloop: no run folder and no $SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        log = (Path(folder) / "run.log").read_text(errors="replace")
        bad = spice.ERROR.search(log)
        if bad or "No. of Data Rows" not in log:
            raise BenchError(f"ngspice did not finish the deck ({bad[0].strip() if bad else 'no data rows'})")
        cpu = cpu_time.analysis_cpu_s(log)
        t, w = read_run(folder)
        vdd = float(w["vdd"][-1])
        figures = loop_slack(t, w, pattern(), T_EVAL0 - LEAD, vdd)
    except (BenchError, ValueError, OSError) as error:
        print(f"dfeloop: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
