#!/usr/bin/env python3
"""rx16 lane bench: PRBS7 through the bench transmitter, the channel, the pads and every block, on
the codes that the logic found on the model.

Under the sign-off command (bench `lane`) it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST, works in
$SIGNOFF_DIR and prints `name = number` figures; by hand, `python3 benches/lane.py --corner tt`.
At the corner:
 1. the model's characterisation (rx16/charz.py: the block runs) and its fit, then one training
    run of the model with the logic (model/tb_train.sv) from reset on the peaking code that the
    characterisation picked; a flagged or unlocked run is refused and no figure is printed (DR-5);
    the codes are the logic's: the six slicer codes and pc, the circular mean of its last 64
    cycles (LR-8, DR-9);
 2. the transistor lane (cells/rx_lane.sp) on those codes: 16 preamble and 127 PRBS7 bits,
    compared with those sent by latency search alone;
 3. the model alone on the same codes and bits (model/tb_eye.sv): its inner eye and cursors
    beside the lane's.
Prints bit_errors, bits_compared, inner_eye_mv, energy_pj_per_bit, model_eye_error_pct, h0 and h1
at the slicer inputs (least squares) beside the model's and the front end pulse's, the phase the
loop chose against the front end pulse's best instant and its peak, the error path's check, the
CPU seconds of each part and cpu_s. doc/lane.md has the rest.
"""
import argparse
import json
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rx16 import charz, measure, model_run, train, wave  # noqa: E402
from rx16.decks import (BenchError, Codes, FE_TAPS, LATENCY_BUDGET, LEAVES, PERIOD, PRBS_BITS, PREAMBLE,  # noqa: E402
                        T_LAUNCH, UI, align, children_cpu, lane_deck, make_setup, ngspice, op_from_transient, read)
from rx16.prbs import prbs7  # noqa: E402

TRAIN_AFTER = 1e-6       # the training run goes on this long after the lock; the codes are its last 64 cycles'
TRAIN_STOP = 22e-6       # and it ends here whatever happens (the time-outs end training by 20 us)


def choose_codes(setup, log):
    """The model's characterisation at the corner, one training run of the model with the logic
    from reset, and the codes the logic found (Codes), with the model's parameters and folder."""
    mdir = setup.folder / "model"
    mdir.mkdir(parents=True, exist_ok=True)
    cpu0 = children_cpu()
    arrays, rec = charz.characterise(setup)
    charz.save(mdir, arrays, rec)
    params = charz.fit(mdir, arrays, rec)
    cpu1 = children_cpu()
    binary = model_run.build(mdir, mdir / "train", "tb_train", rtl=True)
    values, trace = train.run(binary, mdir / "train", tstop=TRAIN_STOP, after=TRAIN_AFTER, pk=rec["pk"])
    locked_us = train.judge(values)
    got = train.lane_codes(trace)
    cpu2 = children_cpu()
    pi, t0 = params["pi"], params["ch"]["tx_t0"]
    fe = rec["frontend_pick"]
    h0_index = -FE_TAPS[0]
    instant = train.sample_instant(pi, t0, got["pc_mean"])
    peak = train.pulse_peak(arrays["fe_taus"], arrays["fe_cursors"][:, h0_index])
    slicers = {name: got[name] for name in train.SLICERS}
    # where the code table puts ck0's fall at the code, after the bench clock's I crossing: the
    # lane prints how far its own ck0 falls from it (pi_phase_error_ps)
    wanted = (pi["phases"][0] + got["pc"] * PERIOD / train.CODES) % PERIOD
    log.update({"pk": int(rec["pk"]), "pc": got["pc"], "pc_mean": got["pc_mean"], "pc_dither_codes": got["pc_dither"],
                "slicers": slicers, "train_locked_us": locked_us,
                "mm_vs_best_ps": train.offset_ui(instant, fe["t_sample"]) * UI * 1e12,
                "mm_vs_peak_ps": train.offset_ui(instant, peak) * UI * 1e12,
                "h0_pulse_mv": fe["h0"] * 1e3, "h1_pulse_mv": fe["h1"] * 1e3, "hm1_pulse_mv": fe["h_m1"] * 1e3,
                "t_sample_ps": fe["t_sample"] * 1e12, "wanted_ps": wanted * 1e12,
                "characterisation_cpu": rec["characterisation_cpu"],
                "characterisation_cpu_s": cpu1 - cpu0, "training_cpu_s": cpu2 - cpu1})
    return Codes(got["pc"], int(rec["pk"]), slicers, wanted), params


def model_eye(setup, params, codes):
    """The model alone on the lane's codes and bits: (inner eye, least-squares cursors), in V."""
    mdir = setup.folder / "model"
    binary = model_run.build(mdir, mdir / "eye", "tb_eye")
    bits = prbs7(PREAMBLE + PRBS_BITS)
    t0 = params["ch"]["tx_t0"]
    _, t, v, _ = model_run.static_run(binary, mdir / "eye", {"pc": codes.pc, "pk": codes.pk, **codes.slicers}, bits, t0)
    return model_run.eye_from_samples(t, v, bits, t0)


def run_lane(setup, codes, dac):
    bits = prbs7(PREAMBLE + PRBS_BITS)
    t_launch = T_LAUNCH
    tstop = t_launch + len(bits) * UI + LATENCY_BUDGET
    body, probes = lane_deck(setup, codes, bits, t_launch, tstop, False, "")
    log = ngspice(setup, "lane", setup.deck("rx16 lane: PRBS7 through the transistor lane", body))
    if op_from_transient(log):
        raise BenchError("lane: the operating point came from ngspice's transient operating point, not the DC one")
    t, d = read(setup, "lane", probes)
    half = setup.vdd / 2

    # demux words at each clk1g edge, in time order; q0 the earliest bit
    edges = np.sort(np.concatenate([wave.crossings(t, d["v(clk1g)"], half, "rise"), wave.crossings(t, d["v(clk1g)"], half, "fall")]))
    edges = edges[edges > t_launch]
    words = np.array([[wave.sample(t, d[f"v(qd{i})"], [e])[0] > half for i in range(8)] for e in edges], dtype=int)
    ewords = np.array([[wave.sample(t, d[f"v(qe{i})"], [e])[0] > half for i in range(8)] for e in edges], dtype=int)
    received = measure.words_to_bits(words)
    errs_rx = measure.words_to_bits(ewords)
    # Compare the PRBS part alone: the preamble is sent, never counted.
    errors, compared, latency = measure.compare_prbs(bits[PREAMBLE:], received, max_latency=len(received) - PRBS_BITS,
                                                     min_bits=PRBS_BITS)
    latency -= PREAMBLE          # from here on: stream position i carries sent bit i - latency

    # T/H outputs at the data slicers' clock edges: even slicers evaluate on ck180's rise, odd on ck0's
    s_even = wave.crossings(t, d["v(xl.ck180)"], half, "rise")
    s_odd = wave.crossings(t, d["v(xl.ck0)"], half, "rise")
    times = np.sort(np.concatenate([s_even, s_odd]))
    times = times[(times > t_launch) & (times < t[-1])]
    is_even = np.isin(times, s_even)
    v_even = wave.sample(t, d["v(xl.the_p,xl.the_n)"], times[is_even])
    v_odd = wave.sample(t, d["v(xl.tho_p,xl.tho_n)"], times[~is_even])
    samples = np.empty(len(times))
    samples[is_even], samples[~is_even] = v_even, v_odd
    offset = align(samples, bits)
    index = np.arange(len(samples)) + offset
    keep = (index >= PREAMBLE) & (index < len(bits))
    sb = np.array(bits)
    eye = measure.inner_eye(samples[keep], sb[index[keep]], sb[index[keep] - 1])
    cursors = measure.fit_cursors(samples[keep], sb[index[keep]], pre=1, post=3)

    # the sampling instant the interpolator gave, against the one its code was picked for
    refs = wave.crossings(t, d["v(ckip,ckin)"], 0.0, "rise")
    falls = wave.crossings(t, d["v(xl.ck0)"], half, "fall")
    falls = falls[(falls > t_launch + 1e-9) & (falls > refs[0])]
    phases = np.array([(f - refs[refs <= f][-1]) % PERIOD for f in falls])
    got = float(np.angle(np.mean(np.exp(2j * np.pi * phases / PERIOD))) % (2 * np.pi) * PERIOD / (2 * np.pi))
    phase_error = None if codes.wanted is None else (got - codes.wanted + PERIOD / 2) % PERIOD - PERIOD / 2

    # the pins, tied to the trained code, reach the interpolator's register at its first ckr edge (a jump
    # the product never makes): ck0's edges and the dividers' phase from there on (RZ-5)
    edge_errors, divider_errors, first_ckr = measure.clock_after_jump(
        t, d["v(xl.ck0)"], d["v(clk1g)"], d["v(xl.ckr)"], half, PERIOD)

    # energy: every supply current of the slice flows from vdd (the 20 uA reference included)
    t0, t1 = t_launch + 1e-9, tstop - 0.5e-9
    energy = measure.energy_per_bit(t, d["i(vdd)"], setup.vdd, t0, t1, 1 / UI, current_is="into_plus")

    # error path: each demuxed error bit against the sign of its own T/H sample less its threshold
    thr = {name: train.dac_threshold(dac, codes.slicers[name]) for name in ("ee", "eo")}
    err_mis, err_cmp, err_margin = error_path(errs_rx, latency, samples, offset, is_even, thr, len(bits))
    return {"bit_errors": errors, "bits_compared": compared, "latency_bits": latency, "inner_eye_mv": eye * 1e3,
            "energy_pj_per_bit": energy * 1e12, "h0_mv": cursors["h0"] * 1e3, "h1_mv": cursors["h1"] * 1e3,
            "hm1_mv": cursors["h_m1"] * 1e3, "error_bit_mismatches": err_mis, "error_bits_compared": err_cmp,
            "error_path_margin_mv": err_margin * 1e3,
            "ck0_phase_ps": got * 1e12, "ck0_edge_errors": edge_errors, "divider_phase_errors": divider_errors,
            "first_ckr_ns": first_ckr * 1e9, **({} if phase_error is None else {"pi_phase_error_ps": phase_error * 1e12}),
            "samples": samples, "sample_index": index, "is_even": is_even}


def error_path(errs_rx, latency, samples, offset, is_even, thr, nbits):
    """Error bits from the demux against sign(sample - threshold) of the same bit (issue of the
    error path: an error bit must reach the logic beside its own data bit)."""
    # stream position i carries bit i - latency; bit k is sample k - offset. Samples within 15 mV
    # (10 LSB) of the threshold are not compared: the slicer decides on the held value a few ps
    # after the clock edge, with its own kickback, while a bit paired with the wrong sample
    # disagrees on about half of the bits whatever the guard.
    guard = 0.015
    errs, refs = [], []
    for i, e in enumerate(errs_rx):
        k = i - latency
        s = k - offset
        if k < PREAMBLE or k >= nbits or not 0 <= s < len(samples):
            continue
        errs.append(e)
        refs.append((samples[s], thr["ee"] if is_even[s] else thr["eo"]))
    if not refs:
        raise BenchError("no error bit could be paired with its T/H sample")
    values = np.array([r[0] for r in refs])
    thresholds = np.array([r[1] for r in refs])
    mismatches, compared = measure.error_slicer_check(np.array(errs), values, thresholds, guard)
    return mismatches, compared, measure.error_slicer_margin(np.array(errs), values, thresholds, guard)


def print_codes(log):
    """The codes the logic found and what the training run and the characterisation gave."""
    print(f"code_pk = {log['pk']}")
    print(f"code_pc = {log['pc']}")
    for name, value in log["slicers"].items():
        print(f"code_{name} = {value}")
    for name in ("pc_mean", "pc_dither_codes", "train_locked_us", "mm_vs_best_ps", "mm_vs_peak_ps", "h0_pulse_mv",
                 "h1_pulse_mv", "hm1_pulse_mv", "t_sample_ps"):
        print(f"{name} = {log[name]:.6g}")
    for part, cpu in log["characterisation_cpu"].items():
        print(f"cpu_{part}_s = {cpu:.1f}")
    print(f"characterisation_cpu_s = {log['characterisation_cpu_s']:.1f}")
    print(f"training_cpu_s = {log['training_cpu_s']:.1f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="rx16 transistor lane bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--set", action="append", default=[], help="corner parameter override, NAME=VALUE")
    parser.add_argument("--behavioural", default="", help="bring-up: comma-separated blocks taken from the behavioural models, or 'all'")
    parser.add_argument("--dir")
    parser.add_argument("--codes-only", action="store_true", help="by hand: stop after training; print the codes")
    args = parser.parse_args(argv)
    args.behavioural = LEAVES if args.behavioural == "all" else [b for b in args.behavioural.split(",") if b]
    unknown = set(args.behavioural) - set(LEAVES)
    if unknown:
        parser.error(f"no block {', '.join(sorted(unknown))}")
    setup = make_setup(args)
    log = {"corner": setup.corner, "behavioural": args.behavioural}
    try:
        codes, params = choose_codes(setup, log)
        log["codes"] = codes.text()
        (setup.folder / "lane.json").write_text(json.dumps(log, indent=1, default=float))  # codes, before the lane
        if args.codes_only:
            print(f"# lane at {setup.corner}, codes only: {codes.text()} (the logic on the model)")
            print_codes(log)
            return 0
        result = run_lane(setup, codes, params["dac"])
        if not setup.cpu.get("lane", 0) > 0:
            raise BenchError("no CPU time was recorded for the lane's transient")
        cpu = children_cpu()
        eye, cur = model_eye(setup, params, codes)
        cpu_model_eye = children_cpu() - cpu
    except (BenchError, model_run.ModelRunError, ValueError) as error:
        print(f"lane: {error}", file=sys.stderr)
        log.update({"cpu_seconds": setup.cpu, "notes": setup.notes})
        (setup.folder / "lane.json").write_text(json.dumps(log, indent=1, default=float))
        return 1
    np.savez(setup.folder / "eye.npz", samples=result.pop("samples"), index=result.pop("sample_index"),
             is_even=result.pop("is_even"), bits=np.array(prbs7(PREAMBLE + PRBS_BITS)))
    lane_eye = result["inner_eye_mv"]
    result.update({"model_eye_mv": eye * 1e3, "model_eye_error_pct": 100 * (eye * 1e3 - lane_eye) / lane_eye,
                   "model_h0_mv": cur["h0"] * 1e3, "model_h1_mv": cur["h1"] * 1e3, "model_hm1_mv": cur["h_m1"] * 1e3})
    log.update({"result": result, "seconds": setup.seconds, "cpu_seconds": setup.cpu, "notes": setup.notes})
    (setup.folder / "lane.json").write_text(json.dumps(log, indent=1, default=float))
    print(f"# lane at {setup.corner}: codes {codes.text()}, found by the logic on the model (training run from reset)")
    print("# lane transient with ngspice's own solver setting (no option); model eye on the same codes and bits")
    print_codes(log)
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_tran_s = {setup.cpu['lane']:.1f}")
    print(f"cpu_model_eye_s = {cpu_model_eye:.1f}")
    print(f"cpu_s = {children_cpu() + time.process_time():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
