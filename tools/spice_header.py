#!/usr/bin/env python3
"""Write the ngspice header of one corner, as the sign-off command writes it for a bench.

Used by `make lane` and by designers running a deck by hand; under `signoff` the benches read
$SIGNOFF_HEADER instead. The corners come from signoff/rx16.limits.toml, the specification's copy.

    python3 tools/spice_header.py tt [--set wscale=2] > build/tt/header.spice
    python3 tools/spice_header.py ss --set temp=-20 > build/ss_cold/header.spice
    python3 tools/spice_header.py ss_cold > build/ss_cold/header.spice

--set takes vdd, temp or any parameter of the corner. A crossing is a locked corner with such
changes: the specification's ranges (vdd 0.7 V +-5%, -20 to 105 C, R and C +-20%) allow
combinations that the three locked corners do not reach. The named crossings below are those
that each block's shortest bench runs at (benches/dev/crossings.py); the model file always
stays the locked corner's process.
"""
import argparse
import math
import os
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# name: (locked corner, changes)
CROSSINGS = {
    "ss_cold": ("ss", {"temp": -20}),
    "ff_hot": ("ff", {"vdd": 0.665, "temp": 105}),
    "tt_cold": ("tt", {"temp": -20}),
    "tt_hot": ("tt", {"temp": 105}),
    "ff_rc_hi": ("ff", {"rspread": 1.2, "cspread": 1.2}),
    "ss_rc_lo": ("ss", {"rspread": 0.8, "cspread": 0.8}),
}


def corners(path=ROOT / "signoff" / "rx16.limits.toml"):
    with open(path, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def number(text, item):
    try:
        value = float(text)
    except ValueError:
        raise SystemExit(f"spice_header: {item!r}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SystemExit(f"spice_header: {item!r}: {text!r} is not a finite number")
    return value


def resolve(name, overrides=()):
    """The corner `name` (locked or a named crossing) with the overrides NAME=VALUE applied:
    returns (locked corner name, process, vdd, temp, params, changes)."""
    table = corners()
    base, changes = CROSSINGS.get(name, (name, {}))
    if base not in table:
        raise SystemExit(f"spice_header: no corner {name!r}; the corners are {', '.join(table)}; "
                         f"the crossings {', '.join(CROSSINGS)}")
    corner = table[base]
    values = {"vdd": float(corner["vdd"]), "temp": float(corner["temp"]), **{k: float(v) for k, v in corner.get("params", {}).items()}}
    changes = dict(changes)
    for item in overrides:
        key, _, text = item.partition("=")
        if key not in values or not text:
            raise SystemExit(f"spice_header: --set takes one of {', '.join(values)} as NAME=VALUE, not {item!r}")
        changes[key] = number(text, item)
    for key, value in changes.items():
        values[key] = value
    if not 0.3 <= values["vdd"] <= 1.0:
        raise SystemExit(f"spice_header: vdd = {values['vdd']} V is outside any range this kit runs at")
    if not -60 <= values["temp"] <= 150:
        raise SystemExit(f"spice_header: temp = {values['temp']} C is outside -60..150 C")
    params = {k: v for k, v in values.items() if k not in ("vdd", "temp")}
    return base, corner["process"], values["vdd"], values["temp"], params, changes


def header(name, overrides=()):
    base, process, vdd, temp, params, changes = resolve(name, overrides)
    kit = Path(os.environ.get("PDK_ROOT", "")) / "asap7" / "models" / "ngspice"
    model = kit / f"7nm_{process.upper()}.pm"
    if not model.is_file():
        raise SystemExit(f"spice_header: no model file {model}: is $PDK_ROOT set?")
    title = name if not changes else f"{name}: corner {base} with " + ", ".join(f"{k} = {v:g}" for k, v in changes.items())
    lines = [f"* {title}", f".include {model}", ".option seed=1", f".temp {temp:g}", f".param vdd={vdd:g}"]
    lines += [f".param {key}={value:g}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("corner", help="a locked corner (tt, ss, ff) or a named crossing (" + ", ".join(CROSSINGS) + ")")
    parser.add_argument("--set", action="append", default=[], help="change vdd, temp or a corner parameter, NAME=VALUE")
    args = parser.parse_args(argv)
    sys.stdout.write(header(args.corner, args.set))


if __name__ == "__main__":
    main()
