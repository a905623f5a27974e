#!/usr/bin/env python3
"""rx16 logic bench (bench `logic`): the logic's self-checking bench on the real-number model.

Verilator builds the model (model/*.sv) at tt with the logic (rtl/*.sv) under model/tb_logic.sv
and runs its cases, one run each, each judged here as a pass or a fail with its reasons:
  training  from reset on the normal channel: locked within 20 us with no flag; no PRBS error
            over the 4 us checked from 1 us after the lock; dLev and h1 (read over APB, in volts
            as the error slicer's two thresholds set them through the DAC table) within TOL_MV of
            the model pulse's h0 and h1, least-squares cursors of every held sample of the
            checked window (DR-1); the data slicers' +-h1 through the DAC are printed beside;
  lossy     the too-lossy channel (R and G doubled, 33.3 dB at 8 GHz): the too-lossy flag
            rises, locked never does, the state reads stopped and no pin training drives moves
            in the microsecond after the flag (DR-5);
  registers over APB3: reset values, RW fields, RO writes answered with pslverr and changing
            nothing, unmapped and misaligned addresses, overrides on the pins (code_ovr, pk, and
            pc_ovr: the phase walks to PC_OVR a code a cycle the shorter way round, through
            127 -> 0 too, holds there, turns on a new target and stays where it is when cleared);
  prbs      after lock, 40 single bits flipped on the logic's data input, each counted once;
  slow_dac  training as above with the DAC's time constant 1.5 times the slow corner's (LR-9);
  sat       a saturating slicer (DR-6): both error slicers with -200 mV of offset, their trims
            near the DAC's top; lms freezes with its status bit before any code reaches the DAC's
            end (511), never locks, and the time-out raises the flag;
  override  on a trained lock (RY-5, RZ-5): PC_OVR 106 walked to, then PC_OVR 0 in 22 cycles up
            through 127, a target written while the phase walks; cleared with the loop held the
            phase stays; the loop goes on from there; restart, and train_en cleared (the phase
            held) and set again, each lock again within 20 us.
In every case, on every clk1g cycle from reset, the bench asserts that the pc pins move at most
one code a cycle (127 <-> 0 one code: pc_jumps) and, while pc_ovr is set, that they take the
walk's code of that cycle (walk_errors); a case whose pins were watched on fewer than
MIN_PC_CYCLES cycles, or a register or override case that never saw the walk, fails.

Parameters: model/rx16_params_tt.svh, the model's tt parameters as benches/model_params.py
wrote them, committed as a generated file (its first lines name the run that made it; `make
logic-params` makes it again, about 900 CPU s of ngspice), so that this bench runs no ngspice.
The committed file comes from `python3 benches/model_params.py --corner tt` of 2026-12-20, 21:09
UTC (717 CPU s), on the cells and benches of the merged model (a318744, unchanged at 4d107f3).
Prints failures, cases, lossy_timeout_flag (1: the lossy case flagged with no lock on the way),
each case's figures, the pins' cycles checked and jumps over all cases, and cpu_s (this script and
its children). A missing parameter file, a failed build or run, or an output line it cannot read
exits non-zero with no figure. --case runs the named cases alone (a design run or a test; the
sign-off runs them all).

    python3 benches/logic.py [--params FILE] [--dir FOLDER] [--case NAME ...]
"""
import argparse
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rx16 import measure, model_run  # noqa: E402
from rx16.train import dac_threshold as thr  # noqa: E402
from rx16.prbs import prbs7  # noqa: E402

PARAMS = ROOT / "model" / "rx16_params_tt.svh"
CASES = ("train", "lossy", "regs", "prbs", "sat", "override")
ALL_CASES = CASES + ("slow_dac",)
T_LOCK_US = 20.0        # the specification's training time
TOL_MV = 5.0            # dLev and h1 against the pulse: 4 DAC codes (sign-sign dither of a code, the
                        # DAC table's 3-LSB step at its mid code, a median against a mean)
MIN_PRBS_BITS = 60000   # bits checked after lock
REG_CHECKS = 55         # checks the registers case makes
OVR_CHECKS = 11         # and the override case
MIN_PC_CYCLES = 500     # clk1g cycles a case watches the pc pins on, at least (regs: about 600)
LOOP_BACK = 3           # codes from its lock where the loop, cleared of the override, is 1 us later
MIN_WALK_CYCLES = 200   # cycles with pc_ovr set in the register and override cases, at least
TAU_DAC_SS = 0.435e-9   # the threshold DAC's time constant at ss (charz.dac_settling, design run of 2026-12-22)
SLOW_DAC = 1.5          # LR-9: training with the DAC 1.5 times slower than at ss


BenchError = model_run.ModelRunError    # the bench could not run or read a run: no figure
parse_run, need = model_run.parse_run, model_run.need


def dac_table(svh_text):
    """The DAC's code-to-threshold table from a parameter file: {codes, v}, as train.dac_threshold
    reads it."""
    def array(name, kind):
        m = re.search(name + r"\s*\[0:DAC_N-1\]\s*=\s*'\{([^}]*)\}", svh_text)
        if not m:
            raise BenchError(f"the parameter file has no {name}")
        return np.array([kind(x) for x in m.group(1).replace("\n", " ").split(",")])
    codes, volts = array("DAC_CODE", int), array("DAC_V", float)
    if codes.size != volts.size or codes.size < 2 or np.any(np.diff(codes) <= 0):
        raise BenchError("the parameter file's DAC table is garbled")
    return {"codes": codes, "v": volts}


def read_samples(path):
    """Held values in time order from the train case's samples.txt (model_run.read_samples), at
    least 512 of them."""
    _, _, v = model_run.read_samples(path)
    if v.size < 512:
        raise BenchError(f"{path}: the record is short")
    return v


def pulse_cursors(samples):
    """h0 and h1 (V) of the held samples against PRBS7, least squares (h(-1) to h3 and an offset),
    at the alignment modulo 127 where the samples' signs best follow the bits."""
    period = np.array(prbs7(127))
    sent = 2 * period - 1
    k = np.arange(samples.size)
    score = [np.mean(np.sign(samples) == sent[(k + m) % 127]) for m in range(127)]
    m = int(np.argmax(score))
    if score[m] < 0.9:
        raise BenchError(f"the held samples follow the bits at no alignment (best {score[m]:.2f})")
    cur = measure.fit_cursors(samples, period[(k + m) % 127], pre=1, post=3)
    return cur["h0"], cur["h1"]


def judge_train(v, fails, table, run, prefix="train"):
    f = list(fails)
    if need(v, "locked_us")[0] <= 0:
        return f + ["no lock"], {}
    locked_us, flag, lock_end, plock, errors, bits = need(
        v, "locked_us", "flag", "locked_end", "prbs_lock", "prbs_errors", "prbs_bits")
    dlev, h1, t_dhe, t_dle, t_ee = need(v, "dlev_code", "h1_code", "trim_dhe", "trim_dle", "trim_ee")
    if not 0 < locked_us <= T_LOCK_US:
        f.append(f"locked at {locked_us:.2f} us, not within {T_LOCK_US:g} us")
    if flag or not lock_end:
        f.append(f"flag {flag:g}, locked {lock_end:g} at the end")
    if not plock or errors or bits < MIN_PRBS_BITS:
        f.append(f"PRBS: lock {plock:g}, {errors:g} errors in {bits:g} bits (0 in at least {MIN_PRBS_BITS})")
    # the error slicer's two thresholds against the held value, through the DAC table from its
    # trim: dLev + h1 and dLev - h1 as lms set them (the DAC is not linear about its mid code,
    # so dLev and h1 are taken from these, not from the codes' difference)
    e_hi = thr(table, t_ee + dlev + h1) - thr(table, t_ee)
    e_lo = thr(table, t_ee + dlev - h1) - thr(table, t_ee)
    dlev_v, h1_v = (e_hi + e_lo) / 2, (e_hi - e_lo) / 2
    # the data slicers' thresholds (+h1 and -h1 through the same DAC), for the record
    dh_v = thr(table, t_dhe + h1) - thr(table, t_dhe)
    dl_v = thr(table, t_dle - h1) - thr(table, t_dle)
    h0_p, h1_p = pulse_cursors(read_samples(run / "samples.txt"))
    if abs(dlev_v - h0_p) * 1e3 > TOL_MV:
        f.append(f"dLev {dlev_v * 1e3:.1f} mV against h0 {h0_p * 1e3:.1f} mV (within {TOL_MV:g})")
    if abs(h1_v - h1_p) * 1e3 > TOL_MV:
        f.append(f"h1 {h1_v * 1e3:.1f} mV against the pulse's {h1_p * 1e3:.1f} mV (within {TOL_MV:g})")
    figures = {"locked_us": locked_us, "prbs_errors": errors, "prbs_bits": bits, "dlev_mv": dlev_v * 1e3,
               "h0_mv": h0_p * 1e3, "h1_mv": h1_v * 1e3, "pulse_h1_mv": h1_p * 1e3,
               "data_plus_h1_mv": dh_v * 1e3, "data_minus_h1_mv": dl_v * 1e3}
    return f, {f"{prefix}_{k}": x for k, x in figures.items()}


def slow_dac(svh_text):
    """The parameter file with the DAC's time constant at SLOW_DAC times the slow corner's (LR-9)."""
    pattern = r"(localparam real DAC_TAU = )([-+0-9.eE]+);"
    if not re.search(pattern, svh_text):
        raise BenchError("the parameter file has no DAC_TAU")
    return re.sub(pattern, lambda m: f"{m.group(1)}{SLOW_DAC * TAU_DAC_SS:.9e};", svh_text)


def judge_lossy(v, fails):
    f = list(fails)
    flag, ever, state, status, moves, flag_us = need(
        v, "flag", "ever_locked", "state", "status_flag_lossy", "moves_after_flag", "flag_us")
    if not flag or not status:
        f.append(f"no too-lossy flag (pin {flag:g}, status {status:g})")
    if ever:
        f.append("locked rose on the too-lossy channel")
    if state != 4 or moves:
        f.append(f"training did not stop: state {state:g}, {moves:g} pin changes after the flag")
    timeout = 1.0 if (flag and status and not ever) else 0.0
    return f, {"lossy_flag_us": flag_us, "lossy_moves_after_flag": moves}, timeout


def judge_regs(v, fails):
    f = list(fails)
    checks, reg_fails = need(v, "reg_checks", "reg_fails")
    if checks != REG_CHECKS:
        f.append(f"{checks:g} register checks made, {REG_CHECKS} expected")
    if reg_fails != len(fails):
        f.append(f"{reg_fails:g} register failures counted, {len(fails)} printed")
    return f, {"reg_checks": checks}


def judge_prbs(v, fails):
    f = list(fails)
    locked_us, clean, injected, counted, lock_end = need(
        v, "locked_us", "prbs_before", "prbs_injected", "prbs_counted", "locked_end")
    if not 0 < locked_us <= T_LOCK_US or not lock_end:
        f.append(f"not locked (locked at {locked_us:.2f} us, {lock_end:g} at the end)")
    if clean:
        f.append(f"{clean:g} PRBS errors before any bit was flipped")
    if injected <= 0 or counted != injected:
        f.append(f"{counted:g} PRBS errors counted for {injected:g} bits flipped")
    return f, {"prbs_injected": injected, "prbs_counted": counted}


def judge_sat(v, fails):
    f = list(fails)
    flag, ever, sat, lossy, t_ee, t_eo, hi, lo = need(
        v, "flag", "ever_locked", "status_lms_sat", "status_flag_lossy", "trim_ee", "trim_eo", "ee_max", "ee_min")
    if min(t_ee, t_eo) < 400:
        f.append(f"the error slicers' trims {t_ee:g} and {t_eo:g} are not near the top: nothing to saturate")
    if not sat:
        f.append("no saturation status bit")
    if hi >= 511 or lo < min(t_ee, t_eo):
        f.append(f"error codes {lo:g} to {hi:g}: at the DAC's end (clamped) or wrapped below the trim")
    if ever or not flag or not lossy:
        f.append(f"locked rose {ever:g}, flag {flag:g}, too-lossy status {lossy:g} (no lock, the time-out's flag)")
    return f, {"sat_ee_max": hi}


def judge_override(v, fails):
    f = list(fails)
    if need(v, "locked_us")[0] <= 0:
        return f + ["no lock"], {}
    locked_us, steps, lock_pc, loop_pc, restart, retrain, checks = need(
        v, "locked_us", "walk_106_to_0_cycles", "lock_pc", "loop_pc", "restart_lock_us", "retrain_lock_us",
        "ovr_checks")
    if not 0 < locked_us <= T_LOCK_US:
        f.append(f"locked at {locked_us:.2f} us, not within {T_LOCK_US:g} us")
    if steps != 22:
        f.append(f"from 106 to 0 in {steps:g} cycles, not 22 up through 127")
    apart = (loop_pc - lock_pc) % 128
    if min(apart, 128 - apart) > LOOP_BACK:
        f.append(f"the loop went on from the override to {loop_pc:g}, not back to its lock at {lock_pc:g}")
    for what, took in (("restart", restart), ("train_en set again", retrain)):
        if not 0 < took <= T_LOCK_US:
            f.append(f"no lock within {T_LOCK_US:g} us after {what} ({took:g})")
    if checks != OVR_CHECKS:
        f.append(f"{checks:g} override checks made, {OVR_CHECKS} expected")
    return f, {"override_lock_pc": lock_pc, "override_loop_pc": loop_pc, "override_restart_lock_us": restart,
               "override_retrain_lock_us": retrain}


def judge_pins(v, name):
    """The pc pins' assertion in one case: no jump, the walk's code while pc_ovr is set, and enough
    cycles watched (the register and override cases must have walked)."""
    cycles, jumps, walked, wrong = need(v, "pc_cycles", "pc_jumps", "walk_cycles", "walk_errors")
    f = []
    if cycles < MIN_PC_CYCLES:
        f.append(f"the pc pins watched on {cycles:g} cycles, under {MIN_PC_CYCLES}")
    if jumps:
        f.append(f"the pc pins moved more than one code in {jumps:g} clk1g cycles")
    if wrong:
        f.append(f"the pc pins left the override's walk in {wrong:g} cycles")
    if name in ("regs", "override") and walked < MIN_WALK_CYCLES:
        f.append(f"the override's walk watched on {walked:g} cycles, under {MIN_WALK_CYCLES}")
    return f, {"cycles": cycles, "jumps": jumps, "walk_cycles": walked, "walk_errors": wrong}


def build(params, folder):
    return model_run.build(params, folder, "tb_logic", rtl=True)


def run_case(binary, folder, name):
    run = folder / name
    return parse_run(model_run.run(binary, run, [f"+case={name}"])), run


def main(argv=None):
    parser = argparse.ArgumentParser(description="rx16 logic bench on the model")
    parser.add_argument("--params", default=str(PARAMS), help="the model's tt parameter file")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR/logic or build/logic)")
    parser.add_argument("--case", nargs="+", choices=ALL_CASES, default=list(ALL_CASES),
                        help="the cases to run (default: all)")
    args = parser.parse_args(argv)
    base = Path(args.dir or (Path(os.environ["SIGNOFF_DIR"]) / "logic" if "SIGNOFF_DIR" in os.environ
                             else ROOT / "build" / "logic")).resolve()
    t0 = time.process_time()
    lines, failures, figures, timeout = [], 0, {}, 0.0
    pins = {"cycles": 0, "jumps": 0, "walk_cycles": 0, "walk_errors": 0}
    try:
        params_text = Path(args.params).read_text() if Path(args.params).is_file() else ""
        binary = build(args.params, base) if set(args.case) - {"slow_dac"} else None
        table = dac_table(params_text)
        for name in [c for c in ALL_CASES if c in args.case]:
            if name == "slow_dac":
                # LR-9: training again with the DAC's time constant 1.5 times the slow corner's
                slow = base / "slow_dac"
                slow.mkdir(parents=True, exist_ok=True)
                (slow / "params.svh").write_text(slow_dac(params_text))
                (values, fails), run = run_case(build(slow / "params.svh", slow), slow, "train")
                f, fig = judge_train(values, fails, table, run, prefix="slow_dac")
            else:
                (values, fails), run = run_case(binary, base, name)
                if name == "train":
                    f, fig = judge_train(values, fails, table, run)
                elif name == "lossy":
                    f, fig, timeout = judge_lossy(values, fails)
                elif name == "regs":
                    f, fig = judge_regs(values, fails)
                elif name == "sat":
                    f, fig = judge_sat(values, fails)
                elif name == "override":
                    f, fig = judge_override(values, fails)
                else:
                    f, fig = judge_prbs(values, fails)
            f_pins, counts = judge_pins(values, name)
            f += [x for x in f_pins if x not in f]
            for key in pins:
                pins[key] += counts[key]
            figures.update(fig)
            failures += bool(f)
            lines.append(f"# case {name}: " + ("pass" if not f else "FAIL: " + "; ".join(f)))
    except (BenchError, OSError, ValueError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = time.process_time() - t0 + children.ru_utime + children.ru_stime
    print("# rx16 logic bench on the model at tt (Verilator, no noise, one start phase)")
    print("\n".join(lines))
    for key, value in figures.items():
        print(f"{key} = {int(value)}" if float(value).is_integer() else f"{key} = {value:.3f}")
    for key, value in pins.items():
        print(f"pc_{key} = {int(value)}" if key in ("cycles", "jumps") else f"{key} = {int(value)}")
    print(f"failures = {failures}")
    print(f"cases = {len(lines)}")
    if "lossy" in args.case:
        print(f"lossy_timeout_flag = {int(timeout)}")
    print(f"cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
