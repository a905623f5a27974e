#!/usr/bin/env python3
"""rx16 model bench: the model's characterisation at the corner, then the model with the logic
from reset at eight start phases, the margins and the loops' long runs (doc/model.md).

Under the sign-off command (bench `model`) it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST and works
in $SIGNOFF_DIR; by hand `python3 benches/model.py --corner tt`, or `--params DIR` to start from a
folder that benches/model_params.py or an earlier run left (no ngspice). A flagged or unlocked
training run prints no figure and exits non-zero (DR-5); so does a failed simulation or build.
"""
import argparse
import json
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rx16 import charz, decks, margin, model_run, train  # noqa: E402
from rx16.prbs import prbs7  # noqa: E402

UI = decks.UI
PHASES = 8               # start phases over one UI (R2-4): the transmitter launched k UI / 8 later
TRAIN_AFTER = 1e-6       # each start phase runs on this long after its lock
LONG_AFTER = 10e-6       # start phase 0 runs on this long: the lock's drift (R2-2)
DRIFT_WINDOW = 1e-6      # the code's move: the circular mean code of the run's last window less that of
                         # the window from the lock (settle: h1 and the phase still adapt together) and
                         # from half-way (drift: the push's, once they have settled)
TSTOP = 22e-6            # no run goes past this before its lock (the time-outs end training by 20 us)
NOISE = 5e-3             # V rms at the slicer, for the horizontal margin (specification)
JITTER = 0.02 * UI       # s rms on the sampling instant, for the horizontal margin (specification)
BER = 1e-12              # the rate the horizontal margin is read at
SCAN = 48                # the margin scan: the interpolator code stepped from the lock's to +-48 (0.75 UI),
SCAN_STEP = 2            # 2 codes (1.95 ps) at a time: both walls of the eye inside it
PPM = 300.0              # frequency offset of the jitter tolerance and the wrap runs
SJ_UI, SJ_HZ = 0.15, 4e6     # sinusoidal jitter: 0.3 UIpp at 4 MHz
JTOL_SETTLE = 0.5e-6     # errors are counted from this long after the lock
JTOL_AFTER = 2.5e-6      # to this long after it: 32,000 bits, eight periods of the jitter
WRAP_AFTER = 1.6e-6      # the wrap run: 300 ppm slow, three wraps of the code take 1.25 us
WRAP_SETTLE = 0.1e-6


def start_phases(binary, folder, pk, log, lossy=False):
    """Training from reset at each start phase (on the too-lossy channel with `lossy`). Returns the
    runs' (locked us, lane codes, trace) in phase order, each logged as it locks; the first runs
    on LONG_AFTER past its lock. TrainingRefused at the first that flags or never locks."""
    runs = []
    for k in range(PHASES):
        shift = k * UI / PHASES
        after = LONG_AFTER if k == 0 else TRAIN_AFTER
        values, trace = train.run(binary, folder / f"phase{k}", tstop=TSTOP + after, after=after, shift=shift, pk=pk,
                                  lossy=lossy)
        try:
            locked_us = train.judge(values)
        except train.TrainingRefused as error:
            raise train.TrainingRefused(f"start phase {k} ({shift * 1e12:.1f} ps): {error}") from None
        codes = train.lane_codes(trace)
        runs.append((locked_us, codes, trace))
        log.append({"phase": k, "shift_ps": shift * 1e12, "locked_us": locked_us, **codes})
    return runs


def drift(trace, t_from, window=DRIFT_WINDOW):
    """How far the loop's code moved from t_from to the trace's end: the circular mean code of
    the last `window` less that of the `window` from t_from (codes); ValueError when the trace
    from t_from is shorter than two windows."""
    t, pc = trace["t"], trace["pc"]
    first = (t >= t_from) & (t < t_from + window)
    last = t >= t[-1] - window
    if t[-1] - t_from < 2 * window or first.sum() < 100 or last.sum() < 100:
        raise ValueError("drift: the run is shorter than two windows")
    return float(train.circular_offset(train.circular_mean(pc[last]), train.circular_mean(pc[first])))


def adapted(dac, codes):
    """dLev and h1 in volts, as the error slicer's two thresholds set them through the DAC table
    (dac: codes and volts) about its trim: codes holds ee (at dLev + h1) and the means of dLev and
    h1 in codes. The table is not linear about its mid code, so the codes' difference is not used."""
    thr = lambda c: train.dac_threshold(dac, c)  # noqa: E731
    trim = codes["ee"] - codes["dlev"] - codes["h1"]
    hi, lo = thr(codes["ee"]) - thr(trim), thr(codes["ee"] - 2 * codes["h1"]) - thr(trim)
    return (hi + lo) / 2, (hi - lo) / 2


def code_travel(trace, t_from):
    """How far the unwrapped code moved after t_from (codes, signed)."""
    keep = trace["t"] >= t_from
    if keep.sum() < 2:
        raise ValueError("code travel: no trace after the start")
    u = trace["code_u"][keep]
    return float(u[-1] - u[0])


def received_errors(folder, t_from):
    """Errors in the data bits received after t_from against the repeating PRBS7: (errors, bits)."""
    errors, bits, _ = train.periodic_errors(model_run.words_bits(Path(folder) / "words.txt", t_from))
    return errors, bits


def scan(binary, folder, params, codes, log):
    """The margin scan: the model alone on the locked codes with the interpolator code stepped
    +-SCAN from the lock's, the PRBS7's 127 bits after the preamble; each decision's margin at its
    data slicer's threshold (DFE with the previous bit right), each sample taken for the bit whose
    sample it is at the lock (so past half a UI it reads the wrong bit, as a slicer would).
    Returns (offsets s, error probability at NOISE)."""
    bits = prbs7(decks.PREAMBLE + decks.PRBS_BITS)
    t0 = params["ch"]["tx_t0"]
    dac = params["dac"]
    thr = {k: train.dac_threshold(dac, codes[k]) for k in ("dhe", "dle", "dho", "dlo")}
    tau = None
    offsets, probs, eyes = [], [], []
    for step in [0] + [s for s in range(-SCAN, SCAN + 1, SCAN_STEP) if s]:
        run_codes = {**codes, "pc": (codes["pc"] + step) % train.CODES}
        _, t, v, even = model_run.static_run(binary, folder / "scan", run_codes, bits, t0)
        keep = t > t0
        t, v, even = t[keep], v[keep], even[keep]
        if tau is None:         # the lock's run: the delay from a bit's launch to its sample
            m0 = decks.align(v, bits)
            tau = float(np.median(t - t0 - (np.arange(t.size) + m0) * UI))
        x = step * decks.PERIOD / train.CODES
        k = np.rint((t - t0 - tau - x) / UI).astype(int)
        use = (k >= decks.PREAMBLE) & (k < len(bits))
        b = np.array(bits)
        one = np.where(even, thr["dhe"], thr["dho"])[use]
        zero = np.where(even, thr["dle"], thr["dlo"])[use]
        mg = margin.dfe_margins(v[use], b[k[use]], b[k[use] - 1], one, zero)
        offsets.append(x)
        probs.append(margin.bit_error_prob(mg, NOISE))
        eyes.append(float(np.min(mg)))
    order = np.argsort(offsets)
    offsets, probs, eyes = np.array(offsets)[order], np.array(probs)[order], np.array(eyes)[order]
    log.update({"scan_offsets_s": offsets.tolist(), "scan_prob": probs.tolist(), "scan_worst_margin_v": eyes.tolist()})
    return offsets, probs


def main(argv=None):
    parser = argparse.ArgumentParser(description="rx16 model bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--set", action="append", default=[], help="corner parameter override, NAME=VALUE")
    parser.add_argument("--dir", help="run folder")
    parser.add_argument("--params", help="a folder with the block runs' results (raw.json, raw.npz): no ngspice;"
                        " with --lossy, a parameter file will do")
    parser.add_argument("--lossy", action="store_true", help="train on the too-lossy channel alone (DR-5: refused)")
    args = parser.parse_args(argv)
    args.behavioural = []
    cpu0 = time.process_time()
    log = {"phases": []}
    try:
        if args.params and Path(args.params).is_file():
            # a parameter file alone (the logic bench's): the too-lossy channel's refusal (DR-5)
            if not args.lossy:
                raise model_run.ModelRunError("a parameter file alone serves --lossy only; give a folder of block results")
            folder = Path(args.dir or ROOT / "build" / "model-bench" / "lossy")
            rec, pk = {"corner": "the parameter file's corner"}, None
            trainer = model_run.build(args.params, folder / "train", "tb_train", rtl=True)
            cpu1 = cpu2 = _cpu(cpu0)
        else:
            if args.params:
                folder = Path(args.dir or Path(args.params) / "bench")
                folder.mkdir(parents=True, exist_ok=True)
                arrays, rec = charz.load_raw(args.params)
            else:
                args.dir = args.dir or str(ROOT / "build" / "model-bench" / "-".join([args.corner, *args.set]))
                setup = decks.make_setup(args)
                folder = setup.folder
                arrays, rec = charz.characterise(setup)
                charz.save(folder, arrays, rec)
                log["characterisation_cpu"] = rec["characterisation_cpu"]
            params = charz.fit(folder, arrays, rec)
            pk = int(rec["pk"])
            cpu1 = _cpu(cpu0)
            trainer = model_run.build(folder, folder / "train", "tb_train", rtl=True)
            eyes = model_run.build(folder, folder / "eye", "tb_eye")
            cpu2 = _cpu(cpu0)
        try:
            runs = start_phases(trainer, folder, pk, log["phases"], lossy=args.lossy)
        except train.TrainingRefused as error:
            # DR-5: no training time from a flagged or unlocked run; the count of start phases that
            # locked is printed, so that its row fails with a figure (a bench that stops is no catch)
            print(f"# model bench at {rec['corner']}: training refused, no training time: {error}")
            print(f"start_phases = {PHASES}")
            print(f"start_phases_locked = {len(log['phases'])}")
            print(f"cpu_s = {_cpu(cpu0):.1f}")
            return 0
        if args.lossy:
            raise model_run.ModelRunError("the too-lossy channel trained with no flag")
        cpu3 = _cpu(cpu0)
        locked_us, codes, trace = runs[0]
        t0 = params["ch"]["tx_t0"]
        peak = train.pulse_peak(arrays["fe_taus"], arrays["fe_cursors"][:, -decks.FE_TAPS[0]])
        offsets = [train.offset_ui(train.sample_instant(params["pi"], t0, c["pc_mean"], k * UI / PHASES), peak)
                   for k, (_, c, _) in enumerate(runs)]
        lock_offset = (train.circular_mean(offsets, 1.0) + 0.5) % 1.0 - 0.5
        figures = {"train_time_us": max(r[0] for r in runs), "train_time_best_us": min(r[0] for r in runs),
                   "start_phases": PHASES, "start_phases_locked": len(runs), "mm_lock_offset_ui": lock_offset,
                   "mm_lock_offset_spread_ui": float(max(offsets) - min(offsets)),
                   "pc_dither_codes": max(r[1]["pc_dither"] for r in runs),
                   "pc_settle_codes": drift(trace, locked_us * 1e-6),
                   "pc_drift_codes": drift(trace, locked_us * 1e-6 + LONG_AFTER / 2)}
        # the model eye on phase 0's codes and the lane's bits
        bits = prbs7(decks.PREAMBLE + decks.PRBS_BITS)
        static = {"pc": codes["pc"], "pk": pk, **{k: codes[k] for k in train.SLICERS}}
        _, t, v, _ = model_run.static_run(eyes, folder / "eye", static, bits, t0)
        eye, cur = model_run.eye_from_samples(t, v, bits, t0)
        figures.update({"model_eye_mv": eye * 1e3, "model_h0_mv": cur["h0"] * 1e3, "model_h1_mv": cur["h1"] * 1e3})
        # DR-1: dLev and h1 as the error slicer's two thresholds set them through the DAC, beside the
        # least-squares h0 and h1 of the held values at those codes
        dlev, h1 = adapted(params["dac"], codes)
        figures.update({"dlev_mv": dlev * 1e3, "h1_mv": h1 * 1e3, "dlev_less_h0_mv": (dlev - cur["h0"]) * 1e3,
                        "h1_less_pulse_mv": (h1 - cur["h1"]) * 1e3})
        # horizontal margin at 1e-12: the margin scan, 5 mV rms noise, 0.02 UI rms jitter (estimate)
        xs, probs = scan(eyes, folder, params, static, log)
        fine, ber = margin.bathtub(xs, probs, JITTER)
        figures["hmargin_ui"] = margin.opening(fine, ber, BER) / UI
        log.update({"bathtub_offsets_s": fine.tolist(), "bathtub_ber": ber.tolist()})
        cpu4 = _cpu(cpu0)
        # jitter tolerance: 0.3 UIpp at 4 MHz with the transmitter 300 ppm fast, from reset; then the
        # code's wraps: 300 ppm slow, three wraps of the code after the lock with no slipped bit. A
        # run that flags or never locks gives none of its figures, so their rows fail (a line says
        # why); the start phases' figures stand.
        refused = []
        try:
            values, _ = train.run(trainer, folder / "jtol", tstop=TSTOP + JTOL_AFTER, after=JTOL_AFTER, pk=pk,
                                  ppm=PPM, sj_ui=SJ_UI, sj_hz=SJ_HZ)
            t_lock = train.judge(values) * 1e-6
            figures["jtol_errors"], figures["jtol_bits"] = received_errors(folder / "jtol", t_lock + JTOL_SETTLE)
        except train.TrainingRefused as error:
            refused.append(f"jitter tolerance: {error}")
        try:
            values, wr = train.run(trainer, folder / "wrap", tstop=TSTOP + WRAP_AFTER, after=WRAP_AFTER, pk=pk,
                                   ppm=-PPM)
            t_lock = train.judge(values) * 1e-6
            figures["wrap_errors"], figures["wrap_bits"] = received_errors(folder / "wrap", t_lock + WRAP_SETTLE)
            figures["wraps"] = abs(code_travel(wr, t_lock + WRAP_SETTLE)) / train.CODES
        except train.TrainingRefused as error:
            refused.append(f"wraps: {error}")
        cpu5 = _cpu(cpu0)
    except (decks.BenchError, model_run.ModelRunError, ValueError, OSError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    log.update({"figures": figures, "params_summary": params["summary"]})
    (folder / "model.json").write_text(json.dumps(log, indent=1, default=float))
    print(f"# model bench at {rec['corner']}: the model with the logic (Verilator) from reset, {PHASES} start phases"
          f" over one UI, pk = {pk} (model)")
    print(f"# margin scan: the interpolator code +-{SCAN} about the lock's, {decks.PRBS_BITS} PRBS7 bits, noise"
          f" {NOISE * 1e3:g} mV rms and jitter {JITTER / UI:g} UI rms assumed (estimate at {BER:g})")
    print(f"# jitter tolerance: {2 * SJ_UI:g} UIpp at {SJ_HZ / 1e6:g} MHz, {PPM:g} ppm, no noise; the wrap run"
          f" {-PPM:g} ppm; errors over the bits printed beside")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    for name, value in log.get("characterisation_cpu", {}).items():
        print(f"cpu_{name}_s = {value:.1f}")
    print(f"characterisation_cpu_s = {cpu1:.1f}")
    print(f"cpu_builds_s = {cpu2 - cpu1:.1f}")
    print(f"cpu_phases_s = {cpu3 - cpu2:.1f}")
    print(f"cpu_margins_s = {cpu4 - cpu3 + cpu5 - cpu4:.1f}")
    print(f"cpu_s = {cpu5:.1f}")
    for why in refused:
        print(f"# refused, no figure: {why}")
    return 0


def _cpu(since):
    """CPU seconds of this script since `since` and of every child it has waited for."""
    return decks.children_cpu() + time.process_time() - since


if __name__ == "__main__":
    sys.exit(main())
