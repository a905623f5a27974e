"""What the pi and pistep benches share: the deck of the slice's clock chain (bench I/Q -> pi ->
clkgen -> ck0/ck180 with the T/H pair and the lane's clock loads) with its code stepped by the
bench, and the measures on its waves: ck0's phase a code, averaged on the circle over the code's
register cycle, INL and DNL on the circle, the glitches of a code ramp (missing or extra edges,
steps over two codes, narrow pulses), the settle difference, the sampling instants of the T/H pair
from a ramp held on both slopes (skew), and the error of interpolating a sparse code table.
"""
from dataclasses import dataclass, field

import numpy as np

from rx16 import decks, wave
from rx16.decks import BenchError

PERIOD = decks.PERIOD          # 8 GHz
UI = decks.UI
CODES = 128
CODE_S = PERIOD / CODES        # one code of phase: 0.977 ps
EDGE = 20e-12                  # the bench's code and ckr edges (0-100 %)
PIN_R = 100                    # the bench's source resistance on pc and ckr
IQ_C = 20e-15                  # the bench clock driver's output capacitance at each pin (chain_lines)
T_RESET = 0.2e-9               # rstn released here (ns-scale ramp of 20 ps)
RUNT_FRACTION = 0.4            # a pulse (high or low) narrower than this of the period is a glitch
STEP_LIMIT = 2.0               # a step of ck0's phase over this many codes between neighbours is a glitch
FLAT_TO = 1e-6                 # every PWL ends flat here: a B source's pwl goes on with its last slope
T_REF = 50e-12                 # bench_iq's first rising I crossing; later ones one period apart


@dataclass
class Plan:
    """A code schedule: the register edge times (s), the code presented for each, and the clock."""
    edges: list                       # register clock rising edges (s), rising in time
    codes: list                       # the code the register takes at each edge
    ckr: str = "bench"                # "bench": pi's ckr from a bench source; "own": clkgen's ckr
    cycle: float = 250e-12            # the bench ckr's period (s) when ckr is "bench"
    tstop: float = None
    lead: float = None                # the pins change this long before their edge (half a cycle if None)
    high: float = None                # the bench ckr's high time (half a cycle if None)
    start: int = 0                    # the code on the pins from time zero, before the first change
    notes: dict = field(default_factory=dict)

    def __post_init__(self):
        if len(self.edges) != len(self.codes) or not self.edges:
            raise BenchError("plan: one code for each register edge, at least one")
        if np.any(np.diff(self.edges) <= 0):
            raise BenchError("plan: register edges must rise in time")
        for c in self.codes:
            if not 0 <= int(c) < CODES:
                raise BenchError(f"plan: code {c} outside 0..127")


def bench_plan(codes, t_first, cycle):
    """The register clocked from the bench at 1/`cycle`: code k taken at t_first + k * cycle."""
    return Plan([t_first + k * cycle for k in range(len(codes))], list(codes), "bench", cycle)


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
    reference, pi (its register on the bench's ckr or on clkgen's own ckr, as `plan` says), clkgen,
    the T/H pair on ck0/ck180 fed `th_in`, and the lane's loads: 2 fF of wire on pi's outputs, 6 fF
    on ck0 and ck180 with 3.5 fF of slicer, dfe_sel and demux pins, 4 fF on ck4, ck2 and clk1g,
    1.6 fF a side on the T/H outputs (wire and three slicer inputs). Nodes: ck0, ck180, ckip/ckin,
    pickr (pi's register clock), pivbn, pithe_p/n, pitho_p/n. Code pins as in pin_sources."""
    iq = (decks.ROOT / "benches" / "lib" / "iq_source.sp").read_text().replace("bench_iq", "pi_iq")
    lines = [iq, "xiq ckip ckin ckqp ckqn pi_iq"]
    # the bench clock as a driver with 20 fF of output capacitance a pin (1 ps with its 50 ohm,
    # against 20 ps edges); tried against the ff time-step failure at the pins, it does not mend
    # it (doc/pi.md, RX-2), and every figure of doc/pi.md was taken with it
    lines += [f"csrc_{n} {n} 0 {IQ_C:.4g}" for n in ("ckip", "ckin", "ckqp", "ckqn")]
    lines += ["ipiref vdd piref 20u", "xpibias piref pivbn vdd 0 bias",
             f"vpirst pirst_s 0 pwl(0 0 {T_RESET:.4g} 0 {T_RESET + EDGE:.4g} {vdd:.6g} {FLAT_TO:.4g} {vdd:.6g})", f"rpirst pirst_s pirstn {PIN_R}"]
    lead = plan.lead if plan.lead is not None else plan.cycle / 2 if plan.ckr == "bench" else 0.5e-9
    lines += pin_sources(plan.edges, plan.codes, lead, vdd, plan.start)
    if plan.ckr == "bench":
        # rising edges at plan.edges[0] + k * cycle (10-90 % about the edge), high half a cycle
        first = plan.edges[0] - EDGE / 2
        period = plan.cycle
        high = plan.high if plan.high is not None else period / 2
        if np.any(np.abs((np.array(plan.edges) - plan.edges[0]) / period - np.round((np.array(plan.edges) - plan.edges[0]) / period)) > 1e-6):
            raise BenchError("plan: bench register edges must lie on the bench ckr's grid")
        lines += [f"vckr ckrs 0 pulse(0 {vdd:.6g} {first:.6g} {EDGE:.4g} {EDGE:.4g} {high - EDGE:.6g} {period:.6g})",
                  f"rckr ckrs pickr {PIN_R}", "ccko ckro 0 0.6f"]
        ckro = "ckro"
    elif plan.ckr == "own":
        ckro = "pickr"
    else:
        raise BenchError(f"plan: ckr is 'bench' or 'own', not {plan.ckr!r}")
    pins = " ".join(f"pc{b}" for b in range(6, -1, -1))
    lines += [f"xpi ckip ckin ckqp ckqn {pins} pickr pirstn piop pion pivbn vdd 0 {cell}",
              "cw_piop piop 0 {2f*wscale*cspread}", "cw_pion pion 0 {2f*wscale*cspread}",
              f"xclk piop pion pirstn ck0 ck180 ck4 ck2 clk1g {ckro} vdd 0 {clk_cell}",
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


def run_chain(setup, name, plan, tmax, extra=(), probes=("v(ck0)", "v(ckip,ckin)"), th_in="vcmx vcmx", cells=None,
              smooth=True):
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
        raise BenchError("pistep: ck0 has fewer than two edges")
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
        raise BenchError("pistep: fewer than three ck0 falls in the ramp")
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
