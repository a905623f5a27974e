"""The real-number model in Verilator: its build, its runs and what they print.

Shared by the benches that run the model (lane, model, logic, the model's eye and pulse check).
"""
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from rx16 import decks, measure

ROOT = Path(__file__).resolve().parent.parent
MODEL = ["rx16_model_pkg", "rx16_params_pkg", "rx16_channel", "rx16_ctle", "rx16_th", "rx16_slicer",
         "rx16_clocks", "rx16_dfe_sel", "rx16_demux", "rx16_afe"]
LINE = re.compile(r"^([a-z][a-z0-9_]*) = (-?[0-9]+(?:\.[0-9]+)?)$")


class ModelRunError(RuntimeError):
    """The model's build, run or output failed: no figure may be printed from it."""


def build(params, folder, top, rtl=False, top_file=None):
    """Verilate the model, the logic too with `rtl`, and the bench model/TOP.sv (or top_file) against a
    parameter file (`params`: rx16_params.svh, or a folder holding it), into folder/obj.
    Returns the executable. No Verilator, no parameter file or a failed build raises."""
    exe = shutil.which("verilator")
    if exe is None:
        raise ModelRunError("verilator is not installed: the model cannot be built")
    params = Path(params)
    if params.is_dir():
        params = params / "rx16_params.svh"
    if not params.is_file():
        raise ModelRunError(f"no parameter file {params}: benches/model_params.py writes one")
    folder = Path(folder).resolve()
    inc = folder / "include"
    inc.mkdir(parents=True, exist_ok=True)
    shutil.copy(params, inc / "rx16_params.svh")      # the name model/rx16_params_pkg.sv includes
    sources = [str(ROOT / "model" / f"{name}.sv") for name in MODEL]
    if rtl:
        sources += sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    sources.append(str(top_file or ROOT / "model" / f"{top}.sv"))
    cmd = [exe, "--binary", "--timing", "--timescale", "1ns/1ps", "--assert", "-Wno-fatal", "-Wno-lint",
           "-Wno-style", f"-I{inc}", "--Mdir", str(folder / "obj"), "-o", top, "--top-module", top, *sources]
    done = subprocess.run(cmd, capture_output=True, text=True)
    (folder / "build.log").write_text(done.stdout + done.stderr)
    binary = folder / "obj" / top
    if done.returncode or not binary.is_file():
        raise ModelRunError(f"the model did not build; see {folder / 'build.log'}")
    return binary


def run(binary, folder, args, ended="$finish"):
    """Run a built bench in `folder` with plusargs `args`; its output, or ModelRunError when it
    exits non-zero or `ended` is not in what it printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    done = subprocess.run([str(binary), *args], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode or ended not in done.stdout + done.stderr:
        raise ModelRunError(f"the model run failed; see {folder / 'run.log'}")
    return done.stdout


def parse_run(text):
    """A run's printed figures: {name: number} and the list of its own failures. Comments (#),
    blank lines and Verilator's report lines (- ...) pass; `end` must close it; anything else, a
    repeated name or a missing end raises ModelRunError."""
    values, fails, ended = {}, [], False
    for line in text.splitlines():
        s = line.strip()
        if not s or s.startswith("#") or s.startswith("- "):
            continue
        if ended:
            raise ModelRunError(f"a line after end: {s!r}")
        if s == "end":
            ended = True
            continue
        if s.startswith("fail: "):
            fails.append(s[6:])
            continue
        m = LINE.match(s)
        if not m:
            raise ModelRunError(f"unparsed line: {s!r}")
        if m.group(1) in values:
            raise ModelRunError(f"{m.group(1)} printed twice")
        values[m.group(1)] = float(m.group(2))
    if not ended:
        raise ModelRunError("the run did not end (no `end` line)")
    return values, fails


def need(values, *names):
    """The named figures of a parsed run, in order; ModelRunError naming those it lacks."""
    missing = [n for n in names if n not in values]
    if missing:
        raise ModelRunError(f"the run printed no {', '.join(missing)}")
    return [values[n] for n in names]


def read_samples(path):
    """(path, time, value) rows of the model's held values; raises on a missing end mark or a garbled row."""
    rows, ended = [], False
    for line in Path(path).read_text().splitlines():
        if line.startswith("# end"):
            ended = True
            continue
        parts = line.split()
        if len(parts) != 3:
            raise ModelRunError(f"{path}: garbled row {line!r}")
        rows.append((int(parts[0]), float(parts[1]), float(parts[2])))
    if not ended or len(rows) < 8:
        raise ModelRunError(f"{path}: the record is short or did not end")
    side, t, v = (np.array(x) for x in zip(*rows))
    if np.any(np.diff(t) <= 0) or np.any(side[1:] == side[:-1]):
        raise ModelRunError(f"{path}: the held values do not alternate in time")
    return side, t, v


def eye_from_samples(t, v, bits, t_launch):
    """Inner eye and cursors of the held values against the bits sent, aligned as the lane aligns."""
    keep = t > t_launch
    samples = v[keep]
    offset = decks.align(samples, bits)
    index = np.arange(len(samples)) + offset
    use = (index >= decks.PREAMBLE) & (index < len(bits))
    sb = np.array(bits)
    eye = measure.inner_eye(samples[use], sb[index[use]], sb[index[use] - 1])
    cur = measure.fit_cursors(samples[use], sb[index[use]], pre=1, post=3)
    return eye, cur


def words_bits(path, t_from=None):
    """The data bits of the words the model gave at its clk1g edges (rows: time, qd, qe), those
    after `t_from` if given, q0 first, in order; ModelRunError on a missing file, a garbled row
    or no word."""
    words = []
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelRunError(f"no words: {error}") from None
    for line in lines:
        parts = line.split()
        if len(parts) != 3 or any(len(w) != 8 or set(w) - {"0", "1"} for w in parts[1:]):
            raise ModelRunError(f"{path}: garbled row {line!r}")
        if t_from is None or float(parts[0]) > t_from:
            words.append([int(b) for b in reversed(parts[1])])     # q0 first
    if not words:
        raise ModelRunError(f"{path}: no words")
    return measure.words_to_bits(np.array(words))


def final_code(out):
    """The unwrapped interpolator code the bench printed at its end."""
    for line in out.splitlines():
        if line.startswith("code_u "):
            return int(line.split()[1])
    raise ModelRunError("the model run printed no final code")


def static_run(binary, folder, codes, bits, t_launch, noise=0.0, shift=0.0, ppm=0.0, ramp_ns=0.0, lossy=False):
    """The model alone with static codes (model/tb_eye.sv, built by build(..., "tb_eye")): `bits`
    from t_launch + shift, codes {pc, pk, dhe, dle, ee, dho, dlo, eo}. Returns (output, times,
    held values, even) of every T/H hold in time order, even true for the even T/H's; the run's
    words are in folder/words.txt."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not decks.PREAMBLE + decks.PRBS_BITS <= len(bits) <= 65536:
        raise ModelRunError(f"a static run takes 143 to 65536 bits, not {len(bits)}")
    missing = {"pc", "pk", *decks.SLICERS} - set(codes)
    if missing:
        raise ModelRunError(f"a static run needs the codes {', '.join(sorted(missing))}")
    (folder / "bits.mem").write_text("\n".join(str(int(b)) for b in bits) + "\n")
    tstop = t_launch + shift + len(bits) * decks.UI * (1 - ppm * 1e-6) + decks.LATENCY_BUDGET
    plus = [f"+{k}={int(codes[k])}" for k in ("pc", "pk", *decks.SLICERS)]
    plus += [f"+tstop={tstop:.6e}", f"+noise={noise:.6e}", f"+shift={shift:.6e}", f"+ppm={ppm:.6e}",
             f"+ramp_ns={ramp_ns:.6e}"] + (["+lossy"] if lossy else [])
    out = run(binary, folder, plus)
    side, t, v = read_samples(folder / "samples.txt")
    return out, t, v, side == 0
