#!/usr/bin/env python3
"""Write cells/pi.sp, the CML phase interpolator, and prove its code path glitch-free.

    python3 tools/gen_pi.py            # checks the decode (codes, steps, hazards), writes cells/pi.sp
    python3 tools/gen_pi.py --check    # checks only

128 codes a period of the 8 GHz clock. Pair A (on I) and pair B (on Q) share 32 unit tails; cell k
is on B for the codes c where bit 5 of (c - k - 1) mod 128 is clear, so n = c mod 32 cells are on B
in quadrants 0 and 2 and 32 - n in 1 and 3: one cell moves a step, 127 -> 0 included. A is negative
in quadrants 1 and 2, B in 2 and 3, so a pair's sign flips only where none of its cells is on.

The binary pins pc[6:0] are turned into Gray code ahead of the register (g6 = pc6, gi = pc(i+1)
xor pc(i)), where a glitch is harmless: the register samples settled data on ckr's rising edge.
Seven flip-flops store the Gray code, reset to 0 (= code 0), so a +-1 step changes exactly one
stored bit. Behind the register every gate is static CMOS:

    signs       A negative = g5, B negative = g6, straight from the stored bits
    q0          = g6 xor g5: position s = c mod 64 has the reflected Gray code (q0 g4 g3 g2 g1 g0)
    rows        R = s >> 3 has the Gray code (q0 g4 g3); W[x] = (R in x..x+3, mod 8):
                W0 = q0', W2 = g4, W4 = q0, W1 and W3 one gate each
    columns     v = the Gray value of (g2 g1 g0) and u_j = (v > j), j = 0..6, both polarities
    cell 8a+b   on B = Da (Db + X) + Db X', with Da = W[a], Db = W[a+1], X = u_b (a even) or
                u_(6-b)' (a odd: the row's lower bits run reflected); b = 7: on B = Db

A cell is on B for 32 consecutive positions: row a from column b + 1 (Da X), rows a+1..a+3 whole
(Da Db, the consensus term that holds the cell while X moves) and row a+4 up to column b (Db X').
check() proves it: every code's weights and signs, one stored bit and one cell a step, and, for
every step both ways, every order in which the stored bit's q and qb and the gates behind them
may switch (unbounded gate delays): no net that ends where it started ever moves, and none moves
twice.
"""
import argparse
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = 32
BITS = 7
RDEG = "3k"  # source degeneration of each unit pair device
TAIL = 2  # fins of a unit tail; the bias diode is nmos_lvt nfin=2 at 20 uA
WALK_LIMIT = 200_000  # states of one step's hazard walk; more fails the check (it could not finish)


class CheckError(AssertionError):
    """The decode, or a gate list given to the checks, is wrong or cannot be checked."""


# ---- gate kinds: a static gate's output is NOT of its pull-down network (series = and, parallel = or) ----

STATIC = {
    "inv": ("a",),
    "nand2": ("and", "a", "b"),
    "nand3": ("and", "a", "b", "c"),
    "nor2": ("or", "a", "b"),
    "aoi21": ("or", ("and", "a", "b"), "c"),
    "oai21": ("and", ("or", "a", "b"), "c"),
    "aoi22": ("or", ("and", "a", "b"), ("and", "c", "d")),
    "aoimux": ("or", ("and", "a", ("or", "b", "c")), ("and", "d", "e")),  # a (b + c) + d e
    "gdrv": ("a",),  # tail-gate driver supplied from vbn
}
TG = {"xtg": ("a", "ab", "b", "bb")}  # y = b ? ab : a, two transmission gates: ahead of the register only
SUBCKT = {"inv": "pi_inv", "gdrv": "pi_gdrv", "xtg": "pi_xtg"}

Gate = namedtuple("Gate", "name kind ins out")
Decode = namedtuple("Decode", "pre reg post tails signs")


def leaves(expr):
    if isinstance(expr, str):
        return [expr]
    if len(expr) == 1:
        return [expr[0]]
    return [x for e in expr[1:] for x in leaves(e)]


def pins(kind):
    if kind in STATIC:
        return sorted(set(leaves(STATIC[kind])))
    if kind in TG:
        return list(TG[kind])
    raise CheckError(f"unknown gate kind {kind!r}")


def truth(expr, value):
    """The pull-down network conducts (bool) for pin values `value` (dict)."""
    if isinstance(expr, str):
        return value[expr]
    if len(expr) == 1:
        return value[expr[0]]
    parts = [truth(e, value) for e in expr[1:]]
    return all(parts) if expr[0] == "and" else any(parts)


def gate_value(gate, value):
    """The gate's output for the net values `value` (dict net -> bool)."""
    pin = dict(zip(pins(gate.kind), (value[n] for n in gate.ins)))
    if gate.kind in STATIC:
        return not truth(STATIC[gate.kind], pin)
    return pin["ab"] if pin["b"] else pin["a"]  # xtg


# ---- the product's decode as a gate list; the netlist is written from it ----

def gray(code):
    return code ^ (code >> 1)


def decode():
    pre = [Gate(f"pi{i}", "inv", (f"pc{i}",), f"pc{i}b") for i in range(BITS)]
    pre += [Gate(f"x{i}", "xtg", (f"pc{i + 1}", f"pc{i + 1}b", f"pc{i}", f"pc{i}b"), f"d{i}") for i in range(BITS - 1)]
    reg = [(f"d{i}" if i < BITS - 1 else f"pc{i}", f"g{i}", f"g{i}b") for i in range(BITS)]
    post = [Gate("q0", "aoi22", ("g6", "g5", "g6b", "g5b"), "q0"),
            Gate("q0b", "aoi22", ("g6", "g5b", "g6b", "g5"), "q0b"),
            # rows: W[x] = R in x..x+3; not W1 = q0 (g3 + g4') + g4' g3', not W3 = q0' (g4' + g3) + g4' g3'
            Gate("w1", "aoimux", ("q0", "g3", "g4b", "g4b", "g3b"), "w1"),
            Gate("w3", "aoimux", ("q0b", "g4b", "g3", "g4b", "g3b"), "w3"),
            # columns u_j = (v > j) over the Gray value v of g2 g1 g0
            Gate("u1", "nand2", ("g1b", "g2b"), "u1"), Gate("u1i", "inv", ("u1",), "u1b"),            # g1 + g2
            Gate("u0", "nand2", ("g0b", "u1b"), "u0"), Gate("u0i", "inv", ("u0",), "u0b"),            # g0 + u1
            Gate("u2", "aoi21", ("g1", "g0b", "g2"), "u2b"), Gate("u2i", "inv", ("u2b",), "u2"),     # g1 g0' + g2
            Gate("u4", "oai21", ("g0", "g1b", "g2"), "u4b"), Gate("u4i", "inv", ("u4b",), "u4"),     # g2 (g0 + g1')
            Gate("u5", "nand2", ("g2", "g1b"), "u5b"), Gate("u5i", "inv", ("u5b",), "u5"),           # g2 g1'
            Gate("u6", "nand2", ("u5", "g0b"), "u6b"), Gate("u6i", "inv", ("u6b",), "u6")]           # u5 g0'
    col = {j: (f"u{j}", f"u{j}b") for j in (0, 1, 2, 4, 5, 6)}
    col[3] = ("g2", "g2b")
    row = ["q0b", "w1", "g4", "w3", "q0"]  # W0..W4
    tails = []
    for k in range(CELLS):
        a, b = divmod(k, 8)
        da, db = row[a], row[a + 1]
        if b == 7:  # on B = Db
            post += [Gate(f"c{k}a", "gdrv", (db,), f"vga{k}"), Gate(f"c{k}b", "gdrv", (f"vga{k}",), f"vgb{k}")]
        else:
            x, xb = col[b] if a % 2 == 0 else col[6 - b][::-1]
            post += [Gate(f"c{k}", "aoimux", (da, db, x, db, xb), f"y{k}"),  # y = not on B
                     Gate(f"c{k}b", "gdrv", (f"y{k}",), f"vgb{k}"), Gate(f"c{k}a", "gdrv", (f"vgb{k}",), f"vga{k}")]
        tails.append((f"vga{k}", f"vgb{k}"))
    return Decode(pre, reg, post, tails, {"a": ("g5", "g5b"), "b": ("g6", "g6b")})


# ---- gate lists as text (test inputs): one gate a line, `name kind out in...` ----

def format_gates(gates):
    return "".join(f"{g.name} {g.kind} {g.out} {' '.join(g.ins)}\n" for g in gates)


def parse_gates(text):
    gates = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#")[0].strip()
        if not line:
            continue
        words = line.split()
        if len(words) < 4:
            raise CheckError(f"line {number}: {line!r} is not `name kind out in...`")
        name, kind, out, ins = words[0], words[1], words[2], tuple(words[3:])
        if len(ins) != len(pins(kind)):
            raise CheckError(f"line {number}: {kind} takes {len(pins(kind))} inputs, got {len(ins)}")
        gates.append(Gate(name, kind, ins, out))
    if not gates:
        raise CheckError("no gates")
    return gates


# ---- evaluation and the hazard walk ----

def order(gates, primaries):
    """The gates in an order where each one's inputs come first; CheckError on a bad list."""
    driver = {}
    for g in gates:
        if len(g.ins) != len(pins(g.kind)):
            raise CheckError(f"gate {g.name}: {g.kind} takes {len(pins(g.kind))} inputs, got {len(g.ins)}")
        if g.out in driver or g.out in primaries:
            raise CheckError(f"net {g.out} has two drivers")
        driver[g.out] = g
    done, out, busy = set(primaries), [], set()

    def visit(net, path):
        if net in done:
            return
        if net not in driver:
            raise CheckError(f"net {net} is driven by nothing ({' <- '.join(path)})")
        if net in busy:
            raise CheckError(f"loop through {net}")
        busy.add(net)
        for n in driver[net].ins:
            visit(n, path + [n])
        busy.discard(net)
        done.add(net)
        out.append(driver[net])

    for g in gates:
        visit(g.out, [g.out])
    return out


def evaluate(gates, inputs):
    """Every net's steady value for the primary input values `inputs` (dict net -> bool)."""
    value = dict(inputs)
    for g in order(gates, inputs):
        value[g.out] = gate_value(g, value)
    return value


def _compile(gate, index, fixed):
    """A function of the cone's bit mask giving the gate's output; nets outside the cone are constants."""
    def term(expr):
        if isinstance(expr, str) or len(expr) == 1:
            net = gate.ins[pins(gate.kind).index(expr if isinstance(expr, str) else expr[0])]
            return f"(m >> {index[net]} & 1)" if net in index else ("1" if fixed[net] else "0")
        joint = " and " if expr[0] == "and" else " or "
        return "(" + joint.join(term(e) for e in expr[1:]) + ")"
    return eval(f"lambda m: 0 if {term(STATIC[gate.kind])} else 1")  # noqa: S307 (our own expression)


def hazards(gates, before, after, watch=None, limit=WALK_LIMIT):
    """Walk every order in which the changed primary nets (each one event, q and qb apart) and the
    excited gates behind them may switch, from the steady state of `before` (unbounded gate
    delays). A problem: a net of `watch` (None: every net) that ends where it started moves, or
    a net that ends elsewhere moves twice. Returns (problems, states): the first problem found,
    as a list of one line naming the path, or [] and the number of states walked; CheckError
    when the walk passes `limit` states."""
    s0, s1 = evaluate(gates, before), evaluate(gates, after)
    changed = [n for n in before if before[n] != after[n]]
    fanout = {}
    for g in gates:
        for n in g.ins:
            fanout.setdefault(n, []).append(g)
    cone, todo = set(changed), list(changed)
    while todo:
        for g in fanout.get(todo.pop(), []):
            if g.out not in cone:
                cone.add(g.out)
                todo.append(g.out)
    for g in gates:
        if g.out in cone and g.kind not in STATIC:
            return [f"{g.name} ({g.kind}) is a transmission gate behind the register: no honest gate model"], 0
    nets = sorted(cone)
    index = {n: i for i, n in enumerate(nets)}
    driven = {index[g.out]: (g, _compile(g, index, s0)) for g in gates if g.out in cone}
    fan = {index[n]: [index[g.out] for g in fanout.get(n, []) if g.out in cone] for n in nets}
    start = sum(1 << index[n] for n in nets if s0[n])
    final = sum(1 << index[n] for n in nets if s1[n])
    moves = sum(1 << index[n] for n in nets if s0[n] != s1[n])
    inputs = [index[n] for n in changed]
    seen, stack, parent = {start}, [start], {start: None}

    def path(state, last=None):
        steps = [] if last is None else [nets[last]]
        while parent[state] is not None:
            state, bit = parent[state]
            steps.append(nets[bit])
        return " -> ".join(reversed(steps))

    while stack:
        state = stack.pop()
        moved = state ^ start
        candidates = {i for i in inputs if (state ^ final) >> i & 1}
        bits = moved
        while bits:
            low = bits & -bits
            i = low.bit_length() - 1
            bits ^= low
            if i in driven:
                candidates.add(i)
            candidates.update(fan[i])
        excited = [i for i in sorted(candidates)
                   if i not in driven and (state ^ final) >> i & 1
                   or i in driven and driven[i][1](state) != (state >> i & 1)]
        if not excited and state != final:
            return [f"settles to a wrong state ({path(state)})"], len(seen)
        for i in excited:
            if not moves >> i & 1:
                if watch is None or nets[i] in watch:
                    return [f"{nets[i]} glitches: it ends where it started but moves ({path(state, i)})"], len(seen)
            elif moved >> i & 1:
                return [f"{nets[i]} moves twice ({path(state, i)})"], len(seen)
            nxt = state ^ (1 << i)
            if nxt not in seen:
                seen.add(nxt)
                parent[nxt] = (state, i)
                stack.append(nxt)
                if len(seen) > limit:
                    raise CheckError(f"hazard walk passed {limit} states: not checked")
    return [], len(seen)


# ---- the checks ----

def stored(dec, code):
    """The stored bits (q and qb of each flip-flop) for a code on the pins, through the gates ahead."""
    pc = {f"pc{i}": bool(code >> i & 1) for i in range(BITS)}
    value = evaluate(dec.pre, pc)
    out = {}
    for d, q, qb in dec.reg:
        out[q], out[qb] = value[d], not value[d]
    return out


def outputs(dec, code):
    """(cells on B as a tuple of bools, A negative, B negative) for a code on the pins."""
    value = evaluate(dec.post, stored(dec, code))
    missing = sorted({n for pair in dec.tails + list(dec.signs.values()) for n in pair} - set(value))
    if missing:
        raise CheckError(f"tail or sign nets {missing} are in no gate list")
    on_b = []
    for k, (ga, gb) in enumerate(dec.tails):
        if value[ga] == value[gb]:
            raise CheckError(f"code {code}: cell {k}'s tail gates {ga} and {gb} are both {int(value[ga])}")
        on_b.append(value[gb])
    (an, ap), (bn, bp) = dec.signs["a"], dec.signs["b"]
    if value[an] == value[ap] or value[bn] == value[bp]:
        raise CheckError(f"code {code}: a pair's two sign nets are equal")
    return tuple(on_b), value[an], value[bn]


def check(dec=None):
    """Prove the decode; returns the number of hazard-walk states. CheckError on any fault."""
    dec = dec or decode()
    if len(dec.tails) != CELLS:
        raise CheckError(f"{len(dec.tails)} cells, want {CELLS}")
    regs = {q for _, q, _ in dec.reg} | {qb for _, _, qb in dec.reg}
    order(dec.post, regs)
    table = []
    for code in range(128):
        bits = stored(dec, code)
        word = sum(bits[q] << i for i, (_, q, _) in enumerate(dec.reg))
        if word != gray(code) or any(bits[qb] == bits[q] for _, q, qb in dec.reg):
            raise CheckError(f"code {code}: stored {word:07b}, want the Gray code {gray(code):07b}")
        on_b, a_neg, b_neg = outputs(dec, code)
        n, quad = code % 32, code // 32
        want = tuple((n > k) if quad % 2 == 0 else (n <= k) for k in range(CELLS))
        if sum(on_b) != sum(want):
            raise CheckError(f"code {code}: {sum(on_b)} cells on B, want {sum(want)}")
        if (a_neg, b_neg) != (quad in (1, 2), quad >= 2):
            raise CheckError(f"code {code}: signs A {'-' if a_neg else '+'}, B {'-' if b_neg else '+'}")
        table.append((bits, on_b, a_neg, b_neg))
    states = 0
    for code in range(128):
        nxt = (code + 1) % 128
        (s0, b0, a0, n0), (s1, b1, a1, n1) = table[code], table[nxt]
        flips = [q for _, q, _ in dec.reg if s0[q] != s1[q]]
        if len(flips) != 1:
            raise CheckError(f"step {code} -> {nxt} changes {len(flips)} stored bits")
        moved = sum(x != y for x, y in zip(b0, b1))
        if moved != 1:
            raise CheckError(f"step {code} -> {nxt} moves {moved} cells")
        if a0 != a1 and CELLS - sum(b1) != 0:
            raise CheckError(f"A flips at {nxt} with weight {CELLS - sum(b1)}")
        if n0 != n1 and sum(b1) != 0:
            raise CheckError(f"B flips at {nxt} with weight {sum(b1)}")
        for x, y, c0, c1 in ((s0, s1, code, nxt), (s1, s0, nxt, code)):
            problems, count = hazards(dec.post, x, y)
            if problems:
                raise CheckError(f"step {c0} -> {c1}: {problems[0]}")
            states += count
    return states


def count_devices(text):
    """FinFETs, resistors and capacitors of subckt pi in a netlist, the helpers' devices counted in."""
    subs, cur = {}, None
    for line in text.splitlines():
        words = line.split("$")[0].split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            cur = words[1]
            subs[cur] = []
        elif words[0].lower() == ".ends":
            cur = None
        elif cur:
            subs[cur].append(words)

    def count(name):
        total = {"N": 0, "R": 0, "C": 0}
        for words in subs[name]:
            kind = words[0][0].upper()
            if kind == "X":
                inner = count(words[-1])
                for key in total:
                    total[key] += inner[key]
            elif kind in total:
                total[kind] += 1
        return total
    return count("pi")


# ---- netlist ----

HEAD = """\
* GENERATED by tools/gen_pi.py; do not edit. Remake: python3 tools/gen_pi.py
"""

FIXED = """\
* ---- helpers (prefixed pi_) ----
.subckt pi_inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=1  $ minimum: static decode, settles in one 1 ns register cycle
Nn y a vss vss nmos_lvt l=20n nfin=1
.ends pi_inv
* reset NAND: y = !(a & rstn)
.subckt pi_nand2r a rstn y vdd vss
Np1 y a vdd vdd pmos_lvt l=20n nfin=1  $ static, register rate
Np2 y rstn vdd vdd pmos_lvt l=20n nfin=3  $ reset pull-up, 3 fins: reset wins over the flip-flop's loops while gmin stepping moves
Nn1 y a x vss nmos_lvt l=20n nfin=1
Nn2 x rstn vss vss nmos_lvt l=20n nfin=1
Npx x rstn vdd vdd pmos_lvt l=20n nfin=1  $ holds the stack node at vdd in reset, not between two off devices; off in use
Cx x vss {0.15f*wscale*cspread}
.ends pi_nand2r
* y = b ? ab : a, two transmission gates (ahead of the register only: glitches there are never sampled)
.subckt pi_xtg a ab b bb y vdd vss
Nn1 ab b y vss nmos_lvt l=20n nfin=1  $ static select, minimum
Np1 ab bb y vdd pmos_lvt l=20n nfin=1
Nn0 a bb y vss nmos_lvt l=20n nfin=1
Np0 a b y vdd pmos_lvt l=20n nfin=1
.ends pi_xtg
* y = vbn when a = 0, vss when a is high (a at the vdd or the vbn level)
.subckt pi_gdrv a y vbn vdd vss
Np y a vbn vdd pmos_slvt l=20n nfin=2  $ slvt: |Vgs| = vbn turns it on fast, 0 or less off
Nn y a vss vss nmos_slvt l=20n nfin=1  $ slvt: its gate may swing only to vbn (about 0.4 V)
.ends pi_gdrv
* positive-edge flip-flop, reset to q = 0 at any clock level (LR-2): one operating point in reset
.subckt pi_dffr d ck ckb q qb rstn vdd vss
Nt1n d ckb m1 vss nmos_lvt l=20n nfin=1  $ master input gate
Nt1p d ck m1 vdd pmos_lvt l=20n nfin=1
Xi1 m1 rstn m2 vdd vss pi_nand2r  $ reset forces m2 = 1
Xi2 m2 m3 vdd vss pi_inv
Nt2n m3 ck m1 vss nmos_lvt l=20n nfin=1  $ master keeper gate
Nt2p m3 ckb m1 vdd pmos_lvt l=20n nfin=1
Nt3n m2 ck s1 vss nmos_lvt l=20n nfin=1  $ slave input gate
Nt3p m2 ckb s1 vdd pmos_lvt l=20n nfin=1
Xi3 s1 q vdd vss pi_inv
Xi4 q rstn qb vdd vss pi_nand2r  $ reset forces qb = 1, and through the keeper s1 = 1, q = 0
Nt4n qb ckb s1 vss nmos_lvt l=20n nfin=1  $ slave keeper gate
Nt4p qb ck s1 vdd pmos_lvt l=20n nfin=1
Cm1 m1 vss {0.15f*wscale*cspread}
Cm2 m2 vss {0.15f*wscale*cspread}
Cm3 m3 vss {0.15f*wscale*cspread}
Cs1 s1 vss {0.15f*wscale*cspread}
.ends pi_dffr
"""


def static_subckt(kind):
    """A static CMOS gate from its pull-down expression: NMOS in series for and, in parallel for or;
    the PMOS network its dual. All devices 1 fin: static decode, settled within a register cycle."""
    expr, lines, nodes = STATIC[kind], [], []

    def net(top, bot, e, nmos):
        if isinstance(e, str) or len(e) == 1:
            pin = e if isinstance(e, str) else e[0]
            n = sum(1 for x in lines if x.startswith("Nn" if nmos else "Np")) + 1
            if nmos:
                lines.append(f"Nn{n} {top} {pin} {bot} vss nmos_lvt l=20n nfin=1")
            else:
                lines.append(f"Np{n} {bot} {pin} {top} vdd pmos_lvt l=20n nfin=1")
            return
        series = (e[0] == "and") == nmos
        if not series:
            for part in e[1:]:
                net(top, bot, part, nmos)
            return
        here = top
        for j, part in enumerate(e[1:]):
            there = bot if j == len(e) - 2 else f"{'n' if nmos else 'p'}{len(nodes) + 1}"
            if there != bot:
                nodes.append(there)
            net(here, there, part, nmos)
            here = there

    net("y", "vss", expr, True)
    net("vdd", "y", expr, False)
    lines[0] += f"  $ y = not({text_of(expr)}); minimum devices: static, one register cycle to settle"
    head = f".subckt pi_{kind} {' '.join(pins(kind))} y vdd vss"
    caps = [f"C{x} {x} vss {{0.15f*wscale*cspread}}" for x in nodes]
    return "\n".join([head] + lines + caps + [f".ends pi_{kind}"]) + "\n"


def text_of(expr, top=True):
    if isinstance(expr, str) or len(expr) == 1:
        return expr if isinstance(expr, str) else expr[0]
    if expr[0] == "and":
        return " ".join(text_of(e, False) for e in expr[1:])
    inner = " + ".join(text_of(e, False) for e in expr[1:])
    return inner if top else f"({inner})"


def netlist(dec=None):
    dec = dec or decode()
    used = sorted({g.kind for g in dec.pre + dec.post} - {"inv", "gdrv", "xtg"})
    body, nets = [], set()

    def x(gate):
        sub = SUBCKT.get(gate.kind, f"pi_{gate.kind}")
        extra = ["vbn"] if gate.kind == "gdrv" else []
        body.append(f"X{gate.name} {' '.join(gate.ins)} {gate.out} {' '.join(extra + ['vdd', 'vss'])} {sub}")
        nets.update(gate.ins + (gate.out,))

    body.append(".subckt pi ckip ckin ckqp ckqn pc6 pc5 pc4 pc3 pc2 pc1 pc0 ckr rstn outp outn vbn vdd vss")
    body.append("* ---- binary to Gray ahead of the register: d_i = pc(i+1) xor pc(i), d6 = pc6 ----")
    for g in dec.pre:
        x(g)
    body.append("* ---- code register on ckr: one local clock buffer, seven flip-flops storing the Gray code, reset to 0 = code 0 ----")
    body.append("Xckb ckr ck_b vdd vss pi_inv")
    body.append("Xckt ck_b ck_t vdd vss pi_inv")
    nets.update({"ck_b", "ck_t"})
    for i, (d, q, qb) in enumerate(dec.reg):
        body.append(f"Xr{i} {d} ck_t ck_b {q} {qb} rstn vdd vss pi_dffr")
        nets.update({d, q, qb})
    body.append("* ---- decode behind the register (static gates only, proven hazard-free by gen_pi.py's check) ----")
    body.append("* q0 = g6 xor g5; rows W1 = R in 1..4, W3 = R in 3..6; columns u_j = v > j and their complements")
    cells = [g for g in dec.post if g.name.startswith("c")]
    for g in dec.post:
        if g not in cells:
            x(g)
    body.append("* ---- 32 unit cells: y = not on B, vgb = vbn when on B, vga its complement; tails steered by their gates ----")
    for k in range(CELLS):
        for g in cells:
            if g.name.rstrip("ab") == f"c{k}":
                x(g)
        body.append(f"Nta{k} ta{k} vga{k} vss vss nmos_lvt l=20n nfin={TAIL}  $ unit tail, as the bias diode's 2 fins: 20 uA")
        body.append(f"Ntb{k} tb{k} vgb{k} vss vss nmos_lvt l=20n nfin={TAIL}")
        body.append(f"Nap{k} outn gap sap{k} vss nmos_slvt l=20n nfin=1  $ a pair per unit, not one shared: its source charge scales with its current (shared: INL 19 deg)")
        body.append(f"Nan{k} outp gan san{k} vss nmos_slvt l=20n nfin=1")
        body.append(f"Nbp{k} outn gbp sbp{k} vss nmos_slvt l=20n nfin=1")
        body.append(f"Nbn{k} outp gbn sbn{k} vss nmos_slvt l=20n nfin=1")
        for d, tail in (("ap", "ta"), ("an", "ta"), ("bp", "tb"), ("bn", "tb")):
            body.append(f"Rs{d}{k} s{d}{k} {tail}{k} {{{RDEG}*rspread}}" + ("  $ degeneration: 20 uA x 3 kohm widens the linear range by 60 mV" if d == "ap" else ""))
            nets.add(f"s{d}{k}")
        nets.update({f"ta{k}", f"tb{k}"})
    (an, ap), (bn, bp) = dec.signs["a"], dec.signs["b"]
    body.append(f"* ---- pair signs from the stored bits: A negative in quadrants 1, 2 ({an}), B in 2, 3 ({bn}) ----")
    body.append("* input sign muxes: 8 GHz path; both signs pass through equal gates, so the delay is code-independent")
    for pair, pos, neg, sn, sp in (("a", "ckip", "ckin", an, ap), ("b", "ckqp", "ckqn", bn, bp)):
        for side, straight, crossed in (("p", pos, neg), ("n", neg, pos)):
            g = f"g{pair}{side}"
            body.append(f"N{g}s1 {straight} {sp} {g} vss nmos_lvt l=20n nfin=4  $ about 1 kohm with its PMOS, 1-2 fF of pair gate: 1-2 ps")
            body.append(f"N{g}s2 {straight} {sn} {g} vdd pmos_lvt l=20n nfin=4")
            body.append(f"N{g}x1 {crossed} {sn} {g} vss nmos_lvt l=20n nfin=4")
            body.append(f"N{g}x2 {crossed} {sp} {g} vdd pmos_lvt l=20n nfin=4")
            body.append(f"Cf{g} {g} vss {{30f*cspread}}" + ("  $ with the mux (about 0.7 kohm) and 50 ohm: tau about 25 ps, the pairs see a near-sine (INL)" if g == "gap" else ""))
            nets.add(g)
    body.append("* ---- loads ----")
    body.append("Rlp vdd outp {650*rspread}  $ 0.64 mA x 650 ohm: 0.42 V if fully switched; the near-sine current gives about 0.2 Vpp a side, common mode about 0.5 V")
    body.append("Rln vdd outn {650*rspread}")
    body.append("Clp outp vss {22f*cspread}  $ tau about 20 ps with the 650 ohm and the drains: filters the sum of the two pairs to near-sine (INL)")
    body.append("Cln outn vss {22f*cspread}")
    body.append("Cvbn vbn vss {300f*cspread}  $ holds vbn while tail gates switch: a vbn dip moves the output common mode, which clkgen turns into phase")
    ports = {"ckip", "ckin", "ckqp", "ckqn", "ckr", "rstn", "outp", "outn", "vbn", "vdd", "vss"} | {f"pc{i}" for i in range(BITS)}
    body.append("* ---- wire load on every internal net ----")
    for n in sorted(nets - ports):
        body.append(f"Cw_{n} {n} vss {{0.15f*wscale*cspread}}")
    body.append(".ends pi")
    return HEAD + FIXED + "".join(static_subckt(k) for k in used) + "\n".join(body) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--check", action="store_true", help="check the decode only")
    args = parser.parse_args(argv)
    dec = decode()
    states = check(dec)
    print(f"gen_pi: 128 codes, 128 steps one stored bit and one cell each, 256 hazard walks "
          f"({states} states) without a glitch")
    text = netlist(dec)
    devices = count_devices(text)
    print(f"gen_pi: subckt pi holds {devices['N']} FinFETs, {devices['R']} resistors, {devices['C']} capacitors")
    if not args.check:
        (ROOT / "cells" / "pi.sp").write_text(text)
        print("gen_pi: wrote cells/pi.sp")


if __name__ == "__main__":
    main()
