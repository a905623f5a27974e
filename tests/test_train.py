"""What the benches take from a training run (rx16/train.py): the circular mean and dither of the
interpolator code, the codes the logic found, where the loop locked against an instant, the bits
it received; each on a case with a known answer, both orders where a worst or a sign is taken, and
missing or garbled input."""
import numpy as np
import pytest

from rx16 import model_run, train
from rx16.prbs import prbs7

UI = train.UI


def test_circular_mean_straddles_the_wrap():
    # LR-8: 48 cycles at 127 and 16 at 0 lie a quarter code above 127, not at 95.25
    assert train.circular_mean([127] * 48 + [0] * 16) == pytest.approx(127.25, abs=0.01)
    assert train.circular_mean([0] * 48 + [127] * 16) == pytest.approx(127.75, abs=0.01)
    assert train.circular_mean([10, 12]) == pytest.approx(11.0)
    assert train.circular_mean([63, 65]) == pytest.approx(64.0)


def test_circular_mean_refuses_no_mean():
    with pytest.raises(ValueError):
        train.circular_mean([])
    with pytest.raises(ValueError):
        train.circular_mean([1, float("nan")])
    with pytest.raises(ValueError):
        train.circular_mean([0, 32, 64, 96])      # evenly round the circle


def test_circular_offset_both_orders():
    assert train.circular_offset(1, 127) == pytest.approx(2)
    assert train.circular_offset(127, 1) == pytest.approx(-2)
    assert train.circular_offset(70, 5) == pytest.approx(-63)


def test_dither_is_the_largest_departure():
    assert train.dither([126, 127, 0, 1, 2]) == pytest.approx(2.0)
    assert train.dither([5, 5, 5, 9]) == pytest.approx(3.0, abs=0.01)       # mean 6, 9 lies 3 above
    assert train.dither([9, 5, 5, 5]) == pytest.approx(3.0, abs=0.01)


def trace_file(path, rows, end=True):
    lines = ["# t state pc code_u dhe dle ee dho dlo eo dlev h1 mode"]
    lines += [" ".join(str(x) for x in r) for r in rows]
    if end:
        lines.append("# end 1e-5")
    path.write_text("\n".join(lines) + "\n")
    return path


def locked_rows(n, pc=lambda i: 5, mode=lambda i: i // 8 % 2, h1=20, dlev=100, t_ee=256):
    rows = []
    for i in range(n):
        m = mode(i)
        ee = t_ee + dlev + (h1 if m == 0 else -h1)
        rows.append([f"{1e-6 + i * 1e-9:.6e}", 3, pc(i) % 128, pc(i), 270, 240, ee, 271, 241, ee, dlev, h1, m])
    return rows


def test_lane_codes_known_answer(tmp_path):
    pcs = [127] * 48 + [0] * 16
    trace = train.read_trace(trace_file(tmp_path / "t.txt", locked_rows(64, pc=lambda i: pcs[i])))
    got = train.lane_codes(trace)
    assert got["pc"] == 127 and got["pc_mean"] == pytest.approx(127.25, abs=0.01)
    assert got["pc_dither"] == pytest.approx(0.75, abs=0.01)
    assert (got["dhe"], got["dle"], got["dho"], got["dlo"]) == (270, 240, 271, 241)
    # the error slicers at dLev + h1 whichever mode each row is in: 256 + 100 + 20
    assert got["ee"] == 376 and got["eo"] == 376
    assert (got["dlev"], got["h1"]) == (100, 20)


def test_lane_codes_error_codes_from_either_mode(tmp_path):
    # all rows in mode 1 (pins at dLev - h1 = 336): 2 h1 added back gives 376, not 336 or 296
    trace = train.read_trace(trace_file(tmp_path / "t.txt", locked_rows(64, mode=lambda i: 1)))
    assert train.lane_codes(trace)["ee"] == 376
    trace = train.read_trace(trace_file(tmp_path / "u.txt", locked_rows(64, mode=lambda i: 0)))
    assert train.lane_codes(trace)["ee"] == 376


def test_lane_codes_refuse_an_unlocked_tail(tmp_path):
    rows = locked_rows(64)
    rows[-3][1] = 2
    with pytest.raises(train.TrainingRefused):
        train.lane_codes(train.read_trace(trace_file(tmp_path / "t.txt", rows)))
    with pytest.raises(train.TrainingRefused):
        train.lane_codes(train.read_trace(trace_file(tmp_path / "u.txt", locked_rows(20))))


def test_read_trace_garbled_or_cut(tmp_path):
    rows = locked_rows(4)
    with pytest.raises(model_run.ModelRunError, match="did not end"):
        train.read_trace(trace_file(tmp_path / "a.txt", rows, end=False))
    bad = [r[:] for r in rows]
    bad[1][4] = "2x0"
    with pytest.raises(model_run.ModelRunError, match="garbled"):
        train.read_trace(trace_file(tmp_path / "b.txt", bad))
    with pytest.raises(model_run.ModelRunError, match="garbled"):
        train.read_trace(trace_file(tmp_path / "c.txt", [r[:-1] for r in rows]))
    with pytest.raises(model_run.ModelRunError, match="rise"):
        train.read_trace(trace_file(tmp_path / "d.txt", rows[::-1]))
    with pytest.raises(model_run.ModelRunError, match="no trace"):
        train.read_trace(tmp_path / "missing.txt")


def test_judge_refuses_flagged_and_unlocked_runs():
    good = {"locked_us": 4.5, "flag": 0, "locked": 1, "state": 3}
    assert train.judge(good) == 4.5
    with pytest.raises(train.TrainingRefused, match="flagged"):
        train.judge({**good, "flag": 1, "flag_lossy": 1, "flag_trim": 0, "flag_us": 17.1})
    with pytest.raises(train.TrainingRefused, match="never locked"):
        train.judge({**good, "locked_us": -1e6, "locked": 0, "state": 2})
    with pytest.raises(train.TrainingRefused):
        train.judge({**good, "locked": 0, "state": 2})          # lost its lock
    with pytest.raises(model_run.ModelRunError, match="state"):
        train.judge({"locked_us": 4.5, "flag": 0, "locked": 1})


PI = {"t_ref": 0.0, "codes": [0, 128], "phases": [10e-12, 135e-12], "shift_e": -2e-12}


def test_sample_instant_and_offset_known_answers():
    assert train.sample_instant(PI, 0.0, 0) == pytest.approx(8e-12)
    assert train.sample_instant(PI, 0.0, 64) == pytest.approx(8e-12)          # one UI on: the same mod UI
    assert train.sample_instant(PI, 0.0, 32) == pytest.approx(39.25e-12)
    assert train.sample_instant(PI, 0.0, 32, shift=10e-12) == pytest.approx(29.25e-12)
    assert train.sample_instant(PI, 100e-12, -96) == pytest.approx(train.sample_instant(PI, 100e-12, 32))
    # negative is earlier, in both orders; wrapped within half a UI
    assert train.offset_ui(8e-12, 10e-12) == pytest.approx(-2 / 62.5)
    assert train.offset_ui(10e-12, 8e-12) == pytest.approx(2 / 62.5)
    assert train.offset_ui(61e-12, 1e-12) == pytest.approx(-2.5 / 62.5)


def test_dac_threshold_interpolates_the_table():
    dac = {"codes": [0, 256, 511], "v": [-0.3, 0.002, 0.31]}
    assert train.dac_threshold(dac, 256) == pytest.approx(0.002)
    assert train.dac_threshold(dac, 128) == pytest.approx(-0.149)
    assert train.dac_threshold(dac, 383.5) == pytest.approx(0.156)


def test_pulse_peak_known_answer():
    taus = np.linspace(1.15e-9, 1.26e-9, 23)
    h0 = 0.15 - 1e18 * (taus - 1.2034e-9) ** 2
    assert train.pulse_peak(taus, h0) == pytest.approx(1.2034e-9, abs=0.1e-12)
    h0b = 0.15 - 1e18 * (taus - 1.17e-9) ** 2
    assert train.pulse_peak(taus, h0b) == pytest.approx(1.17e-9, abs=0.1e-12)
    with pytest.raises(ValueError):
        train.pulse_peak(taus[::-1], h0)
    with pytest.raises(ValueError):
        train.pulse_peak(taus, h0[:-1])


def test_periodic_errors_alignment_errors_and_a_slip():
    period = prbs7(127)
    stream = np.array((period * 4)[5:400])
    assert train.periodic_errors(stream)[0] == 0
    assert train.periodic_errors(stream)[2] == 5
    flipped = stream.copy()
    flipped[[10, 200, 300]] ^= 1
    assert train.periodic_errors(flipped)[:2] == (3, stream.size)
    slipped = np.delete(stream, 200)          # one bit lost half-way: the rest is off by one
    errors, bits, _ = train.periodic_errors(slipped)
    assert errors > 0.3 * (bits - 200)
    with pytest.raises(ValueError):
        train.periodic_errors(stream[:200])
    with pytest.raises(ValueError):
        train.periodic_errors(np.where(stream == 1, 2, 0))


def test_words_bits_order_filter_and_garbled(tmp_path):
    path = tmp_path / "words.txt"
    path.write_text("1.0e-9 00000001 00000000\n2.0e-9 10000000 00000000\n")
    assert list(model_run.words_bits(path)) == [1] + [0] * 7 + [0] * 7 + [1]
    assert list(model_run.words_bits(path, t_from=1.5e-9)) == [0] * 7 + [1]
    path.write_text("1.0e-9 0000001 00000000\n")
    with pytest.raises(model_run.ModelRunError):
        model_run.words_bits(path)
    path.write_text("1.0e-9 00000021 00000000\n")
    with pytest.raises(model_run.ModelRunError):
        model_run.words_bits(path)
    with pytest.raises(model_run.ModelRunError):
        model_run.words_bits(tmp_path / "none.txt")
