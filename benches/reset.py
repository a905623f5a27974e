#!/usr/bin/env python3
"""rx16 reset test (bench `reset`, DR-12): rx16_logic in Icarus, four-state, from an asserted reset.

benches/reset_tb.sv holds every input but rstn at X through the reset, with clk1g first unknown
and still, then running, then stopped for 100 ns, then running; after the release the APB bus
is idle and the demux bits stay X. At four checks it prints the output bits that are X or Z.
It also keeps the interpolator's code register as the slice has it (code 0 while rstn = 0, the
pc pins from each clk1g rise after the release) and counts the rises, over 105 cycles, at which
the pins lay more than one code from it: pins that jump out of reset (RZ-5; unknown pins are
counted by the checks, and the planted unreset phase register stays their fault alone).
This script compiles rtl/*.sv with the bench, runs it in $SIGNOFF_DIR (build/reset by hand) and
prints `unknown_outputs = N`, the most unknown output bits at any check, `pc_jumps = N`, and
cpu_s; pins that jump out of reset fail the test (exit 1, after the figures). A missing tool, a
failed compile or run, or a log without its four checks, its pc line over at least 100 rises
and its closing line exits non-zero and prints no figure.

What it cannot see: four-state simulation takes the else branch of an if on an unknown
condition, so an unreset register whose X reaches the outputs only through an if or a case can
pass (the logic's output selects are ?: for that reason); and a select between sources that hold
equal values in and just after reset shows nothing whatever its select holds (planted: the code
override's enable without its reset gives 0 unknown bits, every code source holding 256 then;
so does lms's h1 register, whose codes are behind the trim's on the pins until training loads
h1). tests/test_rtl.py checks on the synthesised netlist besides that every flip-flop has its
reset but the data registers it names, which load before anything reads them. The
planted fault that this test must catch is cdr_mm's phase register without its reset (pc, 7
unknown bits).
"""
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CHECKS = 4
CHECK = re.compile(r"^reset check: (?P<when>[^:]+): (?P<n>\S+) of (?P<total>\S+) output bits unknown$")
FINISHED = "reset test finished"
PC = re.compile(r"^reset pc: (?P<n>\S+) of (?P<rises>\S+) clk1g rises after the release moved the pins more "
                r"than one code$")
MIN_RISES = 100         # clk1g rises after the release that the pins are watched on, at least


def unknown_outputs(log):
    """The most unknown output bits at any of the bench's checks; ValueError on a garbled log."""
    counts, totals, finished = [], set(), False
    for line in log.splitlines():
        line = line.strip()
        if line.startswith("reset check:"):
            if finished:
                raise ValueError("reset: a check after the closing line")
            found = CHECK.match(line)
            if not found or not found["n"].isdigit() or not found["total"].isdigit():
                raise ValueError(f"reset: garbled check line {line!r}")
            n, total = int(found["n"]), int(found["total"])
            if total == 0 or n > total:
                raise ValueError(f"reset: impossible count in {line!r}")
            counts.append(n)
            totals.add(total)
        elif line == FINISHED:
            finished = True
    if len(counts) != CHECKS:
        raise ValueError(f"reset: {len(counts)} checks in the log, {CHECKS} expected")
    if len(totals) != 1:
        raise ValueError("reset: the checks count different numbers of output bits")
    if not finished:
        raise ValueError("reset: the bench did not finish")
    return max(counts)


def pc_jumps(log):
    """The clk1g rises after the release at which the pc pins jumped (more than one code from the
    interpolator's register); ValueError on a missing, repeated or garbled line, one
    after the closing line, or fewer than MIN_RISES rises watched."""
    found, finished = [], False
    for line in log.splitlines():
        line = line.strip()
        if line.startswith("reset pc:"):
            m = PC.match(line)
            if finished or not m or not m["n"].isdigit() or not m["rises"].isdigit():
                raise ValueError(f"reset: garbled or late pc line {line!r}")
            found.append((int(m["n"]), int(m["rises"])))
        elif line == FINISHED:
            finished = True
    if len(found) != 1:
        raise ValueError(f"reset: {len(found)} pc lines in the log, 1 expected")
    n, rises = found[0]
    if rises < MIN_RISES or n > rises:
        raise ValueError(f"reset: the pc pins watched on {rises} rises ({n} jumps), at least {MIN_RISES} expected")
    return n


def run(cmd, cwd, log):
    done = subprocess.run(cmd, cwd=cwd, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        sys.stderr.write(done.stdout + done.stderr)
        sys.exit(f"reset: {cmd[0]} exited with {done.returncode} (log: {log})")
    return done.stdout


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            sys.exit(f"reset: {tool} is not on PATH; the reset test cannot run")
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        sys.exit("reset: no RTL in rtl/")
    sources.append(ROOT / "benches" / "reset_tb.sv")
    run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(work / "reset.vvp")] + [str(s) for s in sources],
        work, work / "compile.log")
    out = run(["vvp", "-n", str(work / "reset.vvp")], work, work / "run.log")
    try:
        n = unknown_outputs(out)
        jumps = pc_jumps(out)
    except ValueError as err:
        sys.exit(str(err))
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(out.strip())
    print(f"unknown_outputs = {n}")
    print(f"pc_jumps = {jumps}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.2f}")
    if jumps:
        sys.exit(f"reset: the pc pins jumped out of reset at {jumps} clk1g rises")


if __name__ == "__main__":
    main()
