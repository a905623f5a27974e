#!/usr/bin/env python3
"""Write the ngspice header of one corner, as the sign-off command writes it for a bench.

Used by `make lane` and by designers running a deck by hand; under `signoff` the benches read
$SIGNOFF_HEADER instead. The corners come from signoff/rx16.limits.toml, the specification's copy.

    python3 tools/spice_header.py tt [--set wscale=2] > build/tt/header.spice
"""
import argparse
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def corners(path=ROOT / "signoff" / "rx16.limits.toml"):
    with open(path, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def header(name, overrides=()):
    table = corners()
    if name not in table:
        raise SystemExit(f"spice_header: no corner {name!r}; the corners are {', '.join(table)}")
    corner = table[name]
    kit = Path(os.environ.get("PDK_ROOT", "")) / "asap7" / "models" / "ngspice"
    model = kit / f"7nm_{corner['process'].upper()}.pm"
    if not model.is_file():
        raise SystemExit(f"spice_header: no model file {model}: is $PDK_ROOT set?")
    params = dict(corner.get("params", {}))
    for item in overrides:
        key, _, value = item.partition("=")
        if key not in params or not value:
            raise SystemExit(f"spice_header: --set takes one of {', '.join(params)} as NAME=VALUE, not {item!r}")
        params[key] = float(value)
    lines = [f"* {name}", f".include {model}", ".option seed=1", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("corner")
    parser.add_argument("--set", action="append", default=[], help="override a corner parameter, NAME=VALUE")
    args = parser.parse_args(argv)
    sys.stdout.write(header(args.corner, args.set))


if __name__ == "__main__":
    main()
