"""The pi bench's deck and measures: the slice's clock chain (bench I/Q -> pi -> clkgen ->
ck0/ck180 with the T/H pair and the lane's clock loads), its code register on clkgen's own ckr and
its code pins stepped by the bench half a ckr cycle or more clear of each rise; the code ramp with
its dips and hold, ckr's rises predicted from the plan and checked, ck0's phase a code averaged on
the circle, INL and DNL on the circle, the ramp's glitches (missing or extra edges, steps over two
codes, narrow pulses), the settle difference, the clocks' duty, the sampling instants of the T/H
pair from a ramp held on both slopes (skew), and the error of interpolating a sparse code table.
"""
from dataclasses import dataclass, field

import numpy as np

from rx16 import decks, timing, wave
from rx16.decks import BenchError

PERIOD = decks.PERIOD          # 8 GHz
UI = decks.UI
CODES = 128
CODE_S = PERIOD / CODES        # one code of phase: 0.977 ps
CKR_CYCLE = 8 * PERIOD         # clkgen's ckr (and clk1g): ck0 / 8, 1 GHz
EDGE = 20e-12                  # the bench's code pin and reset edges (0-100 %)
PIN_R = 100                    # the bench's source resistance on pc and rstn
IQ_C = 20e-15                  # the bench clock driver's output capacitance at each pin (chain_lines)
T_RESET = 0.2e-9               # rstn released here (ns-scale ramp of 20 ps)
RUNT_FRACTION = 0.4            # a pulse (high or low) narrower than this of the period is a glitch
STEP_LIMIT = 2.0               # a step of ck0's phase over this many codes between neighbours is a glitch
FLAT_TO = 1e-6                 # every PWL ends flat here: a B source's pwl goes on with its last slope
T_REF = 50e-12                 # bench_iq's first rising I crossing; later ones one period apart
DIPS = (32, 64, 96, 0)         # the quadrant carries, each stepped back and forth once inside the ramp


@dataclass
class Plan:
    """A code schedule on clkgen's own ckr: the register's rising edges (s, predicted), the code
    on the pins at each, the pins changing `lead` before each edge whose code differs."""
    edges: list                       # ckr's rising edges (s), rising in time
    codes: list                       # the code the register takes at each edge
    lead: float = 0.5 * CKR_CYCLE     # the pins change this long before their edge
    tstop: float = None
    start: int = 0                    # the code on the pins from time zero, before the first change
    notes: dict = field(default_factory=dict)

    def __post_init__(self):
        if len(self.edges) != len(self.codes) or not self.edges:
            raise BenchError("plan: one code for each register edge, at least one")
        if np.any(np.diff(self.edges) <= 0):
            raise BenchError("plan: register edges must rise in time")
        for c in list(self.codes) + [self.start]:
            if not 0 <= int(c) < CODES:
                raise BenchError(f"plan: code {c} outside 0..127")


def ramp_codes(dips=DIPS, hold_code=None, hold_cycles=0):
    """The codes of the ramp, one a ckr rise from code 0 in reset: +1 through every code and
    127 -> 0, and at each carry c of `dips` the step c-1 -> c taken back and again (c-1, c, c-1, c:
    two cycles more a carry); with `hold_code`, that code (reached by +1) repeated `hold_cycles`
    more rises, its pins and register still."""
    out = []
    for code in list(range(1, CODES)) + [0]:
        out.append(code)
        if code in dips:
            out += [(code - 1) % CODES, code]
        if code == hold_code and hold_cycles:
            out += [code] * hold_cycles
    return out


def code_steps(codes, start=0):
    """Each step of the plan in codes, taken on the circle into -64..63 (127 -> 0 is +1)."""
    seq = np.array([start] + list(codes), int)
    return (np.diff(seq) + CODES // 2) % CODES - CODES // 2


def predict_rises(t0, codes, start=0, cycle=CKR_CYCLE, code_s=CODE_S):
    """ckr's rises when the register takes codes[k] at rise k from t0: ckr is ck0 / 8, so each rise
    comes one cycle after the one before, later by the phase step of the code taken at it
    (`code_s` a code: the step of codes[k-1] over the code before, on the circle)."""
    steps = code_steps(codes, start)
    if np.any(np.abs(steps) > 1):
        raise BenchError("plan: a step of more than one code")
    moved = np.concatenate([[0.0], np.cumsum(steps[:-1])]) * code_s
    return [float(t0 + k * cycle + moved[k]) for k in range(len(codes))]


def check_rises(rises, predicted, lead, tol, guard):
    """ckr's rises against the plan: exactly one rise within `tol` of each predicted one and no
    other between them, and the pins still across each: the pins of edge k changed `lead` before
    its predicted rise (for EDGE) and those of edge k+1 change `lead` before its own, both at
    least `guard` from the rise that came. Returns the rises that came; BenchError otherwise."""
    rises = np.asarray(rises, float)
    predicted = np.asarray(predicted, float)
    if predicted.size == 0:
        raise BenchError("ckr: no rise planned")
    span = rises[(rises > predicted[0] - CKR_CYCLE / 2) & (rises < predicted[-1] + CKR_CYCLE / 2)]
    if span.size != predicted.size:
        raise BenchError(f"ckr: {span.size} rises came where {predicted.size} were planned")
    err = span - predicted
    k = int(np.argmax(np.abs(err)))
    if abs(err[k]) > tol:
        raise BenchError(f"ckr: rise {k} came {err[k] * 1e12:+.1f} ps from its predicted time (within {tol * 1e12:g} ps asked)")
    after = span - (predicted - lead + EDGE)
    before = np.append(predicted[1:] - lead, np.inf) - span
    bad = np.nonzero((after < guard) | (before < guard))[0]
    if bad.size:
        raise BenchError(f"ckr: the pins changed within {guard * 1e12:g} ps of rise {int(bad[0])}")
    return span


def pin_sources(edges, codes, lead, vdd, start=0):
    """PWL sources of pc6..pc0 (nodes pcs6..pcs0, behind PIN_R to pc6..pc0): each code presented
    `lead` before its register edge, held to the next one; `start`'s pins before the first change."""
    lines = []
    for bit in range(6, -1, -1):
        level = int(start) >> bit & 1
        pts = [(0.0, level)]
        for t, c in zip(edges, codes):
            b = int(c) >> bit & 1
            if b != level:
                t0 = t - lead
                if t0 <= pts[-1][0] + 1e-15:
                    raise BenchError("plan: register edges closer than the pins' lead and edge")
                pts += [(t0, level), (t0 + EDGE, b)]
                level = b
        pts.append((FLAT_TO, level))
        body = " ".join(f"{t:.6g} {vdd if v else 0:.6g}" for t, v in pts)
        lines += [f"vpc{bit} pcs{bit} 0 pwl({body})", f"rpc{bit} pcs{bit} pc{bit} {PIN_R}"]
    return lines


def chain_lines(plan, vdd, th_in="vcmx vcmx", cell="pi", clk_cell="clkgen", th_cell="th", tho_cell=None, smooth=True):
    """Deck lines of the chain: breakpoint-free bench I/Q, the lane's bias block on a 20 uA bench
    reference, pi with its register on clkgen's own ckr (as in the lane), clkgen, the T/H pair on
    ck0/ck180 fed `th_in`, and the lane's loads: 2 fF of wire on pi's outputs, 6 fF on ck0 and
    ck180 with 3.5 fF of slicer, dfe_sel and demux pins, 4 fF on ck4, ck2 and clk1g, 1.6 fF a side
    on the T/H outputs (wire and three slicer inputs). Nodes: ck0, ck180, ckip/ckin, pickr (ckr),
    pivbn, pithe_p/n, pitho_p/n. Code pins as in pin_sources."""
    iq = (decks.ROOT / "benches" / "lib" / "iq_source.sp").read_text().replace("bench_iq", "pi_iq")
    lines = [iq, "xiq ckip ckin ckqp ckqn pi_iq"]
    # the bench clock as a driver with 20 fF of output capacitance a pin (1 ps with its 50 ohm,
    # against 20 ps edges); tried against the ff time-step failure at the pins, it does not mend
    # it (doc/pi.md, RX-2), and every figure of doc/pi.md was taken with it
    lines += [f"csrc_{n} {n} 0 {IQ_C:.4g}" for n in ("ckip", "ckin", "ckqp", "ckqn")]
    lines += ["ipiref vdd piref 20u", "xpibias piref pivbn vdd 0 bias",
              f"vpirst pirst_s 0 pwl(0 0 {T_RESET:.4g} 0 {T_RESET + EDGE:.4g} {vdd:.6g} {FLAT_TO:.4g} {vdd:.6g})",
              f"rpirst pirst_s pirstn {PIN_R}"]
    lines += pin_sources(plan.edges, plan.codes, plan.lead, vdd, plan.start)
    pins = " ".join(f"pc{b}" for b in range(6, -1, -1))
    lines += [f"xpi ckip ckin ckqp ckqn {pins} pickr pirstn piop pion pivbn vdd 0 {cell}",
              "cw_piop piop 0 {2f*wscale*cspread}", "cw_pion pion 0 {2f*wscale*cspread}",
              f"xclk piop pion pirstn ck0 ck180 ck4 ck2 clk1g pickr vdd 0 {clk_cell}",
              "cw_ck0 ck0 0 {6f*wscale*cspread}", "cw_ck180 ck180 0 {6f*wscale*cspread}",
              "cpin0 ck0 0 3.5f", "cpin180 ck180 0 3.5f",
              "cw_ck4 ck4 0 {4f*wscale*cspread}", "cw_ck2 ck2 0 {4f*wscale*cspread}", "cw_clk1g clk1g 0 {4f*wscale*cspread}",
              f"xpithe {th_in} pithe_p pithe_n ck0 ck180 vdd 0 {th_cell}",
              f"xpitho {th_in} pitho_p pitho_n ck180 ck0 vdd 0 {tho_cell or th_cell}", "vcmx vcmx 0 0.45"]
    for node in ("pithe_p", "pithe_n", "pitho_p", "pitho_n"):
        lines.append(f"cl_{node} {node} 0 {{1f*wscale*cspread+0.6f}}")
    return [decks.breakpoint_free("\n".join(lines)) if smooth else "\n".join(lines)]


def tran_lines(tstop, tmax, probes, name, step=0.5e-12):
    saves = sorted({p.replace(",", ") v(") for p in probes})
    return [f".tran {step:.4g} {tstop:.6g} 0 {tmax:.4g}", ".save " + " ".join(saves), ".control", "set wr_singlescale",
            "run", "rusage all", f"wrdata {name}.dat " + " ".join(probes), "quit", ".endc"]


def run_chain(setup, name, plan, tmax, extra=(), probes=("v(ck0)", "v(ckip,ckin)", "v(pickr)"), th_in="vcmx vcmx",
              cells=None, smooth=True):
    """One transient of the chain on `plan`; returns (t, {probe: wave}). `cells` (text) replaces
    the netlist's pi, clkgen and T/Hs by seeded copies: (text, pi, clkgen, even th, odd th names)."""
    names = {}
    text = []
    if cells is not None:
        text, (names["cell"], names["clk_cell"], names["th_cell"], names["tho_cell"]) = [cells[0]], cells[1:]
    lines = ["vdd vdd 0 {vdd}"] + text + chain_lines(plan, setup.vdd, th_in=th_in, smooth=smooth, **names) + list(extra)
    lines += tran_lines(plan.tstop, tmax, list(probes), name)
    decks.ngspice(setup, name, setup.deck(f"rx16 pi: {name}", "\n".join(lines)), dc_op=True)
    return decks.read(setup, name, list(probes))


# ---------------------------------------------------------------- measures

def make_setup(args):
    """decks.make_setup for a locked corner or a named crossing (tools/spice_header.py): a
    crossing runs as its locked corner with its changes as --set overrides, and the supply that
    the changes give (decks.make_setup reads vdd from the locked corners alone)."""
    import os
    import sys
    if os.environ.get("SIGNOFF_HEADER"):
        return decks.make_setup(args)
    sys.path.insert(0, str(decks.ROOT / "tools"))
    import spice_header
    base, _, vdd, _, _, changes = spice_header.resolve(args.corner, args.set)
    if args.dir is None:
        raise BenchError("a run folder is needed")
    sets = [f"{k}={v:g}" for k, v in changes.items()]
    setup = decks.make_setup(type(args)(**{**vars(args), "corner": base, "set": sets}))
    setup.corner, setup.vdd = args.corner, vdd
    return setup


def circ_mean(phases, period=PERIOD):
    """Mean of phases on the circle (s, in [0, period))."""
    phases = np.asarray(phases, float)
    if phases.size == 0:
        raise BenchError("phase: no edge to average")
    z = np.mean(np.exp(2j * np.pi * phases / period))
    if abs(z) < 1e-9:
        raise BenchError("phase: edges spread over the whole circle")
    return float(np.angle(z) % (2 * np.pi) * period / (2 * np.pi))


def wrap(x, period=PERIOD):
    """x folded into [-period/2, period/2)."""
    return (np.asarray(x, float) + period / 2) % period - period / 2


def edge_phases(falls, t_ref=T_REF, period=PERIOD):
    """Each fall's delay after the bench clock's last rising I crossing, mod one period (s)."""
    return np.mod(np.asarray(falls, float) - t_ref, period)


def code_phases(falls, windows, t_ref=T_REF, period=PERIOD, least=1):
    """ck0's phase in each window [a, b): the circular mean of the falls inside (s, mod period),
    with the count of falls and their largest distance from that mean. A window with fewer than
    `least` falls raises BenchError. Returns arrays (phase, count, spread)."""
    falls = wave._vector(falls, "ck0 falls") if len(falls) else np.array([])
    out, count, spread = [], [], []
    for a, b in windows:
        sel = falls[(falls >= a) & (falls < b)]
        if sel.size < least:
            raise BenchError(f"pi: {sel.size} ck0 falls in [{a * 1e9:.4g}, {b * 1e9:.4g}) ns, {least} needed")
        p = edge_phases(sel, t_ref, period)
        m = circ_mean(p, period)
        out.append(m)
        count.append(sel.size)
        spread.append(float(np.max(np.abs(wrap(p - m, period)))))
    return np.array(out), np.array(count), np.array(spread)


def inl_dnl(codes, phases, period=PERIOD, ncodes=CODES):
    """INL and DNL (deg) of ck0's phase against the code, on the circle.

    codes: every code 0..ncodes-1 once, in any order; phases (s) mod one period. The phases are
    unwrapped along the codes to rise by about 360/ncodes deg a code; the ideal is that slope
    (the circle fixes it: code ncodes is code 0 one turn later) with the offset that minimises the
    largest error (the best line), so INL is half the residual's peak to peak. DNL: the largest
    |step - 360/ncodes| over the ncodes steps, 127 -> 0 included. Returns (inl, dnl, unwrapped
    phase in deg by code, residual in deg by code). A phase that does not turn once forward over the
    codes (each step taken within half a turn) raises BenchError."""
    codes = np.asarray(codes, int)
    phases = np.asarray(phases, float)
    if codes.shape != phases.shape or sorted(codes.tolist()) != list(range(ncodes)):
        raise BenchError(f"inl: need each of the {ncodes} codes once, with one phase each")
    if not np.all(np.isfinite(phases)):
        raise BenchError("inl: a phase is not finite")
    order = np.argsort(codes)
    deg = np.asarray(phases[order], float) / period * 360.0
    step = 360.0 / ncodes
    steps = (np.diff(np.append(deg, deg[0])) + 180.0) % 360.0 - 180.0    # each step into (-180, 180], 127 -> 0 last
    turn = float(np.sum(steps))
    if abs(turn - 360.0) > 1e-6:
        raise BenchError(f"inl: the phase turns {turn:.1f} deg over the codes, not once forward")
    unwrapped = deg[0] + np.concatenate([[0.0], np.cumsum(steps[:-1])])
    resid = unwrapped - np.arange(ncodes) * step
    resid = resid - (resid.max() + resid.min()) / 2
    inl = float(np.max(np.abs(resid)))
    dnl = float(np.max(np.abs(steps - step)))
    return inl, dnl, unwrapped, resid


def interp_error(phases, table_codes, period=PERIOD, ncodes=CODES):
    """The largest error (s) of the model's interpolation on `table_codes` against all codes:
    the table's phases unwrapped to rise with the code, code ncodes one period after code 0, and
    linear interpolation between (as the model, rx16/model_fit.py pi_phases and pi_phase).
    phases: ck0's phase for codes 0..ncodes-1 (s, mod period). Returns (error, code where it lies)."""
    phases = np.asarray(phases, float)
    if phases.shape != (ncodes,) or not np.all(np.isfinite(phases)):
        raise BenchError(f"interp: need a finite phase for each of {ncodes} codes")
    table = sorted(set(int(c) for c in table_codes))
    if not table or table[0] != 0 or table[-1] >= ncodes:
        raise BenchError("interp: the table's codes start at 0 and lie in 0..127")
    xs = table + [ncodes]
    ys = [phases[0] % period]
    for c in table[1:]:
        ys.append(ys[-1] + (phases[c] - ys[-1]) % period)
    ys.append(ys[0] + period)
    if np.any(np.diff(ys) <= 0):
        raise BenchError("interp: the table's phase does not rise with the code")
    model = np.interp(np.arange(ncodes), xs, ys)
    err = wrap(phases - model, period)
    worst = int(np.argmax(np.abs(err)))
    return float(abs(err[worst])), worst


def fewest_codes(phases, limit, period=PERIOD, ncodes=CODES):
    """The fewest evenly spaced codes from 0 (1, 2, 4, ... 128) whose table interpolates every
    code within `limit` (s): (count, error). A table whose phase does not rise with the code is
    one the model refuses (rx16/model_fit.py pi_phases), so it does not count. (None, nan) when
    no table does, all 128 codes included (ck0's phase steps back somewhere)."""
    n = 1
    while n <= ncodes:
        try:
            err, _ = interp_error(phases, range(0, ncodes, ncodes // n), period, ncodes)
        except BenchError:
            err = None
        if err is not None and err <= limit:
            return n, err
        n *= 2
    return None, float("nan")


def pulses(t, v, level):
    """Widths of ck0's high and low pulses between crossings of `level`: (starts, widths, high)."""
    rises = wave.crossings(t, v, level, "rise")
    falls = wave.crossings(t, v, level, "fall")
    edges = np.concatenate([rises, falls])
    kind = np.concatenate([np.ones(rises.size, bool), np.zeros(falls.size, bool)])
    order = np.argsort(edges)
    edges, kind = edges[order], kind[order]
    if edges.size < 2:
        raise BenchError("glitches: ck0 has fewer than two edges")
    return edges[:-1], np.diff(edges), kind[:-1]


@dataclass
class Glitches:
    missing: int
    extra: int
    runts: int
    steps: int
    largest_step_codes: float
    narrowest_s: float
    worst_step_at: int = -1          # the window index whose step from the one before is the largest judged

    @property
    def total(self):
        return self.missing + self.extra + self.runts + self.steps


def count_glitches(t, ck0, vdd, windows, codes, t_from, t_to, period=PERIOD, t_ref=T_REF, judged=None):
    """The glitches of a code ramp on ck0 between t_from and t_to.

    windows: one register cycle a code ([a, b), in time order) and codes the code held in each.
    - missing or extra edges: the intervals between ck0's falls, each counted as round(interval /
      period) periods; an interval of n > 1 periods is n - 1 missing edges, one of 0 an extra edge;
    - narrow pulses: a high or low pulse under RUNT_FRACTION of the period;
    - steps: ck0's phase a code (its falls in the window averaged on the circle) against the
      window before, in codes, over STEP_LIMIT codes in magnitude; only where the plan's step
      (codes[k+1] - codes[k]) is in `judged` (all if None): a step of one code that moves the
      phase by more than two codes either way.
    Returns Glitches (the largest step: the largest |phase step| in codes among the judged)."""
    level = vdd / 2
    falls = wave.crossings(t, ck0, level, "fall")
    falls = falls[(falls >= t_from) & (falls < t_to)]
    if falls.size < 3:
        raise BenchError("glitches: fewer than three ck0 falls in the ramp")
    n = np.round(np.diff(falls) / period).astype(int)
    missing = int(np.sum(np.maximum(n - 1, 0)))
    extra = int(np.sum(n == 0))
    starts, widths, _ = pulses(t, ck0, level)
    inside = (starts >= t_from) & (starts + widths < t_to)
    widths = widths[inside]
    runts = int(np.sum(widths < RUNT_FRACTION * period))
    narrowest = float(widths.min()) if widths.size else float("nan")
    phase, _, _ = code_phases(falls, windows, t_ref, period)
    codes = np.asarray(codes, int)
    plan_steps = np.diff(codes)
    keep = np.ones(plan_steps.size, bool) if judged is None else np.isin(plan_steps, list(judged))
    got = wrap(np.diff(phase), period)
    off = np.where(keep, got / CODE_S, 0.0)
    big = np.abs(off) > STEP_LIMIT
    worst = int(np.argmax(np.abs(off))) + 1 if off.size else -1
    largest = float(np.max(np.abs(got[keep] / CODE_S))) if np.any(keep) else 0.0
    return Glitches(missing, extra, runts, int(np.sum(big)), largest, narrowest, worst)


def ramp_instant(falls, held, ramp, rate, up, down):
    """A T/H's sampling instant against `falls` and its gain, from its held values at those falls
    on a ramp up at +rate (falls in `up` = (a, b)) and back down at -rate (`down`): held = g r(f + a)
    + c with r rising from ramp[0] to ramp[1] and falling to ramp[2]; the pedestal and offset c are
    common to both slopes and cancel. Returns (a, g), a in s."""
    falls, held = np.asarray(falls, float), np.asarray(held, float)
    if falls.shape != held.shape or falls.ndim != 1:
        raise BenchError("skew: one held value a fall")
    t0, tp, t1 = ramp
    fits = []
    for lo, hi in (up, down):
        sel = (falls > lo) & (falls < hi)
        if sel.sum() < 3:
            raise BenchError("skew: fewer than three falls on a slope")
        slope, icpt = np.polyfit(falls[sel], held[sel], 1)
        if np.max(np.abs(held[sel] - (slope * falls[sel] + icpt))) > 0.5e-3:
            raise BenchError("skew: the held values do not follow the ramp within 0.5 mV")
        fits.append((slope, icpt))
    (b_up, c_up), (b_dn, c_dn) = fits
    g = (b_up - b_dn) / (2 * rate)
    if not g > 0:
        raise BenchError("skew: the T/H's gain on the ramp is not positive (slopes swapped?)")
    # up: g rate (f + a - t0) + g v0 + c; down: -g rate (f + a - t1) + g v0 + c
    a = ((c_up - c_dn) / g + rate * (t0 + t1)) / (2 * rate)
    return float(a), float(g)


def worst_abs(values):
    """(index, value) of the largest magnitude; BenchError on an empty or non-finite list."""
    values = np.asarray(values, float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise BenchError("no finite value to take the worst of")
    i = int(np.argmax(np.abs(values)))
    return i, float(values[i])


def ramp_readings(codes, phases, start=0):
    """Each code's reading on the ramp and the re-readings at its dips.

    codes: the code the register took at each rise (ramp_codes), phases: ck0's phase read in each
    of those cycles (s, mod period). A code's reading is the one after the first +1 step onto it
    (code 0's after 127 -> 0, not the one from reset); a later reading after a step of -1 or +1
    onto a code already read is a re-reading (the dips), a cycle that holds its code none.
    Returns (phase by code 0..127, [(cycle index, code, re-reading less reading, s)]); BenchError
    when the lists differ in length, a phase is not finite or a code is never reached by +1."""
    codes = [int(c) for c in codes]
    phases = np.asarray(phases, float)
    if phases.shape != (len(codes),) or not np.all(np.isfinite(phases)):
        raise BenchError("ramp: one finite phase for each cycle of the plan")
    steps = code_steps(codes, start)
    first, again = {}, []
    for k, (c, s) in enumerate(zip(codes, steps)):
        if s == 1 and c not in first:
            first[c] = phases[k]
        elif s != 0 and c in first:
            again.append((k, c, float(wrap(phases[k] - first[c]))))
    missing = sorted(set(range(CODES)) - set(first))
    if missing:
        raise BenchError(f"ramp: code(s) {missing[:5]} never reached by a +1 step")
    return np.array([first[c] for c in range(CODES)]), again


def seed_clocks(t, ck0, ck180, level, t_from, t_to):
    """ck0's and ck180's duty (%) and ck180's fall after ck0's (s) over the whole cycles in
    [t_from, t_to), each the cycle farthest from its nominal (50 %, half a period), as the timing
    bench takes them (rx16/timing.py). ValueError when a clock gives no whole cycle there, a cycle
    with more than one fall or one more than a fifth away from the period (a clock that stopped or
    ran irregularly)."""
    t = np.asarray(t, float)
    sel = (t >= t_from) & (t < t_to)
    if sel.sum() < 2:
        raise ValueError("clocks: no samples in the window")
    t, ck0, ck180 = t[sel], np.asarray(ck0, float)[sel], np.asarray(ck180, float)[sel]
    for name, v in (("ck0", ck0), ("ck180", ck180)):
        cycles = np.diff(wave.crossings(t, v, level, "rise"))
        odd = cycles[np.abs(cycles - PERIOD) > 0.2 * PERIOD]
        if odd.size:
            raise ValueError(f"{name} ran irregularly: a cycle of {odd[0] * 1e12:.1f} ps")
    duty0 = timing.farthest(timing.duty_pct(t, ck0, level), 50.0, "ck0 duty")
    duty180 = timing.farthest(timing.duty_pct(t, ck180, level), 50.0, "ck180 duty")
    spacing = timing.farthest(timing.fall_spacing(t, ck0, ck180, level), PERIOD / 2, "ck180's fall after ck0's")
    return duty0, duty180, spacing


def first_phases(falls, starts, t_ref=T_REF, period=PERIOD, within=None):
    """ck0's phase at its first fall at or after each of `starts` (s, mod period); BenchError when
    no fall comes within `within` (1.5 periods if None) of a start."""
    falls = np.sort(wave._vector(falls, "ck0 falls"))
    starts = np.asarray(starts, float)
    within = 1.5 * period if within is None else within
    i = np.searchsorted(falls, starts, side="left")
    if np.any(i >= falls.size) or np.any(falls[np.minimum(i, falls.size - 1)] - starts > within):
        k = int(np.nonzero((i >= falls.size) | (falls[np.minimum(i, falls.size - 1)] - starts > within))[0][0])
        raise BenchError(f"pi: no ck0 fall within {within * 1e12:.0f} ps of {starts[k] * 1e9:.4g} ns")
    return edge_phases(falls[i], t_ref, period)
