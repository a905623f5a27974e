#!/usr/bin/env python3
"""CPU seconds of a deck bench's ngspice run, as the figure cpu_s.

Run by the sign-off command after each run of a deck (`post` in signoff/rx16.toml). It reads the
run's log, $SIGNOFF_DIR/run.log, for ngspice's own closing line "Total analysis time (seconds) = T":
ngspice takes T from getrusage, the user CPU time its analyses used (netlist parsing, a few tens of
ms, is not in it). A log with no such line, or with two, fails: no figure is printed.

    python3 benches/cpu_time.py [LOG]     (LOG defaults to $SIGNOFF_DIR/run.log)
"""
import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"^\s*Total analysis time \(seconds\)\s*=\s*(\S+)\s*$", re.M)


def analysis_cpu_s(text):
    """The CPU seconds on ngspice's one "Total analysis time (seconds)" line; ValueError otherwise."""
    found = LINE.findall(text)
    if len(found) != 1:
        raise ValueError(f"the log holds {len(found)} 'Total analysis time (seconds)' lines, not one")
    value = float(found[0])          # ValueError on a garbled number
    if not value >= 0 or value == float("inf"):
        raise ValueError(f"CPU time {found[0]!r} is not a number of seconds")
    return value


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        log = Path(argv[0])
    elif os.environ.get("SIGNOFF_DIR"):
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("cpu_time: no log named and no $SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        seconds = analysis_cpu_s(log.read_text(errors="replace"))
    except (OSError, ValueError) as error:
        print(f"cpu_time: {log}: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {seconds:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
