#!/usr/bin/env python3
"""Each block's shortest bench at the crossed corners; writes the table doc/crossings.md.

    python3 benches/dev/crossings.py                       # every block at every crossing
    python3 benches/dev/crossings.py --block clkgen        # one block again; other rows kept
    python3 benches/dev/crossings.py --block ctle --crossing ss_cold --crossing tt

The crossings (tools/spice_header.py) are locked corners with changes that the specification's
ranges allow: ss_cold, ff_hot (0.665 V, 105 C), tt_cold, tt_hot, ff_rc_hi (R and C +20%) and
ss_rc_lo (R and C -20%). A locked corner (tt, ss, ff) may be named too, for reference. Benches
run one after another, one ngspice at a time, each in its own folder under build/cross/. A bench
that does not run, or prints no figure, is a failed row with its reason; nothing is skipped.
The table keeps the rows of blocks not rerun, so it can be rebuilt block by block.
"""
import argparse
import datetime
import math
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "tools"))
import sim  # noqa: E402
import spice_header  # noqa: E402

TABLE = ROOT / "doc" / "crossings.md"
CROSSINGS = list(spice_header.CROSSINGS)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(Exception):
    """A bench that did not run or printed no figure: its row fails with this reason."""


# ---- reading what the benches print -----------------------------------------------------------

def value(text, name, occurrence=-1):
    """The number after `name =` on a line of its own (ngspice's print and meas, the scripts'
    `name = number`); the last such line unless occurrence says otherwise."""
    hits = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})", text, re.M)
    if not hits:
        raise BenchError(f"no figure {name}")
    x = float(hits[occurrence])
    if not math.isfinite(x):
        raise BenchError(f"{name} is not finite")
    return x


def echoed(text, name, count=1):
    """The `count` numbers after the word `name` on an echo line (`name 1.2 3.4 ...`)."""
    hits = re.findall(rf"(?:^|\s){re.escape(name)}((?:\s+{NUMBER}){{{count}}})(?=\s|$)", text, re.M)
    if not hits:
        raise BenchError(f"no figure {name}")
    numbers = [float(x) for x in hits[-1].split()]
    if not all(math.isfinite(x) for x in numbers):
        raise BenchError(f"{name} is not finite")
    return numbers


def ctle_codes(text):
    """Per pk code 0..3, from the ctle_ac bench: {code: {gdc, g8, gmax, f3}} (dB, Hz)."""
    out = {}
    parts = re.split(r"^code (\d)\s*$", text, flags=re.M)
    for k in range(1, len(parts) - 1, 2):
        code, body = int(parts[k]), parts[k + 1]
        out[code] = {n: value(body, n, 0) for n in ("gdc", "g8", "gmax", "f3")}
    if sorted(out) != [0, 1, 2, 3]:
        raise BenchError(f"ctle_ac printed codes {sorted(out)}, not 0..3")
    return out


# ---- limits ---------------------------------------------------------------------------------

@dataclass
class Check:
    figure: str
    unit: str
    lo: float = -math.inf
    hi: float = math.inf
    source: str = ""

    def limit(self):
        if math.isinf(self.lo):
            return f"<= {self.hi:g} {self.unit}"
        if math.isinf(self.hi):
            return f">= {self.lo:g} {self.unit}"
        if self.lo == self.hi:
            return f"= {self.lo:g} {self.unit}"
        return f"{self.lo:g} to {self.hi:g} {self.unit}"

    def judge(self, values):
        """Pass when every value lies within the limit; a missing or non-finite value fails."""
        values = list(values) if isinstance(values, (list, tuple)) else [values]
        if not values:
            return False
        return all(isinstance(x, (int, float)) and math.isfinite(x) and self.lo <= x <= self.hi for x in values)


# ---- the benches: each returns [(Check, values, shown)] -----------------------------------------

SPEC = "specification"
ARCH = "architecture, blocks and ports"


def reason(log, fallback):
    """A short reason for a run that failed, from its ngspice log."""
    if re.search(r"Transient op failed|operating point could not be simulated|gmin stepping failed.*\n.*source stepping failed", log):
        node = re.search(r'trouble with node "([^"]+)"', log)
        return "no operating point (ngspice: timestep too small" + (f" at node {node[1]})" if node else ")")
    first = re.search(r"^\s*(Error|Fatal)\b.*$", log, re.M)
    return first[0].strip() if first else fallback


def deck_with_includes(title, body):
    return f"{title}\n.include header.spice\n.include cells.spice\n{body}"


def run_deck(deck_text, name, crossing, folder, cells=None):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck_text)
    try:
        return sim.run(path, crossing, cells=cells, folder=folder)
    except SystemExit as stop:
        log = (folder / "run.log").read_text() if (folder / "run.log").is_file() else ""
        raise BenchError(reason(log, str(stop).replace(str(ROOT) + "/", ""))) from None


def dev_deck(name):
    return (ROOT / "benches" / "dev" / f"{name}.sp").read_text()


def bench_rl(crossing, folder):
    body = (ROOT / "benches" / "rl.sp").read_text()
    log = run_deck(deck_with_includes("rl at a crossing", body), "rl", crossing, folder)
    rl = value(log, "return_loss_db")
    return [(Check("return loss, 10 MHz to 8 GHz", "dB", lo=8, source=SPEC), [rl], f"{rl:.1f} dB")]


def bench_ctle_ac(crossing, folder):
    log = run_deck(dev_deck("ctle_ac"), "ctle_ac", crossing, folder)
    codes = ctle_codes(log)
    peak = [codes[c]["g8"] - codes[c]["gdc"] for c in range(4)]
    gdc = [codes[c]["gdc"] for c in range(4)]
    f3 = [codes[c]["f3"] / 1e9 for c in range(4)]
    cm = [value(log, "v(op)", 0), value(log, "v(on)", 0)]
    return [(Check("peaking at 8 GHz, pk = 0..3", "dB", 6, 10, ARCH), peak, ", ".join(f"{x:.1f}" for x in peak) + " dB"),
            (Check("DC gain, pk = 0..3", "dB", -3, 0, ARCH), gdc, ", ".join(f"{x:.1f}" for x in gdc) + " dB"),
            (Check("-3 dB corner of the peaked response", "GHz", lo=12, source=ARCH), f3, f"{min(f3):.1f} GHz (lowest code)"),
            (Check("output common mode", "V", 0.40, 0.55, "the T/H and slicer window"), cm, f"{cm[0]:.3f} V")]


def bench_ctle_cal(crossing, folder):
    log = run_deck(dev_deck("ctle_cal"), "ctle_cal", crossing, folder)
    leak = 1e6 * max(abs(value(log, "gate_cal_max")), abs(value(log, "gate_cal_min")))
    live = 1e3 * value(log, "in_pp")
    return [(Check("gate voltage with cal = 1 (as cal_gate_leak)", "uV", hi=300, source="project row cal_gate_leak"), [leak], f"{leak:.1f} uV"),
            (Check("data at the CTLE input meanwhile (as cal_live_input)", "mV", lo=400, source="project row cal_live_input"), [live], f"{live:.0f} mV")]


BIAS_DECK = """bias: operating point with the bench's 20 uA reference
Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 20u
Xb iref vbn vdd vss bias
.control
op
print v(iref) v(vbn) i(vdd)
.endc
.end
"""


def bench_bias(crossing, folder):
    log = run_deck(deck_with_includes(*BIAS_DECK.split("\n", 1)), "bias_op", crossing, folder, cells=[ROOT / "cells" / "bias.sp"])
    vbn = value(log, "v(vbn)")
    idd = -1e6 * value(log, "i(vdd)")
    return [(Check("operating point: vbn", "V", 0.0, 0.735, "operating point found, inside the supply"), [vbn], f"{vbn:.3f} V"),
            (Check("diode current", "uA", 19.8, 20.2, "the 20 uA reference flows"), [idd], f"{idd:.2f} uA")]


def bench_th_hold(crossing, folder):
    log = run_deck(dev_deck("th_hold"), "th_hold", crossing, folder)
    err = echoed(log, "sample_error_mV_at_25ps", 2)
    droop = echoed(log, "droop_mV_25_to_55ps", 2)
    target = "design target, 10% of the 50 mV input; no specification limit"
    return [(Check("held error 25 ps after the edge, both steps", "mV", -5, 5, target), err, ", ".join(f"{x:+.2f}" for x in err) + " mV"),
            (Check("droop 25 to 55 ps, both steps", "mV", -5, 5, target), droop, ", ".join(f"{x:+.2f}" for x in droop) + " mV")]


def bench_slicer_ckq(crossing, folder):
    log = run_deck(dev_deck("slicer_ckq"), "slicer_ckq", crossing, folder)
    ckq = echoed(log, "ckq_rise_ps", 1) + echoed(log, "ckq_fall_ps", 1) + echoed(log, "ckqb_rise_ps", 1)
    return [(Check("clk-to-q at +-15 mV (q rise, q fall, qb rise)", "ps", 0, 62.5, "decides each bit within its half period"), ckq,
             ", ".join(f"{x:.1f}" for x in ckq) + " ps")]


def bench_bits(name, prefix):
    def run(crossing, folder):
        log = run_deck(dev_deck(name), name, crossing, folder)
        errors, checked = value(log, f"{prefix}_errors"), value(log, f"{prefix}_checked")
        return [(Check("bit mismatches", "bits", 0, 0, "0 bit mismatches"), [errors], f"{errors:.0f} of {checked:.0f}"),
                (Check("bits checked", "bits", lo=1, source="a check that checked nothing fails"), [checked], f"{checked:.0f}")]
    return run


def run_script(args, crossing):
    """A design script run at the crossing; it keeps its own folder, build/sim/NAME-CROSSING."""
    done = subprocess.run([sys.executable, *args], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        last = (done.stderr.strip().splitlines() or ["no message"])[-1]
        log = ROOT / "build" / "sim" / f"{Path(args[0]).stem}-{crossing}" / "run.log"
        fallback = f"exit {done.returncode}: {last.replace(str(ROOT) + '/', '')}"
        raise BenchError(reason(log.read_text() if log.is_file() else "", fallback))
    return done.stdout


def bench_pi(crossing, folder):
    out = run_script(["benches/pi.py", "--corner", crossing, "--part", "ramp", "--dir", str(folder)], crossing)
    inl, dnl = value(out, "inl_deg"), value(out, "dnl_deg")
    parts = {k: value(out, k) for k in ("missing_edges", "extra_edges", "narrow_pulses", "big_steps")}
    glitches = value(out, "glitches")
    shown = ", ".join(f"{k.replace('_', ' ')} {v:.0f}" for k, v in parts.items())
    return [(Check("INL over all 128 codes (best line, mod 360)", "deg", hi=15, source=SPEC), [inl], f"{inl:.2f} deg (DNL {dnl:.2f})"),
            (Check("glitches over the 128-code ramp", "events", 0, 0, "as the pi bench counts them"), [glitches],
             f"{glitches:.0f} ({shown})")]


def clock_checks(out):
    """ck0's and ck180's duty and ck180's fall after ck0's, as clk_check and the timing bench print them."""
    duty = [value(out, "ck0_duty_pct"), value(out, "ck180_duty_pct")]
    spacing = value(out, "ck180_fall_after_ck0_ps")
    return [(Check("ck0, ck180 duty (worst cycle)", "%", 48, 52, ARCH), duty, ", ".join(f"{x:.2f}" for x in duty) + " %"),
            (Check("ck180's fall after ck0's (worst edge)", "ps", 60, 65, ARCH), [spacing], f"{spacing:.2f} ps")]


def bench_clk(crossing, folder):
    return clock_checks(run_script(["benches/dev/clk_check.py", crossing], crossing))


CAPTURES = ["sel_to_demux", "demux_shift", "demux_load", "demux_phase", "q_to_logic"]


def bench_timing(crossing, folder):
    out = run_script(["benches/timing.py", "--corner", crossing, "--dir", str(folder)], crossing)
    slack = {f"{c}_{k}": value(out, f"{c}_{k}_ps") for c in CAPTURES for k in ("setup", "hold")}
    worst = min(slack, key=slack.get)
    bits = value(out, "demux_bit_mismatches")
    return clock_checks(out) + [
        (Check("worst capture slack, setup or hold", "ps", lo=10, source="architecture, demux"), [slack[worst]],
         f"{slack[worst]:.1f} ps ({worst})"),
        (Check("demux bit mismatches", "bits", 0, 0, "project row demux_bits"), [bits], f"{bits:.0f} of {value(out, 'demux_bits_compared'):.0f}")]


BLOCKS = {
    "rx_term": [("rl", bench_rl)],
    "ctle": [("ctle_ac", bench_ctle_ac), ("ctle_cal", bench_ctle_cal)],
    "bias": [("bias op", bench_bias)],
    "th": [("th_hold", bench_th_hold)],
    "slicer": [("slicer_ckq", bench_slicer_ckq)],
    "dfe_sel": [("dfe_sel_tb", bench_bits("dfe_sel_tb", "dfe"))],
    "demux": [("demux_tb", bench_bits("demux_tb", "demux"))],
    "pi": [("pi --part ramp", bench_pi)],
    "clkgen": [("clk_check", bench_clk), ("timing", bench_timing)],
}


# ---- the table ------------------------------------------------------------------------------

COLUMNS = ["block", "crossing", "bench", "figure", "value", "limit", "result", "run"]


def cpu_children():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_one(block, crossing, bench_name, bench, command, date):
    folder = ROOT / "build" / "cross" / f"{block}-{bench_name.split()[0]}-{crossing}"
    start = cpu_children()
    try:
        results = bench(crossing, folder)
        failure = None
    except BenchError as error:
        results, failure = [], str(error)
    cpu = cpu_children() - start
    run = f"{date}, `{command}`, {cpu:.1f} CPU s"
    if failure is not None:
        return [dict(block=block, crossing=crossing, bench=bench_name, figure="did not run",
                     value=failure.replace("|", "/"), limit="runs", result="FAIL", run=run)]
    rows = []
    for check, values, shown in results:
        rows.append(dict(block=block, crossing=crossing, bench=bench_name, figure=check.figure,
                         value=shown, limit=f"{check.limit()} ({check.source})",
                         result="pass" if check.judge(values) else "FAIL", run=run))
    return rows


def read_rows(path=TABLE):
    """The rows of an existing table (those of blocks not rerun are kept)."""
    if not path.is_file():
        return []
    rows = []
    for line in path.read_text().splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if line.startswith("| ") and len(cells) == len(COLUMNS) and cells[0] in BLOCKS:
            rows.append(dict(zip(COLUMNS, cells)))
    return rows


def order(row):
    names = list(BLOCKS)
    corners = ["tt", "ss", "ff"] + CROSSINGS
    return (names.index(row["block"]), corners.index(row["crossing"]) if row["crossing"] in corners else 99)


NOTES = """
- rx_term: benches/rl.sp with its own header and cells: differential return loss at the pads with
  the CTLE (cal = 0) attached, worst from 10 MHz to 8 GHz.
- ctle: ctle_ac (operating point, then AC at each pk code, two real T/Hs as load) and ctle_cal
  (cal = 1 with +-267 mV data arriving: the same figures as the calshort bench's rows).
  Peaking is the gain at 8 GHz less the DC gain. The limit is read for every code: each pk
  code's peaking lies in 6-10 dB and its DC gain in -3..0 dB, as signoff/pending reads it at ff.
- bias: an operating point of bias alone with the bench's 20 uA sunk into iref.
- th: th_hold, one T/H with three slicers, +-50 mV input; held error and droop have no
  specification or architecture limit, so the row holds them to 10% of the input.
- slicer: slicer_ckq, +-15 mV alternating each cycle: a clk-to-q under half a period (62.5 ps)
  shows that it decides each bit; the select loop's 50 ps budget is the dfeloop bench's.
- dfe_sel, demux: their design benches' bit checks (dfe_sel_tb, demux_tb, both written by
  benches/dev/dfe_make.py), ideal-edged bench clocks through real drivers; a check that compared
  no bit fails. dfe_sel_tb starts in reset: rstn low at the operating point, a 20 ps ramp to vdd
  at 0.1 ns, before the clocks start. demux_tb's expected words are stepped from the demux's
  documented order on the bench's clocks; its ck4 follows ck0 by 50 ps (clkgen's at tt)
  and ck2 follows ck4 by 30 ps (clkgen's 34 ps at ss -20 C).
- pi: the pi bench's ramp at the crossing (benches/pi.py --part ramp; doc/pi.md): the code
  stepped +1 a cycle of clkgen's own 1 GHz ckr through all 128 codes and the wrap, with a -1 dip
  at each quadrant carry, each code read from ck0's falls 0.875 ns after its rise; INL against the
  best line, mod 360; and the ramp's glitches (missing or extra ck0 edges, pulses under 40 % of
  the period, steps over 2 codes). The deck has no .ic or .nodeset; its register starts in reset
  (code 0). The table's pi rows below came from the earlier sweep on a bench register clock; before 2026-12-21's rerun
  these rows came from pi_table read 130 ps after a jump of 16 codes (RW-1).
- clkgen: clk_check, PI and clkgen with reset released at 0.5 ns; a run that finds no
  operating point fails before it prints a duty. And the timing bench (benches/timing.py at the
  crossing): a bench sine of the PI's swing into clkgen with the lane's clock loads (both T/Hs,
  the six slicers, dfe_sel, both demuxes), its supply ramped from 0 V; it also gives the
  captures' worst slack and the demux bit check. Both take the duty as the cycle farthest from
  50% and the spacing as the edge farthest from 62.5 ps, after the reset settles; clk_check
  from 0.6 ns after the register's first code load (0 to 31, a phase jump of 87 degrees), whose
  own cycles it prints beside (26-40 % at the six crossings, 2026-12-21: a jump, not a duty). On
  the clock path with the 1-fin reset hold (2026-12-21) the six crossings took 46 CPU minutes
  (clk_check 19, the timing bench 27), one run at a time beside other work, every operating
  point found.
- Rows at tt, ss and ff are for reference: the cheap blocks at all three, dfe_sel and demux
  at tt (with the benches above, run beside the crossings' rerun); pi and clkgen were not run at
  the locked corners for this table.
- Cost: the six crossings took about 99 CPU minutes on one core (2026-12-20), 73 of them in
  pi and clkgen, whose failed operating points ran 6-9 CPU minutes of gmin and source stepping
  each; the plan was about 52. rx_term, ctle, bias, th and slicer take about 4 CPU minutes.
  The rerun of slicer, dfe_sel, demux and pi after the reset state (2026-12-21) took 87 CPU
  minutes: demux 60 (539-651 s a crossing), pi 19 (161-198 s), dfe_sel 7 and slicer 1.3.
  The rerun of dfe_sel and demux with the mended benches (2026-12-21, two runs at a time with
  the tt rows) took 64 CPU minutes at the six crossings: demux 56 (438-632 s a crossing),
  dfe_sel 7.8 (64-89 s).
- In the 2026-12-21 runs every operating point came after ngspice's dynamic gmin stepping
  (none after source stepping), not from plain Newton: the reset state page's open note.
- The lane, slicer_dac, th_pair and the other design benches were not run at the crossings.
"""


def write_table(rows, path=TABLE):
    rows = sorted(rows, key=order)
    failed = [r for r in rows if r["result"] != "pass"]
    done = {(r["block"], r["crossing"]) for r in rows}
    missing = [(b, c) for b in BLOCKS for c in CROSSINGS if (b, c) not in done]
    lines = [
        "# Crossed corners: each block's shortest bench",
        "",
        "Generated by benches/dev/crossings.py from its runs; do not edit by hand (rerun it, whole or",
        "`--block NAME`). Figures come from the schematic: ngspice runs of the hand-written transistor",
        "blocks with ideal R and C and estimated wire loads, at each crossing of the specification's",
        "ranges that the locked corners do not reach. Outside the sign-off command's run.",
        "",
        "| crossing | locked corner | changes |",
        "|---|---|---|",
    ]
    for name, (base, changes) in spice_header.CROSSINGS.items():
        lines.append(f"| {name} | {base} | " + ", ".join(f"{k} = {v:g}" for k, v in changes.items()) + " |")
    lines += ["", f"{len(rows)} rows, {len(failed)} failed. A limit marked specification or architecture is",
              "theirs; the others say what the bench shows and why it was chosen.", ""]
    if failed:
        lines += ["Failed rows, in short:", ""]
        lines += [f"- {r['block']} at {r['crossing']} ({r['bench']}): {r['figure']} {r['value']}"
                  + ("" if r["figure"] == "did not run" else f", limit {r['limit'].split(' (')[0]}") for r in failed]
        lines.append("")
    lines.append("| " + " | ".join(COLUMNS) + " |")
    lines.append("|" + "---|" * len(COLUMNS))
    for r in rows:
        lines.append("| " + " | ".join(r[c] for c in COLUMNS) + " |")
    lines += ["", "## Benches and readings", ""] + NOTES.strip("\n").splitlines()
    lines += ["", "## Not run", ""]
    if missing:
        for b, c in missing:
            lines.append(f"- {b} at {c}: not run in the runs recorded here.")
    else:
        lines.append("- Every block was started at every crossing; a row that says \"did not run\" is a failure with its reason.")
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--block", action="append", choices=list(BLOCKS), help="this block only (repeatable)")
    parser.add_argument("--crossing", action="append", help="this crossing or locked corner only (repeatable)")
    parser.add_argument("--table", default=str(TABLE), help="the table to update")
    parser.add_argument("--rewrite", action="store_true", help="run nothing: write the table again from its own rows")
    parser.add_argument("--merge", action="append", default=[],
                        help="run nothing: take the rows of this table (a run kept apart) in place of the same block, crossing and bench")
    args = parser.parse_args(argv)
    if args.rewrite or args.merge:
        rows = read_rows(Path(args.table))
        for other in args.merge:
            new = read_rows(Path(other))
            if not new:
                raise SystemExit(f"crossings: no rows in {other}")
            keys = {(r["block"], r["crossing"], r["bench"]) for r in new}
            rows = [r for r in rows if (r["block"], r["crossing"], r["bench"]) not in keys] + new
        write_table(rows, Path(args.table))
        return 0
    blocks = args.block or list(BLOCKS)
    crossings = args.crossing or CROSSINGS
    for c in crossings:
        spice_header.resolve(c)  # an unknown name stops here, before any run
    command = "python3 benches/dev/crossings.py" + "".join(f" --block {b}" for b in args.block or []) \
        + "".join(f" --crossing {c}" for c in args.crossing or [])
    date = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    table = Path(args.table)
    kept = [r for r in read_rows(table) if not (r["block"] in blocks and r["crossing"] in crossings)]
    rows = []
    for block in blocks:
        for crossing in crossings:
            for bench_name, bench in BLOCKS[block]:
                new = run_one(block, crossing, bench_name, bench, command, date)
                for r in new:
                    print(" | ".join(r[c] for c in COLUMNS[:7]), flush=True)
                rows += new
                write_table(kept + rows, table)
    failed = sum(r["result"] != "pass" for r in rows)
    print(f"crossing_rows = {len(rows)}")
    print(f"crossing_failures = {failed}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
