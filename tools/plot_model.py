#!/usr/bin/env python3
"""Plot the model beside the transistors at one corner (writes a small PNG).

    python3 tools/plot_model.py build/model/tt LANE_DIR doc/model_tt.png

Left: the pulse at the slicer inputs, h(-1)..h8 at the front end's own instant: the front end
(schematic, the model's block run) and the model's equations (rx16/model_fit.py; the Verilator
model's own h(-1), h0, h1 are what benches/model_params.py prints beside them). Right: the held
values at the data slicers' edges by bit and previous bit, the lane's (LANE_DIR/eye.npz) and
the model's with the lane's codes (MODEL_DIR/eye/samples.txt, benches/model_eye.py), with each
one's inner eye.
"""
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from rx16 import measure, model_fit  # noqa: E402
from rx16 import decks  # noqa: E402
import model_eye  # noqa: E402

PREAMBLE = 16


def classes(samples, bits, index):
    keep = (index >= PREAMBLE) & (index < len(bits))
    return samples[keep], bits[index[keep]], bits[index[keep] - 1]


def main(model_dir, lane_dir, out):
    model_dir, lane_dir = Path(model_dir), Path(lane_dir)
    params = json.loads((model_dir / "params.json").read_text())
    arrays, rec = model_fit_raw(model_dir)
    fe = rec["frontend_pick"]
    taps = np.arange(rec["frontend_taps"][0], rec["frontend_taps"][1] + 1)
    ref = np.array([decks.cubic_at(fe["t_sample"], arrays["fe_taus"], arrays["fe_cursors"][:, i]) for i in range(taps.size)])
    c = params["ctle"][str(rec["pk"])]
    t, u = model_fit.ctle_output(model_fit.channel.read_fit((ROOT / "benches" / "channel.sp").read_text()), c,
                                 model_fit.DT / model_fit.FINE)
    py = model_fit.th_cursors(t, u, fe["t_sample"], params["th"], tuple(rec["frontend_taps"]))
    fig, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    left.plot(taps, ref * 1e3, "ko", ms=5, mfc="none", label="front end (schematic)")
    left.plot(taps, py * 1e3, "C0x", ms=6, label="model equations")
    left.set_xlabel("cursor (UI from the main one)")
    left.set_ylabel("pulse at the slicer inputs (mV)")
    left.set_yscale("symlog", linthresh=2)
    left.set_title(f"pulse at {fe['t_sample'] * 1e12:.0f} ps after launch", fontsize=9)
    left.legend(fontsize=7)
    eye = np.load(lane_dir / "eye.npz")
    s_l, b_l, p_l = classes(eye["samples"], eye["bits"], eye["index"])
    side, tm, vm = model_eye.read_samples(model_dir / "eye" / "samples.txt")
    bits = list(eye["bits"])
    keep = tm > float(params["ch"]["tx_t0"])
    sm = vm[keep]
    offset = decks.align(sm, bits)
    s_m, b_m, p_m = classes(sm, np.array(bits), np.arange(sm.size) + offset)
    for x0, (s, b, p), name in ((0, (s_l, b_l, p_l), "lane"), (0.35, (s_m, b_m, p_m), "model")):
        for value, prev, colour in ((1, 1, "C2"), (1, 0, "C0"), (0, 1, "C3"), (0, 0, "C1")):
            sel = (b == value) & (p == prev)
            right.scatter(np.full(sel.sum(), prev) + x0 - 0.17, s[sel] * 1e3, s=6, color=colour)
        inner = measure.inner_eye(s, b, p) * 1e3
        right.text(0.5, 40 - 80 * (x0 > 0), f"{name}: inner eye {inner:.1f} mV", ha="center", fontsize=7)
    right.set_xticks([0, 1], ["previous 0", "previous 1"])
    right.set_ylabel("held value at the slicers' edge (mV)")
    right.set_title("lane (left) and model (right), same codes, bits", fontsize=9)
    fig.suptitle(f"rx16 model against the transistors at {params['corner']}", fontsize=10)
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out}")


def model_fit_raw(model_dir):
    import model_params
    return model_params.load_raw(model_dir)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
