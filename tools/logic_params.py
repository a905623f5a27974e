#!/usr/bin/env python3
"""The logic bench's model parameters: the tt parameter file that benches/model_params.py wrote,
copied to model/rx16_params_tt.svh with a header that names its generator and run.

The logic bench (benches/logic.py) runs no ngspice: it reads this committed, generated file.
`make logic-params` runs the block runs at tt (about 900 CPU s) and then this script.

    python3 tools/logic_params.py build/model/tt [--out model/rx16_params_tt.svh]
"""
import argparse
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def header(corner, commit, date):
    return (f"// rx16 model parameters at {corner}, generated: benches/model_params.py --corner {corner}\n"
            f"// (block runs at commit {commit}, {date}), copied by tools/logic_params.py\n"
            f"// (`make logic-params`); the logic bench reads it. Never edit: generate it again.\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="copy the tt model parameters for the logic bench")
    parser.add_argument("folder", help="model_params.py's run folder (rx16_params.svh, params.json)")
    parser.add_argument("--out", default=str(ROOT / "model" / "rx16_params_tt.svh"))
    args = parser.parse_args(argv)
    src = Path(args.folder) / "rx16_params.svh"
    if not src.is_file():
        print(f"logic_params: no {src}", file=sys.stderr)
        return 1
    lines = src.read_text().splitlines(keepends=True)
    first = lines[0] if lines else ""
    if not first.startswith("// rx16 model parameters at ") or "localparam real DT" not in "".join(lines[:4]):
        print(f"logic_params: {src} is not model_params.py's parameter file", file=sys.stderr)
        return 1
    corner = first.split(" at ")[1].split(":")[0].strip()
    start = next(i for i, line in enumerate(lines) if not line.startswith("//"))
    body = lines[start:]
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    date = datetime.fromtimestamp(src.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    Path(args.out).write_text(header(corner, commit, date) + "".join(body))
    print(f"# {args.out}: {corner} parameters of {date}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
