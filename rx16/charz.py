"""The model's characterisation at a corner: the block runs whose results the model is fitted to
(rx16/model_fit.py), shared by the model and lane benches. Each run reuses the slice's decks
(rx16/decks.py):
  - ctle: the CTLE output pulse for each peaking code (channel, rx_term, CTLE, T/H load), and the
    peaking code picked on them;
  - dac: the slicer's threshold at two codes by bisection, and the ladder's operating point at
    eleven codes, which places the others between them (the DAC's code-to-threshold table);
  - frontend: the pulse at the slicer inputs through the T/H pair with its clocks and slicer
    load, sampled at the T/Hs' own hold instants (h(-1)..h8 against the instant: LR-3, DR-10);
  - pi: one deck for the code table and the aperture run: the interpolator at code 0 through
    clkgen (ck0's fall against the bench clock, LR-8) with a T/H pair on those clocks and one on
    the front end deck's bench clock buffers, both fed one ramp up and down;
  - dacstep: one slicer clocked at 8 GHz, its code stepped, the DAC reference followed to its
    end: the first-order time constant (LR-9).
"""
import argparse
import json
from pathlib import Path

import numpy as np

from rx16 import decks, model_fit

# the DAC's code-to-threshold table: over +-240 mV, denser about the mid code, where every bit
# switches (256 is the zero threshold, and trim and the data thresholds land near it)
DAC_CODES = (64, 160, 232, 250, 255, 256, 257, 262, 280, 352, 448)
DAC_BISECTED = (192, 320)              # the codes whose thresholds are bisected, as the lane's LSB
DAC_STEP = (256, 352)                  # the settling run's code step: 96 codes, about 120 mV
DAC_T_STEP = 1.0e-9                    # when the code pins change
DAC_T_STOP = 5.0e-9                    # about ten time constants at ss (0.4-0.5 ns) after the step; dac_tau wants 3


def dac_settling(setup, common):
    """The threshold DAC's reference, v(refp) - v(refn) inside one slicer clocked at 8 GHz with a
    DC input at the CTLE's common mode, after a code step from DAC_STEP[0] to DAC_STEP[1].
    Returns (t after the step, reference - its value before the step), in s and V."""
    lo, hi = DAC_STEP
    lines = ["vdd vdd 0 {vdd}", "vck ck_s 0 pulse(0 {vdd} 50p 10p 10p 52.5p 125p)", "rck ck_s ck 50",
             f"vip ip 0 {common:.6f}", f"vin in 0 {common:.6f}"]
    pins = []
    for bit in range(8, -1, -1):
        a, b = lo >> bit & 1, hi >> bit & 1
        if a == b:
            pins.append("vdd" if a else "0")
            continue
        v0, v1 = ("{vdd}", "0") if a else ("0", "{vdd}")
        lines += [f"vc{bit} c{bit}_s 0 pwl(0 {v0} {DAC_T_STEP:.4g} {v0} {DAC_T_STEP + 20e-12:.4g} {v1})",
                  f"rc{bit} c{bit}_s c{bit} 100"]
        pins.append(f"c{bit}")
    lines += [f"xs ip in ck q qb {' '.join(pins)} vdd vdd 0 slicer", "cq q 0 2f", "cqb qb 0 2f",
              f".tran 2p {DAC_T_STOP:.4g} 0 2p", ".save v(xs.refp) v(xs.refn)",
              ".control", "set wr_singlescale", "run", "wrdata dacstep.dat v(xs.refp,xs.refn)", "quit", ".endc"]
    decks.ngspice(setup, "dacstep", setup.deck("rx16 model: threshold DAC settling", "\n".join(lines)))
    t, d = decks.read(setup, "dacstep", ["v(xs.refp,xs.refn)"])
    v = d["v(xs.refp,xs.refn)"]
    before = float(np.mean(v[(t > DAC_T_STEP - 0.5e-9) & (t < DAC_T_STEP)]))
    keep = t >= DAC_T_STEP
    return t[keep] - DAC_T_STEP, v[keep] - before


AP_RAMP = (1.95e-9, 2.45e-9, 2.95e-9)   # the T/Hs' differential input rises, then falls back, over these
AP_RAMP_V = 0.24                     # by this much (V differential): 0.48 mV a ps, inside the T/H's range
AP_UP = (2.0e-9, 2.44e-9)            # falls kept on the rise and on the fall, three or four of each clock,
AP_DOWN = (2.5e-9, 2.94e-9)          # after clkgen's AC-coupled stages have recovered from reset (2.0 ns
AP_STOP = 3.0e-9                     # at ss, decks.PI_READ_FROM); a ramp from 0.40 ns missed its line by 2 mV


def aperture_lines(common):
    """Deck lines of the aperture run inside the code table's deck (decks.pi_static_run at code 0):
    the ramp up and down at the CTLE's common mode on nodes apinp/apinn, which feeds the T/H pair
    of the interpolator's clocks (pi_code_lines' pithe/pitho), and a T/H pair on the front end
    deck's bench clocks (its sources, both low at time zero, and buffers: benches/decks.py,
    FE_CLOCK); every T/H output loaded alike (wire and three slicer inputs, 1.6 fF a side).
    Returns (lines, probes)."""
    t0, tp, t1 = AP_RAMP
    half = AP_RAMP_V / 4
    first = 0.1e-9 - decks.UI - 7.5e-12          # as the front end deck: ck0 falls at 0.1 ns + m period
    wide = decks.UI - 15e-12
    lines = [decks.FE_CLOCK,
             f"vfck0 fck0s 0 pulse(0 {{vdd}} {first:.5g} 15p 15p {wide:.5g} {decks.PERIOD:.5g})", "rfck0 fck0s fck0r 100",
             f"vfck180 fck180s 0 pulse(0 {{vdd}} {first + decks.UI:.5g} 15p 15p {wide:.5g} {decks.PERIOD:.5g})",
             "rfck180 fck180s fck180r 100",f"vrp apinp 0 pwl(0 {common - half:.6f} {t0:.4g} {common - half:.6f} {tp:.4g} {common + half:.6f}"
             f" {t1:.4g} {common - half:.6f})",
             f"vrn apinn 0 pwl(0 {common + half:.6f} {t0:.4g} {common + half:.6f} {tp:.4g} {common - half:.6f}"
             f" {t1:.4g} {common + half:.6f})",
             "xfck0 fck0r fck0 vdd 0 fe_ckbuf", "xfck180 fck180r fck180 vdd 0 fe_ckbuf",
             "cw_fck0 fck0 0 {6f*wscale*cspread+0.8f*cspread+2.6f}", "cw_fck180 fck180 0 {6f*wscale*cspread+0.8f*cspread+2.6f}",
             "xfthe apinp apinn fep fen fck0 fck180 vdd 0 th", "xftho apinp apinn fop fon fck180 fck0 vdd 0 th"]
    for node in ("pithe_p", "pithe_n", "pitho_p", "pitho_n", "fep", "fen", "fop", "fon"):
        lines.append(f"cl_{node} {node} 0 {{1f*wscale*cspread+0.6f}}")
    probes = ["v(ck180)", "v(fck0)", "v(fck180)", "v(pithe_p,pithe_n)", "v(pitho_p,pitho_n)", "v(fep,fen)", "v(fop,fon)"]
    return lines, probes


def aperture(t, v_held, falls, read=None):
    """A T/H's sampling instant against `falls`, and its gain, from its held values (20 ps after
    each of its own clock's falls, `read`, the same falls if not given) on the ramp up and on the
    ramp down: held = g r(fall + a) + c for an input r rising at +k and falling at -k, so the two
    lines' slopes give g and their offsets a (c, the pedestal, is common to both). Returns (a, g)."""
    t0, tp, t1 = AP_RAMP
    k = AP_RAMP_V / (tp - t0)
    falls = np.asarray(falls)
    read = falls if read is None else np.asarray(read)
    if read.shape != falls.shape or np.any(np.abs(read - falls) > 20e-12):
        raise decks.BenchError("aperture: a clock's falls lie more than 20 ps from where the model puts them")
    held = np.interp(read + 20e-12, t, v_held)
    fits = []
    for lo, hi in (AP_UP, AP_DOWN):
        sel = (falls > lo) & (falls < hi)
        if sel.sum() < 3:
            raise decks.BenchError("aperture: fewer than three falls on a ramp")
        slope, icpt = np.polyfit(falls[sel], held[sel], 1)
        if np.max(np.abs(held[sel] - (slope * falls[sel] + icpt))) > 0.3e-3:
            raise decks.BenchError("aperture: the held values do not follow the ramp within 0.3 mV")
        fits.append((slope, icpt))
    (b_up, a_up), (b_dn, a_dn) = fits
    g = (b_up - b_dn) / (2 * k)
    # up: g k (f + a - t0) + g v0 + c;  down: -g k (f + a - t1) + g v1 + c;  v0 = v1 = -V/2
    a = ((a_up - a_dn) / g + k * (t0 + t1)) / (2 * k)
    return float(a), float(g)


def aperture_from_waves(t, d, vdd, rec):
    """How much earlier or later the T/Hs sample on the lane's clocks than on the front end deck's,
    each path against its own clock fall (the odd one's on the lane's clocks half a period after
    ck0's, as the model takes it): the shift the model adds to the code table's instants."""
    half = vdd / 2
    out = {}
    for tag, c0, c180, even, odd in (("lane", "v(ck0)", "v(ck180)", "v(pithe_p,pithe_n)", "v(pitho_p,pitho_n)"),
                                     ("fe", "v(fck0)", "v(fck180)", "v(fep,fen)", "v(fop,fon)")):
        f0 = decks.wave.crossings(t, d[c0], half, "fall")
        f180 = decks.wave.crossings(t, d[c180], half, "fall")
        f0 = f0[(f0 > AP_UP[0] - decks.UI) & (f0 < AP_DOWN[1])]
        f180 = np.array([f180[f180 > f][0] for f in f0 if np.any(f180 > f)])   # the fall after each ck0 fall
        f0, f180 = f0[:f180.size], f180
        keep = f180 > AP_UP[0]
        ref_odd = f0[keep] + decks.UI if tag == "lane" else f180[keep]
        a_e, g_e = aperture(t, d[even], f0[f0 > AP_UP[0]])
        a_o, g_o = aperture(t, d[odd], ref_odd, f180[keep])
        out[tag] = ((a_e, a_o), (g_e, g_o))
        if tag == "lane":
            out["ck180"] = float(np.mean(f180 - f0))
    rec.update(aperture_lane_s=out["lane"][0], aperture_fe_s=out["fe"][0], th_gain_lane=out["lane"][1],
               th_gain_fe=out["fe"][1], ck180_after_ck0_s=out["ck180"])


def run_ctle(setup, arrays, rec):
    # the lane's run: the fit takes the pulse up to 12 UI after its peak (decks.CTLE_TAIL); up to
    # 1.2 ns after it the fit's rms at ss rose 0.375 -> 0.397 mV (pk 0) with the model's pulse at
    # the slicer inputs unchanged to 0.01 mV, at 17 CPU s more (design runs)
    pulses, common = decks.ctle_pulses(setup)
    for pk, (t, p) in pulses.items():
        arrays[f"ctle_t{pk}"], arrays[f"ctle_p{pk}"] = t, p
    picks = {pk: decks.best_sampling(*pulses[pk]) for pk in pulses}
    pk = decks.pick_peaking({k: v["eye_after_tap"] for k, v in picks.items()})[0]
    rec.update(pk=pk, ctle_common_mode_v=common, ctle_picks={str(k): v for k, v in picks.items()})


def dac_from_ladder(codes, ladder, bisected):
    """The threshold at each code: the ladder's voltage there mapped linearly through the two
    bisected codes' thresholds, {code: threshold} (the slicer's gain from the ladder to its input
    and its offset). The two must be among the codes, with different ladder voltages."""
    if len(codes) != len(ladder) or len(bisected) != 2:
        raise ValueError("dac: one ladder voltage a code and two bisected codes")
    at = dict(zip(codes, ladder))
    (ca, va), (cb, vb) = sorted(bisected.items())
    if ca not in at or cb not in at or at[cb] == at[ca]:
        raise ValueError("dac: the bisected codes must be in the table with distinct ladder voltages")
    gain = (vb - va) / (at[cb] - at[ca])
    return [float(va + gain * (v - at[ca])) for v in ladder]


def run_dac(setup, arrays, rec):
    lo, hi = decks.slicer_threshold(setup, DAC_BISECTED, rec["ctle_common_mode_v"])
    codes = sorted(set(DAC_CODES) | set(DAC_BISECTED))
    op = decks.dac_legs_op(setup, codes)
    ladder = [op[c]["refp"] - op[c]["refn"] for c in codes]
    table = dict(zip(codes, dac_from_ladder(codes, ladder, dict(zip(DAC_BISECTED, (lo, hi))))))
    rec.update(dac_codes=list(DAC_CODES), dac_thresholds_v=[table[c] for c in DAC_CODES],
               dac_ladder_v=dict(zip(map(str, codes), ladder)), dac_bisected_v={str(DAC_BISECTED[0]): lo, str(DAC_BISECTED[1]): hi})


def run_frontend(setup, arrays, rec):
    lsb = (rec["dac_bisected_v"][str(DAC_BISECTED[1])] - rec["dac_bisected_v"][str(DAC_BISECTED[0])]) / (DAC_BISECTED[1] - DAC_BISECTED[0])
    if not 0.2e-3 < lsb < 10e-3:
        raise decks.BenchError(f"slicer LSB {lsb * 1e3:.3f} mV is outside any plausible range: the DAC run is wrong")
    pk = rec["pk"]
    pick = rec["ctle_picks"][str(pk)]
    # the deck's slicers are the T/Hs' load, their codes near the thresholds the pulse asks for:
    # one the DAC cannot reach is held at its end (the model's DAC table then shows the shortfall)
    first = decks.threshold_codes(pick["h0"], pick["h1"], lsb, clamp=True)
    fe, taus, cursors = decks.frontend(setup, pk, first, pick["t_sample"])
    arrays["fe_taus"], arrays["fe_cursors"] = taus, cursors
    rec.update(frontend_pick=fe, frontend_slicers=first, frontend_taps=list(decks.FE_TAPS))


def run_pi(setup, arrays, rec):
    (phase0, t_ref), (t, d) = decks.pi_static_run(setup, 0, extra=aperture_lines(rec["ctle_common_mode_v"]),
                                                 th_in="apinp apinn", tstop=AP_STOP)
    rec.update(pi_table_s={"0": phase0}, pi_ref_s=t_ref)
    aperture_from_waves(t, d, setup.vdd, rec)


def run_dacstep(setup, arrays, rec):
    t, v = dac_settling(setup, rec["ctle_common_mode_v"])
    arrays["dac_t"], arrays["dac_v"] = t, v
    rec.update(dac_step=list(DAC_STEP))


RUNS = {"ctle": run_ctle, "dac": run_dac, "frontend": run_frontend, "pi": run_pi, "dacstep": run_dacstep}


def characterise(setup, arrays=None, rec=None, only=None):
    """The block runs at the corner (all, or those named in `only` on top of earlier results);
    returns (arrays, record) of what they gave."""
    arrays = {} if arrays is None else arrays
    rec = {"corner": setup.corner, "vdd": setup.vdd} if rec is None else rec
    cpu = rec.setdefault("characterisation_cpu", {})
    for name, step in RUNS.items():
        if only is None or name in only:
            before = decks.children_cpu()
            step(setup, arrays, rec)
            cpu[name] = decks.children_cpu() - before
    rec["characterisation_cpu_s"] = sum(cpu.values())
    rec["tx_t0"] = decks.T_LAUNCH
    rec["cpu_seconds"] = {**rec.get("cpu_seconds", {}), **setup.cpu}
    rec["notes"] = rec.get("notes", []) + setup.notes
    return arrays, rec


def load_raw(folder):
    """The block runs' results saved in `folder` (raw.npz, raw.json); ValueError when missing or garbled."""
    folder = Path(folder)
    try:
        rec = json.loads((folder / "raw.json").read_text())
        with np.load(folder / "raw.npz") as data:
            arrays = {k: data[k] for k in data.files}
    except (OSError, ValueError) as error:
        raise ValueError(f"no block results in {folder}: {error}") from None
    return arrays, rec


def make_setup(corner, sets, folder):
    args = argparse.Namespace(corner=corner, set=sets, behavioural=[], dir=str(folder))
    return decks.make_setup(args)


def save(folder, arrays, rec):
    """The block runs' results into `folder` (raw.npz, raw.json), as load_raw reads them."""
    np.savez(Path(folder) / "raw.npz", **arrays)
    (Path(folder) / "raw.json").write_text(json.dumps(rec, indent=1, default=float))


def fit(folder, arrays, rec):
    """The model's parameters from the block runs, written into `folder` (params.json, and
    rx16_params.svh, which the model includes): returns them."""
    params = model_fit.fit_all(arrays, rec)
    (Path(folder) / "params.json").write_text(json.dumps(params, indent=1, default=float))
    (Path(folder) / "rx16_params.svh").write_text(model_fit.svh(params))
    return params
