#!/usr/bin/env python3
"""Write the design benches of dfe_sel and demux (plain ngspice decks, checks in .control).

    python3 benches/dev/dfe_make.py        # writes benches/dev/dfe_sel_tb.sp and demux_tb.sp

Both decks carry PRBS7 (rx16.prbs) as PWL sources behind a real source impedance and CMOS
drivers; the expected bits are written into the decks, which count mismatches themselves.
Time zero of the interface page (a ck0 falling edge) is at T0 here; bit n is sampled at
T0 + n UI, even n on the even path.
"""
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))
from rx16.prbs import prbs7  # noqa: E402

UI = 62.5  # ps
T0 = 250.0  # ps, first ck0 fall of the pattern
EDGE = 10.0  # ps, source edges
RESET = 100.0  # ps: dfe_sel's rstn rises here (20 ps ramp), with both clocks still low, as clkgen holds them in reset


def pwl(levels, start, step, name_v="vdd"):
    """PWL text (times in ps) for a level sequence, level i from start + i*step, EDGE-long edges."""
    pts = [(0.0, levels[0])]
    for i, lev in enumerate(levels):
        t = start + i * step
        if i and lev != levels[i - 1]:
            pts += [(t - EDGE / 2, levels[i - 1]), (t + EDGE / 2, lev)]
    text = " ".join(f"{t:.2f}p {{{name_v}*{v}}}" for t, v in pts)
    return f"PWL({text})"


DRIVERS = """
* bench driver: the source through 100 ohm into two CMOS inverters (real edges and impedance)
.subckt dfe_tb_drv a y vdd vss nf1=1 nf2=2
Np1 m a vdd vdd pmos_lvt l=20n nfin={nf1}
Nn1 m a vss vss nmos_lvt l=20n nfin={nf1}
Np2 y m vdd vdd pmos_lvt l=20n nfin={nf2}
Nn2 y m vss vss nmos_lvt l=20n nfin={nf2}
Cm m vss {0.15f*wscale*cspread}
.ends dfe_tb_drv
"""


def source(name, net, wave, nf1=2, nf2=4, wire=None):
    lines = [f"V{name} s_{name} 0 {wave}", f"R{name} s_{name} r_{name} 100",
             f"X{name} r_{name} {net} vdd 0 dfe_tb_drv nf1={nf1} nf2={nf2}"]
    if wire:
        lines.append(f"Cw{name} {net} 0 {{{wire}*wscale*cspread}}")
    return "\n".join(lines)


def clock(name, net, first_rise, period, high, wire, nf1=4, nf2=16):
    """A PULSE clock whose 50% rising edge is at first_rise (ps), high for `high` ps at 50%."""
    td = first_rise - EDGE / 2
    wave = f"PULSE(0 {{vdd}} {td:.2f}p {EDGE}p {EDGE}p {high - EDGE:.2f}p {period}p)"
    return source(name, net, wave, nf1, nf2, wire)


def control_check(checks, label):
    """ngspice lines that sample (net, time ps, expected 0/1) after linearize and count errors."""
    out = [f"let {label}_err = 0", f"let {label}_n = 0"]
    for net, t, exp in checks:
        out.append(f"let k = floor({t:.2f}e-12/tstep + 0.5)")
        out.append(f"let bit = v({net})[k] gt vdd/2")
        out.append(f"if bit ne {exp}")
        out.append(f"  let {label}_err = {label}_err + 1")
        out.append(f"  echo mismatch {net} at {t:.1f} ps, expected {exp}")
        out.append("end")
        out.append(f"let {label}_n = {label}_n + 1")
    out.append(f'echo "{label}_errors = $&{label}_err"')
    out.append(f'echo "{label}_checked = $&{label}_n"')
    return out


def dfe_sel_deck(ta=45.0, skew=0.0):
    n_prbs, n_frc = 127, 16
    total = n_prbs + 3 * n_frc
    b = prbs7(total)
    e = [b[(n + 17) % total] ^ b[(n + 5) % total] for n in range(total)]
    # force: bits [127, 143) frc = 1 fval = 1; [143, 159) frc = 1 fval = 0; then frc = 0
    frc = [1 if n_prbs <= n < n_prbs + 2 * n_frc else 0 for n in range(total)]
    fval = [1 if n < n_prbs + n_frc else 0 for n in range(total)]
    marginal = [n % 3 != 2 for n in range(total)]  # the +-h1 slicers disagree on two bits in three
    dh, dl = [], []
    for n in range(total):
        prev = b[n - 1] if n else 0
        if marginal[n]:
            dh.append(b[n] if prev == 1 else 1 - b[n])
            dl.append(b[n] if prev == 0 else 1 - b[n])
        else:
            dh.append(b[n])
            dl.append(b[n])
    expect = [(fval[n] and dh[n] or (not fval[n]) and dl[n]) if frc[n] else b[n] for n in range(total)]
    expect = [int(x) for x in expect]

    def path(seq, parity):
        # net of one path: from T0 + n UI (+ ta) it holds seq[n], n of the path's parity
        lev = []
        for i in range(total):
            n = i if i % 2 == parity else i - 1
            lev.append(seq[n] if n >= 0 else 0)
        return pwl(lev, T0, UI) + " td={ta}"

    skip = set(range(0, 6)) | set(range(n_prbs - 2, n_prbs + 3)) | set(range(n_prbs + n_frc - 2, n_prbs + n_frc + 3)) \
        | set(range(n_prbs + 2 * n_frc - 2, n_prbs + 2 * n_frc + 3))
    checks = []
    for n in range(total):
        if n in skip:
            continue
        t = T0 + n * UI + 200.0  # late in the hold phase (the latch's captured value), before the next opening
        checks.append(("de" if n % 2 == 0 else "do", t, expect[n]))
        checks.append(("ye" if n % 2 == 0 else "yo", t, e[n]))
    t_end = T0 + total * UI + 250.0
    first_edge = min(T0 - UI, T0 - skew) - EDGE / 2
    if RESET + 20 > first_edge or RESET + 20 > min(t for _, t, _ in checks):
        raise ValueError("rstn must rise before the first clock edge and the first checked bit")
    frc_wave = pwl([frc[n] for n in range(total)], T0 - 30.0, UI)
    fval_wave = pwl([fval[n] for n in range(total)], T0 - 30.0, UI)
    lines = [
        "dfe_sel design bench: PRBS7 with a known previous-bit dependence, force, loop timing",
        "* GENERATED by benches/dev/dfe_make.py; do not edit. Remake: python3 benches/dev/dfe_make.py",
        ".include header.spice",
        ".include cells.spice",
        "* ta: slicer SR-latch output time after the start of its evaluation, at the PWL source;",
        "* the drivers add their own delay, measured at the pins (t_arrive_e)",
        f".param ta={ta}p",
        DRIVERS,
        "Vdd vdd 0 {vdd}",
        "Vdut vdut 0 {vdd}",
        "* reset as the lane gives it: rstn = 0 at the operating point (every latch at 0, clocks low,",
        "* inputs at their first levels), released before the clocks start; 100 ohm like the lane's",
        f"Vrst s_rst 0 PWL(0 0 {RESET:.1f}p 0 {RESET + 20:.1f}p {{vdd}})",
        "Rrst s_rst rstn 100",
        "* clocks: time 0 of the interface page = ck0 falling at T0; 6 fF of wire each",
        clock("ck0", "ck0", T0 - UI, 2 * UI, UI, "6f"),
        clock("ck180", "ck180", T0 - skew, 2 * UI, UI, "6f"),
        "* slicer outputs (SR latches): even bits change at T0 + n UI + ta, odd the same, 1 fF wire;",
        "* ta = 45 ps puts them about 30 ps after the evaluation starts at the pins at every corner",
        source("dhe", "dhe", path(dh, 0), wire="1f"),
        source("dle", "dle", path(dl, 0), wire="1f"),
        source("dho", "dho", path(dh, 1), wire="1f"),
        source("dlo", "dlo", path(dl, 1), wire="1f"),
        source("ee", "ee", path(e, 0), wire="1f"),
        source("eo", "eo", path(e, 1), wire="1f"),
        source("frc", "frc", frc_wave),
        source("fval", "fval", fval_wave),
        "Xdut dhe dle dho dlo ee eo frc fval rstn ck0 ck180 de do ye yo vdut 0 dfe_sel",
        "* loads: 1 fF of wire and 1 fF for the demux's input (a latch or two flip-flops, about",
        "* 0.5 fF) and the other path's select gates inside dfe_sel",
        "Cwde de 0 {2f*wscale*cspread}", "Cwdo do 0 {2f*wscale*cspread}",
        "Cwye ye 0 {2f*wscale*cspread}", "Cwyo yo 0 {2f*wscale*cspread}",
        f".tran 1p {t_end:.1f}p",
        ".control",
        "run",
        f"meas tran idd avg i(vdut) from={T0 + 8 * UI:.1f}p to={T0 + 120 * UI:.1f}p",
        "let pw = -idd*v(vdd)[0]*1e6",
        'echo "dfe_sel_power_uw = $&pw"',
        "linearize v(vdd) v(ck0) v(ck180) v(de) v(do) v(ye) v(yo) v(dhe) v(dho) v(ee)",
        "let vdd = v(vdd)[0]",
        "let tstep = 1p",
        "* edge times at the pins, phase against the first ck0 rise at the pins",
        "meas tran tck0 when v(ck0)=0.35 rise=1",
        "let vh = vdd/2",
        "let n = length(time)",
        "let t = time[1,n-1]",
        "let ph0 = t - tck0 - 125p*floor((t - tck0)/125p)",
    ]
    # transition phases of each net against the ck0 rise (even) or ck180 rise (odd), from ts on
    for net, shift in (("de", 0), ("ye", 0), ("dhe", 62.5), ("ee", 62.5), ("do", 62.5), ("dho", 0)):
        lines += [
            f"let bb = v({net}) gt vh",
            "let ch = (bb[1,n-1] - bb[0,n-2]) ne 0",
            f"let ch = ch * (t gt {T0 + 6 * UI:.1f}p) * (t lt {T0 + (n_prbs - 3) * UI:.1f}p)",
            f"let ph = ph0 - {shift}p + 125p*(ph0 lt {shift}p)",
            f"let late = vecmax(ph*ch - 1*(1-ch))",
            f"let early = -vecmax(-ph*ch - 1*(1-ch))",
            f'echo "{net}: transitions from $&early to $&late s after {"ck0" if shift == 0 else "ck180"} rises"',
        ]
    lines += control_check(checks, "dfe")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def demux_words(n_rises):
    """The demux's words on this bench's clocks, stepped edge by edge from the order cells/demux.sp
    documents (*rx16 block interfaces*, "Inside the blocks", demux), with ideal flip-flops that
    each take the value before the edge. Edge r of each clock: ck0 rise r at T0 + (2r - 1) UI, ck180 rise r half a
    period later; the bench's ck4 and ck2 are low at first and toggle after ck0 rises 0, 1, 2, ..
    and 0, 2, 4, .. (ck4 rises at 0, 2, 4, .., ck2 at 0, 4, 8, ..). The streams, as dfe_sel gives
    them: de holds even bit 2r - 2 at ck180 rise r (around ck0's fall), do odd bit 2r - 3 at ck0
    rise r (around its rise). Returns, per ck0 rise r >= 1, the stream index of each of q0..q7
    held from ck180 rise r - 1 until ck0 rise r (None: not yet known), and whether q changes at
    ck180 rise r - 1, ck0 rise r or ck180 rise r (a sample near rise r would race it then)."""
    if not isinstance(n_rises, int) or n_rises < 2:
        raise ValueError("n_rises must be a whole number of at least 2")

    def nor(x, y):
        return None if None in (x, y) and 1 not in (x, y) else int(not (x or y))

    reg = dict.fromkeys(["a4", "b", "a4h", "a4d", "bh", "a4dh", "e0", "e0h", "e1", "e1h", "e2", "e2h",
                         "e3", "o0", "o0h", "o1", "o1h", "o2", "o2h", "o3"])
    q = [None] * 8
    ck4 = ck2 = 0
    words, loads = {}, []

    def load(sel, pins, srcs):
        # a mux into each q flip-flop: the new bit when its enable is 1, q kept when 0
        changed = False
        for i, src in zip(pins, srcs):
            new = reg[src] if sel == 1 else (q[i] if sel == 0 else None)
            changed |= new != q[i] or sel is None
            q[i] = new
        return changed

    for r in range(n_rises):
        if r >= 1:
            words[r] = list(q)
        # ck0 rise r (k0): the even half loads when le = !(b | a4d) was 1 before the edge
        le = nor(reg["b"], reg["a4d"])
        before = dict(reg)
        loads.append(("ck0", r, load(le, (0, 2, 4, 6), ("e3", "e2", "e1", "e0"))))
        reg["a4"] = ck4
        reg["b"] = ck2 if ck4 == 0 else before["b"]   # ck2 taken only where ck4 is low
        reg["a4d"] = before["a4h"]
        for k in range(3):
            reg[f"e{k}h"] = before[f"e{k}"]
            reg[f"o{k + 1}"] = before[f"o{k}h"]
        reg["o0"] = 2 * r - 3 if 2 * r - 3 >= 0 else None
        ck4 ^= 1
        if ck4:
            ck2 ^= 1
        # ck180 rise r (k180): the odd half loads when lo = !(bh | a4dh) was 1 before the edge
        lo = nor(reg["bh"], reg["a4dh"])
        before = dict(reg)
        loads.append(("ck180", r, load(lo, (1, 3, 5, 7), ("o3", "o2", "o1", "o0"))))
        reg["a4h"], reg["bh"], reg["a4dh"] = before["a4"], before["b"], before["a4d"]
        for k in range(3):
            reg[f"o{k}h"] = before[f"o{k}"]
            reg[f"e{k + 1}"] = before[f"e{k}h"]
        reg["e0"] = 2 * r - 2 if 2 * r - 2 >= 0 else None
    changed = {("ck0", r): c for clock, r, c in loads if clock == "ck0"}
    changed.update({("ck180", r): c for clock, r, c in loads if clock == "ck180"})
    return {r: (w, changed[("ck180", r - 1)] or changed[("ck0", r)] or changed.get(("ck180", r), True))
            for r, w in words.items()}


# The bench's ck4 follows ck0 by D4 = 50 ps, clkgen's figure at tt (*rx16 block interfaces*,
# "Inside the blocks", demux), and ck2 follows ck4 by D2 = 30 ps (clkgen's 34 ps in the timing
# bench at ss -20 C). The demux takes ck2 into b through a mux that ck4 switches, so ck4 must
# reach it after b's master closes on k0d; with 20 ps the bench lost that race at ss -20 C and q
# kept its old word (doc/failures.md). clkgen gives 64-72 ps for ck4 there (timing bench).
D4, D2 = 50.0, 30.0


def demux_deck(d4=D4, d2=D2, n_bits=127 + 33):
    b = prbs7(n_bits)
    e = [b[(n + 17) % n_bits] ^ b[(n + 5) % n_bits] for n in range(n_bits)]
    tq = 20.0  # ps: dfe_sel latch clock-to-output, at the source

    def path(seq, parity):
        # dfe_sel-like net: bit n (of this parity) from T0 + (n+1) UI + tq for 2 UI
        lev = []
        for i in range(n_bits):
            n = i if i % 2 == parity else i - 1
            lev.append(seq[n] if n >= 0 else 0)
        return pwl(lev, T0 + UI + tq, UI)

    # clocks at the sources: ck4 toggles at ck0 rises + d4 (rises at even ck0 rises j = 0, 2, ..),
    # ck2 at ck4 rises + d2 (rises at j = 0, 4, 8, ..); ck0 rise j at T0 + (2j - 1) UI
    lines = [
        "demux design bench: 1:8 of PRBS7 at 16 Gb/s, ck4/ck2 divider delays d4, d2",
        "* GENERATED by benches/dev/dfe_make.py; do not edit. Remake: python3 benches/dev/dfe_make.py",
        ".include header.spice",
        ".include cells.spice",
        f".param d4={d4}p d2={d2}p",
        DRIVERS,
        "Vdd vdd 0 {vdd}",
        "Vd1 vd1 0 {vdd}",
        "Vd2 vd2 0 {vdd}",
        clock("ck0", "ck0", T0 - UI, 2 * UI, UI, "6f"),
        clock("ck180", "ck180", T0, 2 * UI, UI, "6f"),
        f"Vck4 s_ck4 0 PULSE(0 {{vdd}} {{{T0 - UI - EDGE / 2:.2f}p+d4}} {EDGE}p {EDGE}p {2 * UI - EDGE:.2f}p {4 * UI}p)",
        "Rck4 s_ck4 r_ck4 100", "Xck4 r_ck4 ck4 vdd 0 dfe_tb_drv nf1=4 nf2=16", "Cwck4 ck4 0 {4f*wscale*cspread}",
        f"Vck2 s_ck2 0 PULSE(0 {{vdd}} {{{T0 - UI - EDGE / 2:.2f}p+d4+d2}} {EDGE}p {EDGE}p {4 * UI - EDGE:.2f}p {8 * UI}p)",
        "Rck2 s_ck2 r_ck2 100", "Xck2 r_ck2 ck2 vdd 0 dfe_tb_drv nf1=4 nf2=16", "Cwck2 ck2 0 {4f*wscale*cspread}",
        "* dfe_sel-like streams: nfin 3 drivers like its latch outputs, 1 fF wire",
        source("de", "de", path(b, 0), 2, 3, "1f"),
        source("do", "do", path(b, 1), 2, 3, "1f"),
        source("ye", "ye", path(e, 0), 2, 3, "1f"),
        source("yo", "yo", path(e, 1), 2, 3, "1f"),
        "Xd1 de do ck0 ck180 ck4 ck2 q7 q6 q5 q4 q3 q2 q1 q0 vd1 0 demux",
        "Xd2 ye yo ck0 ck180 ck4 ck2 e7 e6 e5 e4 e3 e2 e1 e0 vd2 0 demux",
        "* outputs: 20 um (4 fF) of wire and a logic input (an nfin 1 inverter) each",
    ]
    for pre in ("q", "e"):
        for j in range(8):
            lines.append(f"Cw{pre}{j} {pre}{j} 0 {{4f*wscale*cspread}}")
            lines.append(f"Xl{pre}{j} {pre}{j} l{pre}{j} vdd 0 dfe_sel_inv nf=1")
    t_end = T0 + n_bits * UI + 200.0
    lines += [f".tran 1p {t_end:.1f}p", ".control", "run",
              f"meas tran i1 avg i(vd1) from={T0 + 16 * UI:.1f}p to={T0 + (n_bits - 8) * UI:.1f}p",
              f"meas tran i2 avg i(vd2) from={T0 + 16 * UI:.1f}p to={T0 + (n_bits - 8) * UI:.1f}p",
              'echo "demux_current_a = $&i1 $&i2"',
              "linearize v(vdd) v(ck0) v(ck4) v(ck2) " + " ".join(f"v(q{j}) v(e{j})" for j in range(8)),
              "let vdd = v(vdd)[0]", "let tstep = 1p",
              "meas tran tck2f when v(ck2)=0.35 fall=1",
              "* divider delays at the pins: ck4 rise 3 follows ck0 rise 5, ck2 rise 2 follows ck4 rise 3",
              "meas tran tck2r when v(ck2)=0.35 rise=2",
              "meas tran tck4r when v(ck4)=0.35 rise=3",
              "meas tran tck0r when v(ck0)=0.35 rise=5",
              "let pd4 = tck4r - tck0r", "let pd2 = tck2r - tck4r",
              'echo "divider delays at the pins: ck4 after ck0 $&pd4 s, ck2 after ck4 $&pd2 s"',
              "let n = length(time)", "let t = time[1,n-1]", "let vh = vdd/2",
              "let ph = t - tck2f - 500p*floor((t - tck2f)/500p)",
              "let late = 0", "let early = 1"]
    for pre in ("q", "e"):
        for j in range(8):
            lines += [f"let bb = v({pre}{j}) gt vh", "let ch = (bb[1,n-1] - bb[0,n-2]) ne 0",
                      f"let ch = ch * (t gt {T0 + 24 * UI:.1f}p)",
                      "let lat1 = vecmax(ph*ch - 1*(1-ch))", "let ear1 = -vecmax(-ph*ch - 1*(1-ch))",
                      "if lat1 gt late", "  let late = lat1", "end", "if ear1 lt early", "  let early = ear1", "end"]
    lines += ['echo "q transitions from $&early to $&late s after the ck2 fall at the pin"']
    # words: sample at ck2 rise (ck0 rise r = 4p) at the sources + 20 ps (clk1g's divider delay),
    # as the logic takes them; each holds the bits demux_words gives for that rise
    checks = []
    p = 3
    model = demux_words(2 * n_bits)
    while True:
        t = T0 + (8 * p - 1) * UI + 20.0  # + d4 + d2, added in the deck
        word, moving = model[4 * p]
        if t > t_end - 150 or None in word or max(word) >= n_bits:
            break
        if moving:
            raise ValueError(f"the demux's q changes next to ck0 rise {4 * p}: no word to sample there")
        for j in range(8):
            checks.append((f"q{j}", t, b[word[j]]))
            checks.append((f"e{j}", t, e[word[j]]))
        p += 1
    lines += [ln.replace("e-12/tstep", "e-12/tstep + (d4val + d2val)/tstep") for ln in
              control_check(checks, "demux")]
    lines += [".endc", ".end"]
    text = "\n".join(lines) + "\n"
    return text.replace("let tstep = 1p", f"let tstep = 1p\nlet d4val = {d4}p\nlet d2val = {d2}p")


def main(argv=None):
    """No argument: write the two committed decks. --ta TA OUT: the dfe_sel deck with the slicer
    outputs TA ps after their evaluation starts (at the source), for the setup sweep. --skew PS OUT:
    ck180 PS ps early against ck0 (both its edges), for the hold race between the two latches. --demux D4 D2 OUT: a shorter (72-bit) demux
    deck at other divider delays (ps), for the delay sweep, written to OUT."""
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--ta"]:
        if len(argv) != 3:
            raise SystemExit("usage: dfe_make.py [--ta TA_PS OUT]")
        Path(argv[2]).write_text(dfe_sel_deck(float(argv[1])))
        return
    if argv[:1] == ["--skew"]:
        if len(argv) != 3:
            raise SystemExit("usage: dfe_make.py [--skew PS OUT]")
        Path(argv[2]).write_text(dfe_sel_deck(skew=float(argv[1])))
        return
    if argv[:1] == ["--demux"]:
        if len(argv) != 4:
            raise SystemExit("usage: dfe_make.py [--demux D4_PS D2_PS OUT]")
        Path(argv[3]).write_text(demux_deck(float(argv[1]), float(argv[2]), 72))
        return
    if argv:
        raise SystemExit("usage: dfe_make.py [--demux D4_PS D2_PS OUT]")
    (HERE / "dfe_sel_tb.sp").write_text(dfe_sel_deck())
    (HERE / "demux_tb.sp").write_text(demux_deck())


if __name__ == "__main__":
    main()
