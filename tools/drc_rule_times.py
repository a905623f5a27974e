#!/usr/bin/env python3
import re
import sys
from pathlib import Path

USAGE = """python3 tools/drc_rule_times.py DECK LOG [N]
Seconds by rule from a verbose KLayout DRC log: the N slowest rules (default 15) and the total.
An operation counts to the rule written on its deck line, or to the first rule written after it
(inputs count as "inputs"); a log with no timed operation fails."""
STEP = re.compile(r'^"(?P<op>[^"]+)" in: (?P<file>\S+?):(?P<line>\d+)\s*$')
ELAPSED = re.compile(r"Elapsed: (?P<s>[0-9.]+)s")
OUTPUT = re.compile(r'output\(\s*"(?P<name>[^"]*)"\s*,?\s*"(?P<desc>[^"]*)')


def rule_of_lines(deck_text):
    """Script line number -> rule name (the line's own output, else the next line's). KLayout
    counts a .lydrc's lines from its <text> line, the script's first."""
    lines = deck_text.splitlines()
    start = next((i for i, text in enumerate(lines) if "<text>" in text), 0)
    lines = lines[start:]
    names = {}
    pending = []
    for number, text in enumerate(lines, start=1):
        found = OUTPUT.search(text)
        if found:
            name = found["name"].strip() or found["desc"].split(" ")[0]
            for waiting in pending:
                names[waiting] = name
            pending = []
            names[number] = name
        elif "input(" in text:
            names[number] = "inputs"
        else:
            pending.append(number)
    for waiting in pending:
        names[waiting] = "end of deck"
    return names


def rule_times(deck_text, log_text):
    names = rule_of_lines(deck_text)
    seconds, line = {}, None
    for text in log_text.splitlines():
        step = STEP.match(text.strip())
        if step:
            line = int(step["line"])
            continue
        took = ELAPSED.search(text)
        if took and line is not None:
            rule = names.get(line, f"line {line}")
            seconds[rule] = seconds.get(rule, 0.0) + float(took["s"])
            line = None
    if not seconds:
        raise ValueError("no timed operation in the log: not a verbose KLayout DRC log")
    return seconds


def main(argv):
    if len(argv) not in (2, 3):
        sys.exit(USAGE)
    seconds = rule_times(Path(argv[0]).read_text(), Path(argv[1]).read_text(errors="replace"))
    top = int(argv[2]) if len(argv) == 3 else 15
    for rule, s in sorted(seconds.items(), key=lambda kv: -kv[1])[:top]:
        print(f"{rule:24s} {s:9.1f} s")
    print(f"{'all operations':24s} {sum(seconds.values()):9.1f} s")


if __name__ == "__main__":
    main(sys.argv[1:])
