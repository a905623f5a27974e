#!/usr/bin/env python3
"""Run one deck by hand at one corner, the way the sign-off command runs it.

    python3 tools/sim.py DECK CORNER [--set wscale=2] [--cells cells/ctle.sp ...] [--dir build/sim/NAME]

CORNER is a locked corner (tt, ss, ff) or a named crossing (ss_cold, ff_hot, ...); --set changes
vdd, temp or a corner parameter (tools/spice_header.py).

The run folder gets header.spice (tools/spice_header.py), cells.spice (the named cell files, or
every file in cells/ when none is named) and the deck, which must .include both by those names
(as the benches do). ngspice runs with one thread; its log is run.log in that folder. Exits
non-zero when ngspice reports an error or ran no analysis.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice_header  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|simulation\(s\) aborted|Timestep too small|no such vector|Unable to open", re.M)


def run(deck, corner, overrides=(), cells=None, folder=None):
    deck = Path(deck)
    folder = Path(folder or ROOT / "build" / "sim" / f"{deck.stem}-{corner}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(spice_header.header(corner, overrides))
    files = [Path(c) for c in cells] if cells else sorted((ROOT / "cells").glob("*.sp"))
    (folder / "cells.spice").write_text("\n".join(f.read_text() for f in files))
    (folder / deck.name).write_text(deck.read_text())
    env = dict(os.environ, SPICE_USERINIT_DIR=str(ROOT / "tools" / "spiceinit"), ROOT=str(ROOT))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=env, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / "run.log").write_text(text)
    bad = ERROR.search(text)
    if done.returncode or bad or "Doing analysis" not in text and "analysis" not in text.lower():
        why = text[bad.start():].strip().splitlines()[0] if bad else f"exit {done.returncode}"
        raise SystemExit(f"sim: {deck} at {corner} failed ({why}); see {folder}/run.log")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("deck")
    parser.add_argument("corner")
    parser.add_argument("--set", action="append", default=[], help="change vdd, temp or a corner parameter, NAME=VALUE")
    parser.add_argument("--cells", nargs="*")
    parser.add_argument("--dir")
    args = parser.parse_args(argv)
    print(run(args.deck, args.corner, args.set, args.cells, args.dir))


if __name__ == "__main__":
    main()
