#!/usr/bin/env python3
"""The run table of a sign-off run: CPU seconds by bench, corner and fault, and their total.

Reads the sign-off command's build folder (build/signoff/rx16 by default): each bench's printed
`cpu_s = N` in spec/BENCH/WHERE/command.log (a command bench) or post.log (a deck's post step),
and the same under faults/FAULT/run/spec/ for each planted fault's rerun; a fault given as a
command prints it in faults/FAULT/command.log, and its run on a clean copy in
faults/clean-HASH.log. A bench folder or command log with no
cpu_s line, or with two, fails: the table is never printed with a hole in it.

    python3 tools/run_table.py [FOLDER]        markdown table on stdout
"""
import re
import sys
from pathlib import Path

LINE = re.compile(r"^cpu_s\s*=\s*(\S+)\s*$", re.M)


def cpu_of(folder, names=("command.log", "post.log")):
    """cpu_s printed in a bench run's folder (command.log or post.log); ValueError if not one."""
    found = []
    for name in names:
        path = folder / name
        if path.is_file():
            found += LINE.findall(path.read_text())
    if len(found) != 1:
        raise ValueError(f"{folder}: {len(found)} cpu_s lines, not one")
    value = float(found[0])
    if not value >= 0 or value == float("inf"):
        raise ValueError(f"{folder}: cpu_s {found[0]!r} is not a number of seconds")
    return value


def runs(spec):
    """{(bench, where): cpu_s} for every run folder under a spec/ folder."""
    table = {}
    if not spec.is_dir():
        raise ValueError(f"{spec} is not a folder")
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        for where in sorted(p for p in bench.iterdir() if p.is_dir()):
            table[(bench.name, where.name)] = cpu_of(where)
    if not table:
        raise ValueError(f"{spec} holds no bench run")
    return table


def collect(folder):
    """Rows (group, bench, where, cpu_s): the main run's, then each fault's."""
    folder = Path(folder)
    rows = [("run", b, w, c) for (b, w), c in runs(folder / "spec").items()]
    faults = folder / "faults"
    if faults.is_dir():
        for fault in sorted(p for p in faults.iterdir() if p.is_dir()):
            spec = fault / "run" / "spec"
            if spec.is_dir():
                rows += [(f"fault {fault.name}", b, w, c) for (b, w), c in runs(spec).items()]
            if (fault / "command.log").is_file():
                rows.append((f"fault {fault.name}", "command", "patched copy", cpu_of(fault, ("command.log",))))
        for clean in sorted(faults.glob("clean-*.log")):
            rows.append(("fault commands", "command", f"clean copy ({clean.stem})", cpu_of(faults, (clean.name,))))
    return rows


def seconds(value):
    return f"{value:,.1f}" if value < 10 else f"{value:,.0f}"


def markdown(rows):
    lines = ["| run | bench | corner | CPU s |", "|---|---|---|---|"]
    lines += [f"| {g} | {b} | {w} | {seconds(c)} |" for g, b, w, c in rows]
    by_bench = {}
    for g, b, _, c in rows:
        by_bench[(g, b)] = by_bench.get((g, b), 0.0) + c
    lines += ["", "| run | bench | CPU s, all corners |", "|---|---|---|"]
    lines += [f"| {g} | {b} | {seconds(c)} |" for (g, b), c in by_bench.items()]
    total = sum(c for *_, c in rows)
    lines += ["", f"Total: {total:,.0f} CPU s ({total / 60:,.0f} CPU minutes) in {len(rows)} runs."]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0]) if argv else Path(__file__).resolve().parents[1] / "build" / "signoff" / "rx16"
    try:
        print(markdown(collect(folder)))
    except (ValueError, OSError) as error:
        print(f"run_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
