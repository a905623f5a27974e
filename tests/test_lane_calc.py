"""The lane bench's own calculations (benches/lane.py): sampling instant, interpolator code,
sample alignment and code pins, each on a signal with a known answer."""
import importlib.util
import re
from pathlib import Path

import numpy as np
import pytest

from rx16 import decks
from rx16.prbs import prbs7

spec = importlib.util.spec_from_file_location("lane", Path(__file__).resolve().parent.parent / "benches" / "lane.py")
lane = importlib.util.module_from_spec(spec)
spec.loader.exec_module(lane)
UI = decks.UI


def pulse(t, peak, width=40e-12, amp=0.15, tail=0.0):
    """A Gaussian pulse with an optional exponential tail after the peak (post-cursors)."""
    main = amp * np.exp(-0.5 * ((t - peak) / width) ** 2)
    return main + np.where(t > peak, tail * (1 - np.exp(-(t - peak) / 30e-12)) * np.exp(-(t - peak) / 200e-12), 0)


def eye_after_tap(t, p, ts):
    c = np.interp(ts + UI * np.arange(-1, 9), t, p)
    return c[1] - abs(c[0]) - np.sum(np.abs(c[3:]))


def test_best_sampling_trades_precursor_for_the_tap():
    """With the first post-cursor cancelled by the DFE, a symmetric pulse is best sampled before
    its peak: h(-1) = p(ts - UI) shrinks while h1 = p(ts + UI), which the tap removes, grows."""
    t = np.linspace(-0.5e-9, 1.5e-9, 4001)
    p = pulse(t, 300e-12)
    got = decks.best_sampling(t, p)
    assert 270e-12 < got["t_sample"] < 300e-12
    assert got["h_m1"] < got["h1"]
    assert got["h0"] == pytest.approx(np.interp(got["t_sample"], t, p), abs=1e-9)
    assert got["h1"] == pytest.approx(np.interp(got["t_sample"] + UI, t, p), abs=1e-9)
    assert got["h_m1"] == pytest.approx(np.interp(got["t_sample"] - UI, t, p), abs=1e-9)
    grid = np.linspace(240e-12, 360e-12, 481)
    best = max(eye_after_tap(t, p, ts) for ts in grid)
    assert got["eye_after_tap"] == pytest.approx(best, abs=2e-4)


def test_best_sampling_counts_the_tail_beyond_the_first_tap():
    """Post-cursors beyond the first cost eye: a pulse with a tail leaves less eye than without
    it, and its own pick is at least as good as the plain pulse's instant would be on it."""
    t = np.linspace(-0.5e-9, 2.5e-9, 6001)
    plain, tailed = pulse(t, 300e-12), pulse(t, 300e-12, tail=0.03)
    a, b = decks.best_sampling(t, plain), decks.best_sampling(t, tailed)
    assert b["eye_after_tap"] < a["eye_after_tap"]
    assert b["eye_after_tap"] >= eye_after_tap(t, tailed, a["t_sample"]) - 1e-9


def mv(*eyes):
    """{code: eye in V} from eyes in mV, code 0 first."""
    return {code: eye * 1e-3 for code, eye in enumerate(eyes)}


def test_pick_peaking_takes_the_middle_of_the_codes_within_2_mv():
    # all four within 2 mV of 128.7: the lower middle of four
    assert decks.pick_peaking(mv(128.2, 128.3, 128.7, 127.1)) == (1, [0, 1, 2, 3])
    assert decks.pick_peaking(mv(120.0, 129.5, 131.0, 130.5)) == (2, [1, 2, 3])
    # 1.5 mV under the best is in, 2.5 mV is out: a band of 1 or 4 mV picks otherwise
    assert decks.pick_peaking(mv(130.0, 128.5, 127.5, 100.0)) == (0, [0, 1])
    assert decks.pick_peaking(mv(126.0, 130.0, 128.1, 110.0)) == (1, [1, 2])


def test_pick_peaking_follows_the_eyes_in_both_orders():
    assert decks.pick_peaking(mv(100.0, 110.0, 120.0, 130.0)) == (3, [3])
    assert decks.pick_peaking(mv(130.0, 120.0, 110.0, 100.0)) == (0, [0])
    assert decks.pick_peaking(mv(-20.0, 35.0, -5.0, -17.0)) == (1, [1])


def test_pick_peaking_band_touching_an_end():
    code, band = decks.pick_peaking(mv(100.0, 120.0, 130.5, 131.0))
    assert (code, band) == (2, [2, 3]) and band[-1] == 3
    code, band = decks.pick_peaking(mv(131.0, 130.0, 125.0, 90.0))
    assert (code, band) == (0, [0, 1]) and band[0] == 0


@pytest.mark.parametrize("eyes", [{0: 0.13, 1: 0.12, 3: 0.11}, {0: 0.13, 1: float("nan"), 2: 0.12, 3: 0.11},
                                  {0: 0.13, 1: 0.12, 2: None, 3: 0.11}, {}])
def test_pick_peaking_refuses_a_missing_or_garbled_eye(eyes):
    with pytest.raises(ValueError):
        decks.pick_peaking(eyes)


def test_align_finds_the_offset_and_refuses_an_inverted_stream():
    bits = prbs7(143)
    signs = 2 * np.array(bits) - 1.0
    samples = 0.1 * signs[7:7 + 130]
    assert decks.align(samples, bits) == 7
    with pytest.raises(decks.BenchError):
        decks.align(-samples, bits)


def test_code_pins_msb_first_and_range():
    assert decks.code_pins("c", 5, 3) == ["vdd", "0", "vdd"]
    assert decks.code_pins("c", 256, 9) == ["vdd"] + ["0"] * 8
    for bad in (-1, 512):
        with pytest.raises(decks.BenchError):
            decks.code_pins("c", bad, 9)


# ---- the bench's CPU accounting and its sources

def test_child_cpu_adds_user_and_system_time_of_the_children():
    import resource
    import subprocess
    import sys
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    subprocess.run([sys.executable, "-c", "import time\nt = time.process_time()\nwhile time.process_time() - t < 0.3: pass"], check=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    assert 0.25 < decks.child_cpu(before, after) < 1.0
    assert decks.child_cpu(after, after) == 0


# ---- the lane's breakpoint-free bench sources

def test_spice_number_reads_scale_suffixes():
    assert decks.spice_number("1.5p") == pytest.approx(1.5e-12)
    assert decks.spice_number("20f") == pytest.approx(20e-15)
    assert decks.spice_number("3meg") == pytest.approx(3e6)
    assert decks.spice_number("3m") == pytest.approx(3e-3)      # milli, not mega
    assert decks.spice_number("-0.05") == pytest.approx(-0.05)
    assert decks.spice_number("92.5000p") == pytest.approx(92.5e-12)
    for bad in ("", "p", "1.2.3", "abc"):
        with pytest.raises(ValueError):
            decks.spice_number(bad)


def test_breakpoint_free_sources_give_the_same_waveform(tmp_path):
    """A PULSE whose delay is longer than its low time (Q of the bench clock) and the lane's PWL
    transmitter, each beside its B-source copy in one ngspice run: equal at every time point,
    before the first edge too (a modulo of time alone gave 0.4 V there in place of 0.7 V)."""
    import subprocess
    bits = prbs7(40)
    tx = decks.tx_subckt(bits, ui=UI, t0=0.1e-9, name="ta")
    pulse = ".subckt pa a b\nVqn a 0 PULSE(0.70 0.40 71.25p 20p 20p 42.5p 125p)\nRq a b 50\n.ends pa\n"
    converted = decks.breakpoint_free(tx.replace(".subckt ta", ".subckt tb").replace(".ends ta", ".ends tb")) + \
        decks.breakpoint_free(pulse, {"pa": "pb"})
    assert "PWL" not in converted.upper().replace("PWL(TIME", "").replace("PWL((TIME", "")
    assert ".subckt pb" in converted and ".subckt pa" not in converted
    deck = "\n".join(["* breakpoint-free sources", tx, converted, pulse, "xa ap an ta", "xb bp bn tb", "ra ap an 100",
                      "rb bp bn 100", "xp p1 p2 pa", "xq q1 q2 pb", "rp p2 0 1k", "rq q2 0 1k", ".tran 0.5p 3.2n 0 0.5p",
                      ".control", "run", "let d1 = abs(v(ap) - v(bp))", "let d2 = abs(v(an) - v(bn))",
                      "let d3 = abs(v(p1) - v(q1))", "meas tran m1 max d1", "meas tran m2 max d2", "meas tran m3 max d3",
                      "meas tran swing pp v(ap)", "quit", ".endc", ".end", ""])
    (tmp_path / "bp.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "bp.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = dict(re.findall(r"^(m\d|swing)\s*=\s*(\S+)", done.stdout + done.stderr, re.M))
    assert set(found) == {"m1", "m2", "m3", "swing"}, done.stdout + done.stderr
    assert float(found["swing"]) > 0.3                              # the run carried the bits
    assert max(float(found[k]) for k in ("m1", "m2", "m3")) < 1e-9


def test_breakpoint_free_refuses_garbled_sources():
    with pytest.raises(decks.BenchError):
        decks.breakpoint_free("V1 a 0 PULSE(0 1 0 1p 1p 5p)\n")               # six values
    with pytest.raises(decks.BenchError):
        decks.breakpoint_free("V1 a 0 PWL(0 0 1p)\n")                         # odd count
    with pytest.raises(decks.BenchError):
        decks.breakpoint_free("V1 a 0 PWL(0 0 2p 1 1p 0)\n")                  # time going back
    with pytest.raises(ValueError):
        decks.breakpoint_free("V1 a 0 PWL(0 0 1p x)\n")


def test_breakpoint_free_refuses_time_going_back_and_garbled_numbers():
    with pytest.raises(decks.BenchError):
        decks.breakpoint_free("V1 a 0 PWL(0 0 2p 1 1p 0)\n")                  # time going back
    with pytest.raises(ValueError):
        decks.breakpoint_free("V1 a 0 PWL(0 0 1p x)\n")


# ---- the pulse at the slicer inputs, from copies launched a fraction of a UI apart

def skewed(tau):
    """A pulse with a known, unequal pre- and post-cursor: peak 0.12 V at 300 ps, a slower fall."""
    tau = np.asarray(tau, dtype=float)
    width = np.where(tau < 300e-12, 30e-12, 55e-12)
    return 0.12 * np.exp(-0.5 * ((tau - 300e-12) / width) ** 2)


def copies_of(pulse, phases=4, n=40, t0=0.7e-9, t_bit=0.8e-9, base=lambda t: -0.3 + 0.02 * (t - 1e-9) / 1e-9):
    """Hold instants one UI apart and each copy's held values: baseline + twice the pulse
    (a lone 1 against zeros moves the sample by 2 h); the zero copy holds the baseline."""
    times = t0 + UI * np.arange(n)
    copies = []
    for j in range(phases):
        shift = j * UI / phases
        copies.append((times, base(times - shift) + 2 * pulse(times - t_bit - shift), t_bit + shift, shift))
    return copies, (times, base(times), 0.0)


def test_sampled_pulse_gives_the_known_cursors_at_each_instant():
    copies, zero = copies_of(skewed)
    taus, cursors = decks.sampled_pulse(copies, zero)
    assert np.all(np.diff(taus) > 0)
    assert np.diff(taus).max() == pytest.approx(UI / 4, abs=1e-15)
    for tau, row in zip(taus, cursors):
        want = skewed(tau + UI * np.arange(-1, 9))
        assert row == pytest.approx(want, abs=1e-9)     # h0 is the pulse, not twice it


def test_sampled_pulse_keeps_pre_and_post_cursor_apart():
    copies, zero = copies_of(skewed)
    taus, cursors = decks.sampled_pulse(copies, zero)
    at = np.argmin(np.abs(taus - 300e-12))
    tau = taus[at]
    assert abs(tau - 300e-12) <= UI / 8
    h_m1, h0, h1 = cursors[at, :3]
    assert h0 == pytest.approx(float(skewed(tau)), abs=1e-9) and h0 > 0.11
    assert h1 == pytest.approx(float(skewed(tau + UI)), abs=1e-9)
    assert h_m1 == pytest.approx(float(skewed(tau - UI)), abs=1e-9)
    assert h1 > 2 * h_m1                                 # the slow fall is after the peak
    # a pulse of the other sign gives cursors of the other sign
    neg, zero = copies_of(lambda t: -skewed(t))
    assert decks.sampled_pulse(neg, zero)[1][at, 1] == pytest.approx(-h0, abs=1e-9)


def test_sampled_pulse_refuses_garbled_input():
    copies, zero = copies_of(skewed)
    times, values, t_bit, shift = copies[1]
    with pytest.raises(ValueError):
        decks.sampled_pulse([(times, np.where(np.arange(times.size) == 9, np.nan, values), t_bit, shift)], zero)
    with pytest.raises(ValueError):
        decks.sampled_pulse([(times[:-1], values[:-1], t_bit, shift)], zero)
    with pytest.raises(ValueError):
        decks.sampled_pulse([(times + 5e-12, values, t_bit, shift)], zero)
    with pytest.raises(ValueError):
        decks.sampled_pulse([(times, values, t_bit, -UI)], zero)
    with pytest.raises(ValueError):
        decks.sampled_pulse([], zero)


def test_best_instant_matches_the_continuous_search():
    """On the copies' table the pick lies within a grid step of best_sampling on the whole pulse."""
    t = np.linspace(0, 1.5e-9, 6001)
    whole = decks.best_sampling(t, skewed(t))
    copies, zero = copies_of(skewed, phases=16)
    got = decks.best_instant(*decks.sampled_pulse(copies, zero))
    assert got["t_sample"] == pytest.approx(whole["t_sample"], abs=UI / 16)
    assert got["eye_after_tap"] == pytest.approx(whole["eye_after_tap"], abs=1e-3)
    assert got["h1"] == pytest.approx(float(skewed(got["t_sample"] + UI)), abs=2e-3)


def test_best_instant_trades_h0_for_precursor_either_way():
    """Two instants, the larger h0 with a large precursor: the other wins, in both orders."""
    taus = np.array([0.0, 1e-12, 2e-12])
    rows = np.array([[0.00, 0.10, 0.02], [0.05, 0.13, 0.01], [0.00, 0.10, 0.02]])
    assert decks.best_instant(taus, rows, points=3)["h0"] == pytest.approx(0.10)
    rows2 = np.array([[0.05, 0.13, 0.01], [0.0, 0.10, 0.02], [0.05, 0.13, 0.01]])
    assert decks.best_instant(taus, rows2, points=3)["t_sample"] == pytest.approx(1e-12, abs=0)
    with pytest.raises(ValueError):
        decks.best_instant(taus[::-1], rows)
    with pytest.raises(ValueError):
        decks.best_instant(taus, rows[:, :1])


def clock(t, first_fall, high, vdd=0.7, edge=10e-12):
    """An 8 GHz clock falling at first_fall + k * PERIOD, high `high` of each period, linear edges."""
    phase = (t - first_fall) % decks.PERIOD
    rise_at = decks.PERIOD - high
    v = np.where(phase < edge, 1 - phase / edge, 0.0)
    v = np.where((phase >= rise_at) & (phase < rise_at + edge), (phase - rise_at) / edge, v)
    v = np.where(phase >= rise_at + edge, 1.0, v)
    return vdd * v


def test_hold_samples_takes_each_t_h_at_its_own_fall():
    t = np.arange(0, 2e-9, 0.25e-12)
    ck0, ck180 = clock(t, 0.1e-9, UI), clock(t, 0.1e-9 + UI, UI)
    even_out, odd_out = 0.05 + 0 * t, -0.07 + 0 * t
    times, values, even = decks.hold_samples(t, even_out, odd_out, ck0, ck180, 0.7, 0.3e-9)
    assert np.diff(times) == pytest.approx(np.full(times.size - 1, UI), abs=0.3e-12)
    assert values[even] == pytest.approx(0.05) and values[~even] == pytest.approx(-0.07)
    first_even = times[even][0]
    assert (first_even - 0.1e-9 - 5e-12) % decks.PERIOD == pytest.approx(0, abs=0.3e-12)   # mid-fall
    with pytest.raises(decks.BenchError):                 # both T/Hs on one clock: no alternation
        decks.hold_samples(t, even_out, odd_out, ck0, ck0, 0.7, 0.3e-9)
    with pytest.raises(decks.BenchError):                 # a clock that never moves
        decks.hold_samples(t, even_out, odd_out, 0 * t, ck180, 0.7, 0.3e-9)


def test_best_instant_between_the_copies_instants():
    """Four copies a UI (15.6 ps apart): the pick still lands within 2 ps of the continuous best
    and its eye within 1 mV, where straight lines between the instants would cut the peak."""
    t = np.linspace(0, 1.5e-9, 6001)
    whole = decks.best_sampling(t, skewed(t))
    copies, zero = copies_of(skewed, phases=4)
    got = decks.best_instant(*decks.sampled_pulse(copies, zero))
    assert got["t_sample"] == pytest.approx(whole["t_sample"], abs=2e-12)
    assert got["eye_after_tap"] == pytest.approx(whole["eye_after_tap"], abs=1e-3)
    taus, rows = decks.sampled_pulse(copies, zero)
    with pytest.raises(ValueError):                      # a repeated instant
        decks.best_instant(np.repeat(taus[:3], 2), np.repeat(rows[:3], 2, axis=0))


def test_cubic_at_is_exact_on_a_cubic_and_refuses_nothing_silently():
    xs = np.array([0.0, 1.0, 2.5, 3.0, 4.5, 6.0])
    f = lambda x: 2 - x + 0.5 * x ** 2 - 0.1 * x ** 3   # noqa: E731
    for x in (0.3, 2.7, 5.9):
        assert decks.cubic_at(x, xs, f(xs)) == pytest.approx(f(x), abs=1e-12)


# ---- the lane's retry when ngspice finds no operating point

class _Setup:
    def __init__(self, folder):
        self.folder = folder


@pytest.mark.parametrize("text, failed", [
    ("doAnalyses: TRAN:  Timestep too small; initial timepoint: trouble with node \"ref\"\n", True),
    ("Error: The operating point could not be simulated successfully.\n", True),
    ("Error: Transient op failed, timestep too small\n", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 3.2e-09\n", True),   # stopped in the run itself
    ("Simulation executed\n", False),
    ("Error: unknown subckt: xl.xpi\n", False),                           # a deck error is no solver's
    ("Error: no such vector v(ck0)\n", False),
])
def test_solver_failed_reads_only_solver_stops(tmp_path, text, failed):
    (tmp_path / "lane.log").write_text(text)
    assert decks.solver_failed(_Setup(tmp_path), "lane") is failed


def test_solver_failed_is_false_without_a_log(tmp_path):
    assert decks.solver_failed(_Setup(tmp_path), "lane") is False


def test_the_lane_deck_sets_no_solver_option():
    """One solver setting: the lane's deck as run carries no .options line, .ic or .nodeset."""
    setup = _Setup(Path("."))
    codes = decks.Codes(0, 0, decks.threshold_codes(0.1, 0.02, 1.5e-3), None)
    body, _ = decks.lane_deck(setup, codes, [0, 1] * 8, decks.T_LAUNCH, 1e-9, False, "")
    assert not re.search(r"^\s*\.(options|ic|nodeset)\b", body, re.M | re.I)


def test_an_operating_point_from_ngspice_s_own_transient_is_refused():
    """The lane refuses a run whose operating point came from ngspice's transient operating point
    (its end state is not the DC one); a DC one is kept."""
    dc = "Note: Starting source stepping\nNote: Source stepping completed\nNo. of Data Rows : 5\n"
    tr = "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
    assert not decks.op_from_transient(dc)
    assert decks.op_from_transient(tr)
    assert decks.SOLVER_FAILED.search(tr) and not decks.SOLVER_FAILED.search(dc)


# ---- the characterisation's short line, static code reading and one-code table

def test_channel_td_reads_the_line_and_refuses_none_or_two():
    assert decks.channel_td() == pytest.approx(1e-9)
    text = "T1 a 0 b 0 z0=50 td=0.7n rel=10\n"
    assert decks.channel_td(text) == pytest.approx(0.7e-9)
    with pytest.raises(decks.BenchError):
        decks.channel_td("R1 a b 50\n")
    with pytest.raises(decks.BenchError):
        decks.channel_td(text + text)


def test_fe_channel_shortens_the_line_alone():
    """The copy differs from the channel in its line's delay and its subcircuit names alone."""
    full = (decks.ROOT / "benches" / "channel.sp").read_text()
    short = decks.fe_channel(0.5e-9)
    assert decks.channel_td(short) == pytest.approx(0.5e-9)
    assert re.search(r"^\.subckt channel_fe inp inn outp outn$", short, re.M)
    assert re.search(r"^Xp inp outp channel_side_fe$", short, re.M)
    assert not re.search(r"^\.subckt channel\s", short, re.M)
    keep = lambda text: [l for l in text.splitlines() if not re.match(r"(T\w*|\.subckt|\.ends|X\w+)\s", l)]  # noqa: E731
    assert keep(short) == keep(full)
    with pytest.raises(decks.BenchError):          # so short that the reflection lands among the cursors
        decks.fe_channel(0.3e-9)
    with pytest.raises(decks.BenchError):          # not the channel it rewrites
        decks.fe_channel(0.5e-9, "T1 a 0 b 0 z0=50 td=1n rel=10\n")


def clocks(phase, t_end=1.7e-9, dt=0.1e-12, settle_from=None, wobble=0.0):
    """The bench I clock (rising zero crossings at 50 ps + m 125 ps) and a ck0 falling `phase` after
    each, as square waves; before `settle_from` ck0 falls `wobble` later."""
    t = np.arange(0, t_end, dt)
    ref = np.sin(2 * np.pi * (t - 50e-12) / decks.PERIOD)
    shift = np.where(t < (settle_from or 0), wobble, 0.0)
    ck0 = np.where(((t - 50e-12 - phase - shift) % decks.PERIOD) < decks.PERIOD / 2, 0.0, 0.7)
    return t, ck0, ref


@pytest.mark.parametrize("phase", [7.3e-12, 38.0e-12, 109.7e-12])
def test_pi_static_gives_ck0_s_fall_after_the_reference(phase):
    t, ck0, ref = clocks(phase)
    got, t_ref = decks.pi_static(t, ck0, ref, 0.7, 1.2e-9)
    assert got == pytest.approx(phase, abs=0.05e-12)
    assert t_ref == pytest.approx(50e-12, abs=0.05e-12)


def test_pi_static_reads_after_its_start_and_refuses_unsettled_or_short():
    t, ck0, ref = clocks(20e-12, settle_from=1.2e-9, wobble=10e-12)
    got, _ = decks.pi_static(t, ck0, ref, 0.7, 1.2e-9)        # the early falls 10 ps late are not read
    assert got == pytest.approx(20e-12, abs=0.05e-12)
    with pytest.raises(decks.BenchError, match="spread"):
        decks.pi_static(t, ck0, ref, 0.7, 0.9e-9)
    with pytest.raises(decks.BenchError, match="falls"):
        decks.pi_static(t, ck0, ref, 0.7, 1.5e-9)
    with pytest.raises(decks.BenchError):
        decks.pi_static(t, ck0[:-5], ref, 0.7, 1.2e-9)
    with pytest.raises(decks.BenchError, match="crossing"):
        decks.pi_static(t, ck0, np.ones_like(t), 0.7, 1.2e-9)


def test_the_front_end_deck_starts_with_every_slicer_in_reset():
    """At time zero both bench clocks are low and the slicers' SR latches in reset; the line is the
    short copy; the interpolator's deck lines tie its pins to the code."""
    slicers = decks.threshold_codes(0.15, 0.01, 1.35e-3)
    body, copies, probes = decks.frontend_deck(2, slicers, 2, 0.05e-9, 1.6e-9, 20)
    for name in ("vck0", "vck180"):
        assert re.search(rf"^{name} \S+ 0 pulse\(0 \{{vdd\}} ", body, re.M)
    assert re.search(r"^vsrst srst_s 0 pwl\(0 0 ", body, re.M)
    assert all(line.split()[-4] == "srstn" for line in body.splitlines() if line.startswith("xs_"))
    assert " channel_fe" in body and not re.search(r" channel$", body, re.M)
    assert len(copies) == 3
    assert re.search(r"^xpi ckip ckin ckqp ckqn 0 0 0 0 vdd 0 vdd ckr", "\n".join(decks.pi_code_lines(5)), re.M)


def test_read_dac_op_known_answer_and_refusals():
    nodes = ["dp0", "refp"]
    log = "v(xs0.dp0) = 7.000000e-01\nv(xs0.refp) = 4.5e-01\nv(xs1.dp0) = 1.2e-03\nv(xs1.refp) = 4.4e-01\n"
    got = decks.read_dac_op(log, [192, 320], nodes)
    assert got == {192: {"dp0": 0.7, "refp": 0.45}, 320: {"dp0": 1.2e-3, "refp": 0.44}}
    with pytest.raises(decks.BenchError):                          # one node missing
        decks.read_dac_op(log.replace("v(xs1.refp) = 4.4e-01\n", ""), [192, 320], nodes)
    with pytest.raises(decks.BenchError):                          # garbled value
        decks.read_dac_op(log.replace("4.4e-01", "abc"), [192, 320], nodes)
    with pytest.raises(decks.BenchError):                          # printed twice
        decks.read_dac_op(log + "v(xs1.refp) = 4.4e-01\n", [192, 320], nodes)
    with pytest.raises(decks.BenchError):
        decks.read_dac_op(log.replace("4.4e-01", "nan"), [192, 320], nodes)


def test_slicer_held_dac_keeps_the_latch_and_holds_every_leg():
    """The copy keeps the StrongARM, SR latch, ladder resistors and caps; it loses the 58 DAC
    transistors and the code pins, and each of the 20 leg nodes is held at its own voltage."""
    cell = (decks.ROOT / "cells" / "slicer.sp").read_text()
    legs = {n: 0.001 * i for i, n in enumerate(decks.DAC_LEGS)}
    text = decks.slicer_held_dac(cell, 300, legs)
    lines = text.splitlines()
    assert lines[0] == ".subckt slicer_k300 inp inn ck q qb rstn vdd vss" and lines[-1] == ".ends slicer_k300"
    fets = [l.split()[0] for l in lines if l.startswith("N")]
    assert len(fets) == 88 - 58 and {"Ntail", "Nin1", "Nrf2", "Nqu", "Nio3p", "Nrst"} <= set(fets)
    assert not any(re.search(r"\bc[0-8]\b|\bcb[0-8]\b", l.split("$")[0]) for l in lines[1:-1])
    assert sum(1 for l in lines if re.match(r"R[pn][lrt]", l)) == 36 and re.search(r"^Rpp +refp +vdd ", text, re.M)
    assert "Vheld_dp3 dp3 vss 0.003" in text and "Vheld_dnt dnt vss 0.019" in text
    with pytest.raises(decks.BenchError):                          # a leg without its voltage
        decks.slicer_held_dac(cell, 300, {n: 0.1 for n in decks.DAC_LEGS[1:]})
    with pytest.raises(decks.BenchError):                          # no slicer in the netlist
        decks.slicer_held_dac("* nothing\n", 300, legs)
    with pytest.raises(decks.BenchError):                          # a slicer with other pins
        decks.slicer_held_dac(cell.replace("rstn vdd vss", "vdd vss", 1), 300, legs)


def test_threshold_codes_refuse_or_hold_a_code_past_the_dac():
    assert decks.threshold_codes(0.15, 0.01, 1.5e-3) == {"dhe": 263, "dle": 249, "ee": 363, "dho": 263,
                                                          "dlo": 249, "eo": 363}
    with pytest.raises(decks.BenchError, match="outside the DAC"):
        decks.threshold_codes(0.5, 0.01, 1e-3)
    held = decks.threshold_codes(0.5, 0.01, 1e-3, clamp=True)
    assert held["ee"] == 511 and held["dhe"] == 266 and held["dle"] == 246
    low = decks.threshold_codes(0.1, -0.3, 1e-3, clamp=True)
    assert low["dhe"] == 0 and low["dle"] == 511
