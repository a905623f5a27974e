"""Per-device threshold mismatch for the benches that run fixed seeds (offset, pi's skew).

Every device line (N...) of the chosen cells gets its own delvtrand, drawn from a normal
distribution of the stated sigma with numpy's generator on a fixed seed. A subcircuit used more
than once (a flip-flop in the interpolator, a latch in the slicer) is copied for every instance
path, so that each instance draws its own values. delvtrand is in volts and is subtracted from
the device's threshold (BSIM-CMG's instance parameter).
"""
import re

import numpy as np

SIGMA = 0.015           # V, a device's threshold sigma (the architecture's offset bench)

_SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.I)
_ENDS = re.compile(r"^\.ends\b", re.I)


class MismatchError(ValueError):
    """The netlist could not be read for mismatch: a cell is missing, or a line is not understood."""


def subckts(netlist):
    """{name: [lines]} of every .subckt block in `netlist` (text), its .subckt and .ends lines included."""
    blocks, name, body = {}, None, []
    for line in netlist.splitlines():
        if line.startswith("+"):
            raise MismatchError("continuation lines are not read")
        head = _SUBCKT.match(line)
        if head:
            if name is not None:
                raise MismatchError(f"subcircuit {head[1]} opens inside {name}")
            name, body = head[1].lower(), [line]
        elif name is not None:
            body.append(line)
            if _ENDS.match(line):
                blocks[name] = body
                name = None
    if name is not None:
        raise MismatchError(f"subcircuit {name} has no .ends")
    return blocks


def _split_comment(line):
    code, sep, comment = line.partition("$")
    return code.rstrip(), (" $" + comment if sep else "")


def uniquify(netlist, top, seed, sigma=SIGMA, cells=None, suffix=None):
    """A copy of subcircuit `top` (and every subcircuit below it, one copy an instance path) with a
    delvtrand on every device, for one seed. `cells` limits the draws to devices inside those
    cells (names as in the netlist; default: every cell below `top`, `top` included). Returns
    (text, new top name, draws) with draws {instance path: value in V}, in netlist order."""
    blocks = subckts(netlist)
    if top.lower() not in blocks:
        raise MismatchError(f"no subcircuit {top} in the netlist")
    cells = None if cells is None else {c.lower() for c in cells}
    rng = np.random.default_rng(seed)
    suffix = suffix or f"_s{seed}"
    out, draws = [], {}

    def copy(name, path, inside):
        body = blocks[name]
        new = f"{name}{suffix}_{len(out)}" if path else f"{name}{suffix}"
        inside = inside or cells is None or name in cells
        lines = []
        for line in body:
            code, comment = _split_comment(line)
            word = code.split()[0].lower() if code.split() else ""
            if _SUBCKT.match(code):
                parts = code.split()
                parts[1] = new
                lines.append(" ".join(parts) + comment)
            elif word.startswith("x"):
                parts = code.split()
                sub = parts[-1].lower()
                params = []
                while "=" in sub and len(parts) > 2:     # x... pins sub p=v
                    params.insert(0, parts.pop())
                    sub = parts[-1].lower()
                if sub in blocks:
                    parts[-1] = copy(sub, f"{path}{parts[0]}.", inside)
                lines.append(" ".join(parts + params) + comment)
            elif word.startswith("n") and inside:
                if "delvtrand" in code.lower():
                    raise MismatchError(f"{name}: {parts_name(code)} already carries a delvtrand")
                value = float(rng.normal(0.0, sigma))
                draws[f"{path}{code.split()[0]}"] = value
                lines.append(f"{code} delvtrand={value:.6g}{comment}")
            else:
                lines.append(line)
        out.append("\n".join(lines))
        return new

    new_top = copy(top.lower(), "", False)
    return "\n".join(out) + "\n", new_top, draws


def parts_name(code):
    return code.split()[0] if code.split() else "?"
